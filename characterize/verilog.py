# Verilog models from the Liberty file

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from slipflop import catalog

GENERATOR = "characterize/verilog.py"

# the table entry that each specify value is read from
ENTRY_SLEW_PS = 10
ENTRY_LOAD_FF = 10

# supplies are ports only under this macro, as in power-aware netlists
POWER_MACRO = "USE_POWER_PINS"

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+', re.DOTALL)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]


# Liberty reading

def tokens(text, path):
    position, found = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise LibertyError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        word = match.group(0)
        if not word.isspace() and not word.startswith("/*") and word != "\\\n":
            found.append((word, text.count("\n", 0, position) + 1))
        position = match.end()
    return found


def unquote(word):
    return word[1:-1] if word.startswith('"') and word.endswith('"') else word


def parse(words, path):
    """The top group of a token list."""
    position = 0

    def expect(word):
        nonlocal position
        if position >= len(words) or words[position][0] != word:
            where = words[position][1] if position < len(words) else "end"
            seen = words[position][0] if position < len(words) else "the end of the file"
            raise LibertyError(f"{path}:{where}: expected {word!r}, found {seen!r}")
        position += 1

    def arguments():
        nonlocal position
        expect("(")
        found = []
        while position < len(words) and words[position][0] != ")":
            if words[position][0] != ",":
                found.append(unquote(words[position][0]))
            position += 1
        expect(")")
        return found

    def group(kind):
        nonlocal position
        node = Group(kind, arguments())
        expect("{")
        while position < len(words) and words[position][0] != "}":
            name = words[position][0]
            position += 1
            if position < len(words) and words[position][0] == ":":
                position += 1
                if position >= len(words):
                    raise LibertyError(f"{path}: attribute {name} has no value")
                node.attributes[name] = unquote(words[position][0])
                position += 1
                expect(";")
            elif position < len(words) and words[position][0] == "(":
                start = position
                values = arguments()
                if position < len(words) and words[position][0] == "{":
                    position = start
                    node.groups.append(group(name))
                else:
                    node.complex.setdefault(name, []).append(values)
                    if position < len(words) and words[position][0] == ";":
                        position += 1
            else:
                line = words[position - 1][1]
                raise LibertyError(f"{path}:{line}: {name!r} is neither an attribute nor a group")
        expect("}")
        return node

    if not words:
        raise LibertyError(f"{path}: empty Liberty file")
    kind = words[0][0]
    position = 1
    top = group(kind)
    if position != len(words):
        raise LibertyError(f"{path}:{words[position][1]}: text after the library group")
    return top


def read_liberty(path):
    if not os.path.isfile(path):
        raise LibertyError(f"{path}: no such Liberty file")
    top = parse(tokens(Path(path).read_text(errors="replace"), path), path)
    if top.kind != "library":
        raise LibertyError(f"{path}: the file holds a {top.kind} group, not a library")
    return top


def numbers(text, label):
    try:
        return [float(value) for value in text.replace("\\", " ").split(",") if value.strip()]
    except ValueError:
        raise LibertyError(f"{label}: {text!r} is not a list of numbers") from None


def table_entry(library, table, first, second, label):
    """The value of a one- or two-index table at exactly these index values."""
    templates = {group.arguments[0]: group for group in library.groups
                 if group.kind in ("lu_table_template", "power_lut_template")}
    template = templates.get(table.arguments[0]) if table.arguments else None
    indices = []
    for name in ("index_1", "index_2"):
        source = table.complex.get(name) or (template.complex.get(name) if template else None)
        if source:
            indices.append(numbers(source[0][0], f"{label} {name}"))
    if "values" not in table.complex:
        raise LibertyError(f"{label}: no values")
    rows = [numbers(row, f"{label} values") for row in table.complex["values"][0]]
    wanted = [first, second][:len(indices)]
    if not indices or len(indices) != (2 if second is not None else 1):
        raise LibertyError(f"{label}: the table does not have the indices asked for")
    positions = []
    for values, value in zip(indices, wanted):
        matches = [place for place, index in enumerate(values) if abs(index - value) < 1e-9]
        if not matches:
            raise LibertyError(f"{label}: no entry at {value:g}; the index is {values}")
        positions.append(matches[0])
    if len(indices) == 1:
        if len(rows) == 1 and len(rows[0]) == len(indices[0]):
            return rows[0][positions[0]]
        raise LibertyError(f"{label}: {len(rows)} rows under a one-index table")
    if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
        raise LibertyError(f"{label}: values are not {len(indices[0])} by {len(indices[1])}")
    return rows[positions[0]][positions[1]]


# model text

def expression(function):
    """A Verilog expression for a Liberty function of pins."""
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]+", function):
        raise LibertyError(f"function {function!r} uses more than ! & | ^ and parentheses")
    return function.replace("!", "~")


def value(number):
    return f"{number:.4g}"


def arc_delays(library, cell, timing, pin):
    label = f"{cell.arguments[0]} {timing.attributes.get('related_pin')} to {pin}"
    rise_tables, fall_tables = timing.find("cell_rise"), timing.find("cell_fall")
    if len(rise_tables) != 1 or len(fall_tables) != 1:
        raise LibertyError(f"{label}: needs one cell_rise and one cell_fall")
    rise = table_entry(library, rise_tables[0], ENTRY_SLEW_PS, ENTRY_LOAD_FF, f"{label} cell_rise")
    fall = table_entry(library, fall_tables[0], ENTRY_SLEW_PS, ENTRY_LOAD_FF, f"{label} cell_fall")
    return rise, fall


def constraint(library, cell, timing, pin):
    label = f"{cell.arguments[0]} {pin} {timing.attributes.get('timing_type')}"
    values = []
    for name in ("rise_constraint", "fall_constraint"):
        tables = timing.find(name)
        if len(tables) != 1:
            raise LibertyError(f"{label}: needs one {name}")
        values.append(table_entry(library, tables[0], ENTRY_SLEW_PS, ENTRY_SLEW_PS, f"{label} {name}"))
    return max(values)


def timing_checks(library, cell, group):
    """Specify lines of one pin's setups and holds.

    Each clock and when of a pin needs one setup and one hold. To one clock edge they become a
    $setuphold, and to two edges, as a select's setup to the rising edge and hold to the falling
    edge, a $setup and a $hold. A when goes on the clock event as a condition."""
    name, pin = cell.arguments[0], group.arguments[0]
    checks = {}
    for timing in group.find("timing"):
        kind = timing.attributes.get("timing_type", "")
        match = re.fullmatch(r"(setup|hold)_(rising|falling)", kind)
        if not match:
            continue
        related = timing.attributes.get("related_pin")
        if not related or not re.fullmatch(r"\w+", related):
            raise LibertyError(f"{name}: {pin} {kind} has no plain related_pin")
        found = checks.setdefault((related, timing.attributes.get("when", "")), {})
        if match.group(1) in found:
            raise LibertyError(f"{name}: {pin} has two {match.group(1)} checks to {related} under one when")
        found[match.group(1)] = (match.group(2), constraint(library, cell, timing, pin))
    lines = []
    for (related, when), found in checks.items():
        where = f" while {when}" if when else ""
        if set(found) != {"setup", "hold"}:
            raise LibertyError(f"{name}: {pin} needs a setup and a hold to {related}{where}")
        condition = f" &&& {expression(when)}" if when else ""
        (setup_edge, setup), (hold_edge, hold) = found["setup"], found["hold"]
        events = {edge: f"{'posedge' if edge == 'rising' else 'negedge'} {related}{condition}"
                  for edge in (setup_edge, hold_edge)}
        entry = f"at data and clock slew {ENTRY_SLEW_PS} ps"
        if setup_edge == hold_edge:
            lines += [f"    // larger of rise_constraint and fall_constraint of {pin}{where}, {entry}",
                      f"    $setuphold({events[setup_edge]}, {pin}, {value(setup)}, {value(hold)});"]
        else:
            lines += [f"    // larger of rise_constraint and fall_constraint of {pin}{where}, {entry}:",
                      f"    // setup to the {setup_edge} clock edge, hold to the {hold_edge} clock edge",
                      f"    $setup({pin}, {events[setup_edge]}, {value(setup)});",
                      f"    $hold({events[hold_edge]}, {pin}, {value(hold)});"]
    return lines


def enable_pair(name, inputs):
    """The catalogue's EN and EN_N pins of cell NAME, or None for a cell without a tree."""
    try:
        roles = catalog.cell(name).roles
    except catalog.CatalogError as error:
        raise LibertyError(str(error)) from None
    pair = roles.get("enable")
    if pair and any(pin not in inputs for pin in pair):
        raise LibertyError(f"{name}: the enable pins {' and '.join(pair)} are not both inputs of the Liberty cell")
    return pair


def module(library, cell, source):
    """Behavioural Verilog of one Liberty cell, with its specify block."""
    name = cell.arguments[0]
    pins = [(pin.arguments[0], pin.attributes.get("direction")) for pin in cell.find("pin")]
    if not pins or any(direction not in ("input", "output") for _, direction in pins):
        raise LibertyError(f"{name}: every pin needs the direction input or output")
    enable = enable_pair(name, [pin for pin, direction in pins if direction == "input"])
    supplies = [group.arguments[0] for group in cell.find("pg_pin")]
    if not supplies:
        raise LibertyError(f"{name}: no pg_pin, so the model would have no supply ports")
    latches, flops = cell.find("latch"), cell.find("ff")
    outputs = {pin.arguments[0]: pin for pin in cell.find("pin") if pin.attributes.get("direction") == "output"}
    functions = {pin: group.attributes.get("function") for pin, group in outputs.items()}

    lines = [f"// {name} behavioural model",
             f"// Generated by {GENERATOR} from {source}; do not edit by hand.",
             "", "`timescale 1ps / 10fs", "",
             f"module {name} (", f"`ifdef {POWER_MACRO}", f"  {', '.join(supplies)},", "`endif",
             f"  {', '.join(pin for pin, _ in pins)});"]
    lines += [f"`ifdef {POWER_MACRO}"] + [f"  inout {pin};" for pin in supplies] + ["`endif"]
    lines += [f"  {direction} {pin};" for pin, direction in pins]
    lines.append("")

    # a cell without functions drives analog outputs only, or nothing at all
    if not any(functions.values()):
        arcs = [timing for group in cell.find("pin") for timing in group.find("timing")]
        if latches or flops or arcs:
            raise LibertyError(f"{name}: no output has a function, yet the cell has state or timing")
        if outputs:
            lines.append(f"  // {' and '.join(outputs)} are analog voltages, left undriven")
        else:
            lines.append("  // no logic: the cell carries the rails")
        lines += ["endmodule", ""]
        return "\n".join(lines)

    # tree on or shut off
    if not enable:
        raise LibertyError(f"{name}: a cell with logic needs an enable pair in the catalogue")
    true, complement = enable
    lost = " and the stored bit is lost" if latches or flops else ""
    lines += [f"  // {true} low with {complement} high shuts the tree off: both outputs sit at VCC, a 1{lost}.",
              "  // Both high is x. Both low leaves the mirror gates floating and is taken as on.",
              "  wire tree_on;",
              f"  assign tree_on = ({true} & {complement}) ? 1'bx : {true} | ~{complement};", ""]

    # stored bit
    state = None
    if latches or flops:
        group = (latches or flops)[0]
        if len(latches) + len(flops) != 1 or len(group.arguments) != 2:
            raise LibertyError(f"{name}: needs exactly one latch or ff group with two state names")
        state = group.arguments
        lines.append("  reg stored;")
        if latches:
            clock, data = group.attributes.get("enable"), group.attributes.get("data_in")
            if not clock or not data:
                raise LibertyError(f"{name}: the latch group needs enable and data_in")
            lines += [f"  always @({clock} or {data} or tree_on)", "    if (tree_on !== 1'b1)",
                      "      stored = 1'bx;", f"    else if ({expression(clock)})", f"      stored = {expression(data)};"]
        else:
            clock, data = group.attributes.get("clocked_on"), group.attributes.get("next_state")
            if not clock or not re.fullmatch(r"\w+", clock) or not data:
                raise LibertyError(f"{name}: the ff group needs a plain clocked_on pin and next_state")
            lines += [f"  always @(posedge {clock} or negedge tree_on)", "    if (tree_on !== 1'b1)",
                      "      stored <= 1'bx;", "    else", f"      stored <= {expression(data)};"]
        lines.append("")

    # outputs
    for pin, function in functions.items():
        if not function:
            raise LibertyError(f"{name}: output {pin} has no function")
        if state and function in state:
            logic = "stored" if function == state[0] else "~stored"
        elif state:
            raise LibertyError(f"{name}: output {pin} follows {function!r}, not the stored bit")
        else:
            logic = expression(function)
            if not re.fullmatch(r"~?\w+", logic):
                logic = f"({logic})"
        lines.append(f"  assign {pin} = {logic} | ~tree_on;")

    # specify block from the tables
    lines += ["", "  specify"]
    entry = f"at input slew {ENTRY_SLEW_PS} ps and load {ENTRY_LOAD_FF} fF"
    for pin, group in outputs.items():
        for timing in group.find("timing"):
            related, kind = timing.attributes.get("related_pin"), timing.attributes.get("timing_type", "combinational")
            rise, fall = arc_delays(library, cell, timing, pin)
            lines.append(f"    // cell_rise and cell_fall of {related} to {pin} {entry}")
            if kind == "combinational":
                lines.append(f"    ({related} => {pin}) = ({value(rise)}, {value(fall)});")
            elif kind in ("rising_edge", "falling_edge"):
                edge = "posedge" if kind == "rising_edge" else "negedge"
                data = (flops or latches)[0].attributes.get("next_state") or \
                    (flops or latches)[0].attributes.get("data_in")
                if not data:
                    raise LibertyError(f"{name}: {kind} arc of {related} to {pin} with no next_state or data_in")
                # no polarity on the data path, because Yosys reads "-:" as a part select
                lines.append(f"    ({edge} {related} => ({pin} : {expression(data)})) = "
                             f"({value(rise)}, {value(fall)});")
            else:
                raise LibertyError(f"{name}: timing_type {kind} of {related} to {pin} has no Verilog form")
    for group in cell.find("pin"):
        lines += timing_checks(library, cell, group)
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Verilog models from a Liberty file")
    parser.add_argument("--lib", default="lib/slipflop_tt.lib")
    parser.add_argument("--out", default="verilog")
    args = parser.parse_args(argv)
    try:
        library = read_liberty(args.lib)
        cells = library.find("cell")
        if not cells:
            raise LibertyError(f"{args.lib}: no cell")
        os.makedirs(args.out, exist_ok=True)
        for cell in cells:
            path = Path(args.out) / f"{cell.arguments[0]}.v"
            path.write_text(module(library, cell, args.lib))
            print(f"verilog: wrote {path}")
    except LibertyError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
