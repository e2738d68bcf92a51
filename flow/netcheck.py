"""Checks on the block's structural Verilog before placement."""

import argparse
import pathlib
import re
import sys

# pins that the flow joins by global connection, and so stay out of the Verilog
GLOBAL_PINS = ("VCC", "VEE", "EN", "EN_N")

IDENTIFIER = r"[A-Za-z_][A-Za-z0-9_$]*"


class NetError(ValueError):
    pass


def strip_comments(text):
    return re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.DOTALL)


def read_verilog(text):
    """Module name, port names, wire names and instances (name, cell, pin: net) of one structural module."""
    body = strip_comments(text)
    modules = re.findall(rf"\bmodule\s+({IDENTIFIER})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", body, re.DOTALL)
    if len(modules) != 1:
        raise NetError(f"the Verilog holds {len(modules)} complete modules, not one")
    name, header, inside = modules[0]
    ports = re.findall(IDENTIFIER, header)
    declared = []
    wires = []
    instances = []
    for statement in [part.strip() for part in inside.split(";") if part.strip()]:
        declaration = re.fullmatch(rf"(input|output|inout|wire)\s+({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)", statement)
        if declaration:
            names = [item.strip() for item in declaration.group(2).split(",")]
            (wires if declaration.group(1) == "wire" else declared).extend(names)
            continue
        instance = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement, re.DOTALL)
        if not instance:
            raise NetError(f"the Verilog has a statement that is neither a declaration nor an instance: "
                           f"{' '.join(statement.split())[:60]}")
        connections = {}
        for pin, net in re.findall(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)", instance.group(3)):
            if pin in connections:
                raise NetError(f"{instance.group(2)} connects {pin} twice")
            connections[pin] = net
        leftover = re.sub(rf"\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)", "", instance.group(3))
        if leftover.replace(",", "").strip():
            raise NetError(f"{instance.group(2)} has connections that are not by name: {leftover.strip()[:40]}")
        instances.append((instance.group(2), instance.group(1), connections))
    if sorted(ports) != sorted(declared):
        raise NetError(f"the module's ports ({', '.join(ports)}) and its port declarations "
                       f"({', '.join(declared)}) differ")
    return name, ports, wires, instances


def lef_pins(text):
    """Pins of every macro in a LEF file."""
    macros = {}
    for name, body in re.findall(rf"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", text, re.MULTILINE | re.DOTALL):
        macros[name] = re.findall(r"^\s*PIN\s+(\S+)\s*$", body, re.MULTILINE)
    return macros


def check(verilog, macros, cells):
    """Problems of the block: names that differ only in case, pins left open or joined twice, cells not used."""
    name, ports, wires, instances = verilog
    problems = []

    # SPICE folds case, so LVS would join such nets
    names = {}
    for item in ports + wires + [instance for instance, _, _ in instances]:
        names.setdefault(item.lower(), []).append(item)
    for group in names.values():
        if len(group) > 1:
            problems.append(f"names that differ only in case: {', '.join(group)}")

    # every pin of every cell
    known = set(ports) | set(wires)
    for instance, cell, connections in instances:
        if cell not in macros:
            problems.append(f"{instance} is a {cell}, which no LEF holds")
            continue
        for pin in macros[cell]:
            if pin in GLOBAL_PINS:
                if pin in connections:
                    problems.append(f"{instance}/{pin} is joined by global connection and must not be in the Verilog")
            elif not connections.get(pin):
                problems.append(f"{instance}/{pin} is not connected")
        for pin, net in connections.items():
            if pin not in macros[cell]:
                problems.append(f"{instance} connects {pin}, which {cell} does not have")
            elif net and net not in known:
                problems.append(f"{instance}/{pin} is on {net}, which is not declared")

    # every cell of the library
    used = {cell for _, cell, _ in instances}
    for cell in cells:
        if cell not in used:
            problems.append(f"the block does not use {cell}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=pathlib.Path)
    parser.add_argument("--lef", nargs="+", required=True, type=pathlib.Path)
    parser.add_argument("--cells", required=True, help="the cells the block must use, apart from taps and fill")
    args = parser.parse_args(argv)

    try:
        verilog = read_verilog(args.verilog.read_text())
        macros = {}
        for path in args.lef:
            macros.update(lef_pins(path.read_text()))
    except (OSError, NetError) as error:
        print(f"netcheck: {error}", file=sys.stderr)
        return 1
    cells = args.cells.split()
    if not cells:
        print("netcheck: no cells were given to look for", file=sys.stderr)
        return 1
    problems = check(verilog, macros, cells)
    for problem in problems:
        print(f"netcheck: {problem}", file=sys.stderr)
    if problems:
        return 1
    print(f"netcheck: {verilog[0]} uses {', '.join(cells)} with every pin connected, "
          f"{len(verilog[3])} instances, no names that differ only in case")
    return 0


if __name__ == "__main__":
    sys.exit(main())
