# Hand-written CDL schematics

import os


class CdlError(ValueError):
    pass


class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params

    def __repr__(self):
        return f"Device({self.name}, {self.model}, {self.nets})"


# terminal order of the kit devices the cells use
TERMINALS = {
    "npn13g2": ("C", "B", "E", "BN"),
    "sg13_lv_nmos": ("D", "G", "S", "B"),
    "rppd": ("PLUS", "MINUS", "BN"),
}


class Subckt:
    def __init__(self, name, ports, directions, devices):
        self.name = name
        self.ports = ports
        self.directions = directions
        self.devices = devices

    def of_model(self, model):
        return [device for device in self.devices if device.model.lower() == model.lower()]


def read(path, cell):
    """Read subcircuit CELL from a CDL file, with its *.PININFO directions."""
    if not os.path.isfile(path):
        raise CdlError(f"{path}: no such schematic")
    lines = []
    for raw in open(path):
        line = raw.rstrip("\n")
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            start = index
            break
    if start is None:
        raise CdlError(f"{path}: no .SUBCKT {cell}")
    ports = lines[start].split()[2:]
    if start + 1 >= len(lines) or not lines[start + 1].upper().startswith("*.PININFO"):
        raise CdlError(f"{path}: no *.PININFO line after .SUBCKT {cell}")

    directions = dict.fromkeys(ports)
    for item in lines[start + 1].split()[1:]:
        name, _, kind = item.partition(":")
        if kind not in ("I", "O", "B"):
            raise CdlError(f"{path}: pin {item!r} has no direction I, O or B")
        if name not in directions:
            raise CdlError(f"{path}: *.PININFO names {name}, which is not a port of {cell}")
        directions[name] = kind
    missing = [name for name, kind in directions.items() if kind is None]
    if missing:
        raise CdlError(f"{path}: *.PININFO leaves out {', '.join(missing)}")

    devices = []
    for line in lines[start + 2:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].upper() == ".ENDS":
            return Subckt(cell, ports, directions, devices)
        if not words[0].upper().startswith("X"):
            raise CdlError(f"{path}: unexpected line in {cell}: {line!r}")
        positional = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        devices.append(Device(words[0], model, positional[:-1], params))
    raise CdlError(f"{path}: .SUBCKT {cell} has no .ENDS")
