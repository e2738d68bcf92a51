# Liberty cells of the fill and tap cells

from pathlib import Path

from slipflop import catalog

from . import ngspice

PINS = ("VBIAS", "VCAS")

# bias levels near sf_bias's own (VBIAS 0.72 to 0.87 V, VCAS 1.12 to 1.24 V) and the step that charges a pin
LEVELS = {"VBIAS": 0.80, "VCAS": 1.18}
STEP = 0.1
STEP_START = 1e-9
STEP_TIME = 0.1e-9
RUN_TIME = 3e-9


class PhysicalError(RuntimeError):
    pass


def physical_cells():
    """Fill and tap cells of the catalogue, in library order."""
    return [name for name, roles in catalog.roles().items() if "physical" in roles]


def subckt_ports(path, cell):
    path = Path(path)
    if not path.is_file():
        raise PhysicalError(f"{path}: no netlist for {cell}; run make extract first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise PhysicalError(f"{path}: no .subckt {cell}")


def charge_deck(corner, cell, netlist, pin):
    """One run: PIN steps by STEP from its bias level while the other bias pin holds."""
    ports = subckt_ports(netlist, cell)
    if sorted(ports) != sorted(PINS + ("VCC", "VEE")):
        raise PhysicalError(f"{netlist}: {cell} has the ports {' '.join(ports)}, not VBIAS, VCAS, VCC and VEE")
    nodes = {"VCC": "vcc", "VEE": "0"}
    lines = ngspice.model_lines(corner.process) + [
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        f"vvcc vcc 0 {corner.vdd:g}",
    ]
    for name in PINS:
        node = name.lower()
        nodes[name] = node
        level = LEVELS[name]
        if name == pin:
            lines.append(f"v{node} {node} 0 pwl(0 {level:g} {STEP_START:g} {level:g} "
                         f"{STEP_START + STEP_TIME:g} {level + STEP:g})")
        else:
            lines.append(f"v{node} {node} 0 {level:g}")
    lines.append(f"x{cell} " + " ".join(nodes[port] for port in ports) + f" {cell}")
    source = f"v{pin.lower()}"
    control = "\n".join([
        f"tran 1p {RUN_TIME:g}",
        f"let drawn = integ(-i({source}))",
        f"let capacitance = drawn[length(drawn) - 1] / {STEP:g} * 1e15",
        "let supply = -v(vcc) * i(vvcc)",
        "let power = supply[length(supply) - 1] * 1e9",
        "print capacitance power",
    ])
    return ngspice.Deck(name=f"{corner.name}/{cell}/{pin.lower()}", circuit="\n".join(lines),
                        control=control, figures=("capacitance", "power"))


def decks(corners, netlists):
    return [charge_deck(corner, cell, netlists[cell], pin)
            for corner in corners for cell in physical_cells() for pin in PINS]


def timing(corner, cell, area, figures):
    """The Liberty entry of one fill or tap cell: area, zero-or-measured leakage and bias-pin capacitance."""
    capacitance, power = {}, []
    for pin in PINS:
        found = figures.get(f"{corner.name}/{cell}/{pin.lower()}")
        if not found or "capacitance" not in found or "power" not in found:
            raise PhysicalError(f"{corner.name}/{cell}: no charge run for {pin}")
        if found["capacitance"] < 0:
            raise PhysicalError(f"{corner.name}/{cell}: {pin} took {found['capacitance']:g} fF, a negative charge")
        capacitance[pin] = (found["capacitance"], found["capacitance"])
        power.append(found["power"])
    leakage = max(max(power), 0.0)
    return {"cell": cell, "area": area, "pins": [(pin, "input") for pin in PINS], "functions": {}, "arcs": [],
            "capacitance": capacitance, "leakage": {"": leakage}}
