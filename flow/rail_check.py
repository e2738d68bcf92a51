# Rail current and VEE drop of the routed block

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from characterize.verilog import LibertyError, read_liberty

# limits of the specification, both at 125 C
CURRENT_LIMIT_MA_PER_UM = 0.8
VEE_DROP_LIMIT_MV = 10.0
LIMIT_TEMPERATURE_C = 125.0

# Metal1 and vias from the SG13G2 Process Specification: RSMET1 with DWMET1 at either end of
# their ranges (section 2.13), measured at 27 C (section 1.2) and taken to 125 C with TC1RSMET1,
# and RVIA1 to RVIA3 at either end of theirs (section 2.14). The specification gives the vias no
# temperature coefficient, so their range is used as it stands.
SHEET_OHMS = {"low": 0.085, "high": 0.135}
WIDTH_DELTA_UM = {"low": 0.016, "high": -0.064}
SHEET_TEMPERATURE_C = 27.0
SHEET_TC_PER_K = 3400e-6
VIA_OHMS = {"ideal": 0.0, "low": 5.0, "high": 20.0}

# A resistive via stack sends current along the rail to the next strap, so the rail current is
# taken at every pairing of the two ranges and at ideal vias.
CORNERS = [(rail, via) for rail in ("high", "low") for via in ("high", "low", "ideal")]

# cuts of the kit, bottom up; cut k joins Metal k and the metal above it
CUTS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
RAIL_LAYER = "Metal1"
STRAP_LAYER = "Metal4"
STACK = (1, 2, 3)

SUPPLIES = ("VCC", "VEE")
ORIENTATIONS = {"N": False, "FN": False, "S": True, "FS": True}


class RailError(ValueError):
    pass


# readers

TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[^\s"]+')


def words(text, path):
    """Tokens of a LEF or DEF file with their line numbers, comments removed."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        for match in TOKEN.finditer(line):
            word = match.group(0)
            if word.startswith("#"):
                break
            found.append((word, number))
    if not found:
        raise RailError(f"{path}: empty file")
    return found


class Cursor:
    def __init__(self, tokens, path):
        self.tokens, self.path, self.position = tokens, path, 0

    def where(self):
        if self.position < len(self.tokens):
            return f"{self.path}:{self.tokens[self.position][1]}"
        return f"{self.path}: at the end"

    def done(self):
        return self.position >= len(self.tokens)

    def peek(self, ahead=0):
        index = self.position + ahead
        return self.tokens[index][0] if index < len(self.tokens) else None

    def take(self):
        if self.done():
            raise RailError(f"{self.path}: the file ends early")
        word = self.tokens[self.position][0]
        self.position += 1
        return word

    def expect(self, word):
        where = self.where()
        found = self.take()
        if found.upper() != word.upper():
            raise RailError(f"{where}: expected {word!r}, found {found!r}")

    def number(self):
        where = self.where()
        word = self.take()
        try:
            return float(word)
        except ValueError:
            raise RailError(f"{where}: expected a number, found {word!r}") from None

    def skip_statement(self):
        while self.take() != ";":
            pass

    def statement(self):
        found = []
        while True:
            word = self.take()
            if word == ";":
                return found
            found.append(word)


@dataclass
class Macro:
    name: str
    width: float
    height: float
    rails: dict = field(default_factory=dict)


@dataclass
class Via:
    name: str
    cuts: dict


@dataclass
class Views:
    macros: dict = field(default_factory=dict)
    vias: dict = field(default_factory=dict)


def cut_level(layer):
    return CUTS.index(layer) + 1 if layer in CUTS else None


def read_lef(path, views):
    """Add the macros and vias of one LEF file to VIEWS."""
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path}: no such LEF file")
    cursor = Cursor(words(path.read_text(errors="replace"), path), path)
    named_blocks = {"LAYER", "VIARULE", "SITE", "NONDEFAULTRULE", "ARRAY"}
    blocks = {"UNITS", "PROPERTYDEFINITIONS", "SPACING", "IRDROP", "NOISETABLE", "CORRECTIONTABLE",
              "BEGINEXT"}
    while not cursor.done():
        word = cursor.take().upper()
        if word == "END" and (cursor.peek() or "").upper() == "LIBRARY":
            return
        if word == "MACRO":
            macro = read_macro(cursor)
            views.macros[macro.name] = macro
        elif word == "VIA":
            via = read_lef_via(cursor)
            views.vias[via.name] = via
        elif word in named_blocks:
            skip_block(cursor, cursor.take())
        elif word in blocks:
            skip_block(cursor, "ENDEXT" if word == "BEGINEXT" else word)
        else:
            while cursor.take() != ";":
                pass
    raise RailError(f"{path}: no END LIBRARY")


def skip_block(cursor, name):
    while True:
        word = cursor.take()
        if name == "ENDEXT" and word.upper() == "ENDEXT":
            return
        if word.upper() == "END" and cursor.peek() == name:
            cursor.take()
            return


def read_lef_via(cursor):
    name = cursor.take()
    cuts, layer = {}, None
    while True:
        word = cursor.take()
        upper = word.upper()
        if upper == "END" and cursor.peek() == name:
            cursor.take()
            return Via(name, cuts)
        if upper == "LAYER":
            layer = cursor.take()
            cursor.expect(";")
        elif upper in ("RECT", "POLYGON"):
            if cut_level(layer):
                cuts[cut_level(layer)] = cuts.get(cut_level(layer), 0) + 1
            cursor.skip_statement()
        elif word == ";":
            continue
        else:
            cursor.skip_statement()


def read_macro(cursor):
    name = cursor.take()
    size, pins = None, {}
    while True:
        where = cursor.where()
        word = cursor.take()
        upper = word.upper()
        if upper == "END" and cursor.peek() == name:
            cursor.take()
            break
        if upper == "SIZE":
            width = cursor.number()
            cursor.expect("BY")
            size = (width, cursor.number())
            cursor.expect(";")
        elif upper == "PIN":
            pin = cursor.take()
            pins[pin] = read_pin(cursor, pin)
        elif upper == "OBS":
            skip_to_end(cursor)
        elif word == ";":
            continue
        elif upper == "END":
            raise RailError(f"{where}: END {cursor.peek()} inside macro {name}")
        else:
            cursor.skip_statement()
    if size is None:
        raise RailError(f"{cursor.path}: macro {name} has no SIZE")
    macro = Macro(name, size[0], size[1])

    # rails: the Metal1 rectangle of a supply pin that spans the whole width
    for net in SUPPLIES:
        spans = [(bottom, top) for layer, left, bottom, right, top in pins.get(net, [])
                 if layer == RAIL_LAYER and left <= 1e-9 and right >= size[0] - 1e-9]
        if len(spans) > 1:
            raise RailError(f"{cursor.path}: macro {name} has {len(spans)} full-width Metal1 shapes on {net}")
        if spans:
            macro.rails[net] = spans[0]
    return macro


def read_pin(cursor, pin):
    shapes, layer = [], None
    while True:
        word = cursor.take()
        upper = word.upper()
        if upper == "END" and cursor.peek() == pin:
            cursor.take()
            return shapes
        if upper == "PORT":
            while True:
                word = cursor.take()
                upper = word.upper()
                if upper == "END":
                    break
                if upper == "LAYER":
                    layer = cursor.statement()[0]
                elif upper == "RECT":
                    values = cursor.statement()
                    if values and values[0].upper() == "MASK":
                        values = values[2:]
                    try:
                        left, bottom, right, top = (float(value) for value in values)
                    except ValueError:
                        raise RailError(f"{cursor.where()}: cannot read RECT {' '.join(values)}") from None
                    shapes.append((layer, min(left, right), min(bottom, top), max(left, right), max(bottom, top)))
                elif word != ";":
                    cursor.skip_statement()
        elif word != ";":
            cursor.skip_statement()


def skip_to_end(cursor):
    while cursor.take().upper() != "END":
        pass


# DEF

@dataclass
class Component:
    name: str
    macro: str
    x: int
    y: int
    orientation: str


@dataclass
class Wire:
    layer: str
    width: int
    points: list


@dataclass
class PlacedVia:
    name: str
    x: int
    y: int


@dataclass
class Design:
    name: str
    units: int
    components: list
    vias: dict
    wires: dict
    placed_vias: dict
    rows: int


def read_def(path):
    path = Path(path)
    if not path.is_file():
        raise RailError(f"{path}: no such DEF file")
    cursor = Cursor(words(path.read_text(errors="replace"), path), path)
    name, units, rows = None, None, 0
    components, vias = None, {}
    wires, placed = None, None
    while not cursor.done():
        where = cursor.where()
        word = cursor.take().upper()
        if word == "DESIGN":
            name = cursor.statement()[0]
        elif word == "UNITS":
            values = cursor.statement()
            if [value.upper() for value in values[:2]] != ["DISTANCE", "MICRONS"] or len(values) != 3:
                raise RailError(f"{where}: cannot read UNITS {' '.join(values)}")
            units = int(values[2])
        elif word == "ROW":
            cursor.skip_statement()
            rows += 1
        elif word == "VIAS":
            cursor.skip_statement()
            vias = read_def_vias(cursor)
        elif word == "COMPONENTS":
            cursor.skip_statement()
            components = read_components(cursor)
        elif word == "SPECIALNETS":
            cursor.skip_statement()
            wires, placed = read_special_nets(cursor)
        elif word == "END":
            section = cursor.take().upper()
            if section == "DESIGN":
                break
            raise RailError(f"{where}: END {section} outside its section")
        elif word in ("PINS", "NETS", "BLOCKAGES", "FILLS", "GROUPS", "REGIONS", "SCANCHAINS",
                      "PROPERTYDEFINITIONS", "NONDEFAULTRULES", "STYLES", "PINPROPERTIES", "SLOTS",
                      "COMPONENTMASKSHIFT", "BEGINEXT"):
            skip_section(cursor, word)
        else:
            cursor.skip_statement()
    else:
        raise RailError(f"{path}: no END DESIGN, so the file is cut short")
    missing = [label for label, value in (("DESIGN", name), ("UNITS", units), ("COMPONENTS", components),
                                          ("SPECIALNETS", wires)) if value is None]
    if missing:
        raise RailError(f"{path}: no {', '.join(missing)} section")
    return Design(name, units, components, vias, wires, placed, rows)


def skip_section(cursor, section):
    end = "ENDEXT" if section == "BEGINEXT" else section
    while True:
        word = cursor.take().upper()
        if end == "ENDEXT" and word == "ENDEXT":
            return
        if word == "END" and (cursor.peek() or "").upper() == end:
            cursor.take()
            return


def items(cursor, section):
    """The statements of a DEF section, each a list of words from its dash."""
    found = []
    while True:
        where = cursor.where()
        word = cursor.take()
        if word.upper() == "END":
            cursor.expect(section)
            return found
        if word != "-":
            raise RailError(f"{where}: expected '-' or END {section}, found {word!r}")
        found.append((where, cursor.statement()))


def read_def_vias(cursor):
    vias = {}
    for where, statement in items(cursor, "VIAS"):
        name, options = statement[0], statement[1:]
        cuts, rowcol, cut_layer, rect_layer = {}, (1, 1), None, None
        index = 0
        while index < len(options):
            word = options[index]
            if word == "+" and index + 1 < len(options):
                key = options[index + 1].upper()
                if key == "LAYERS":
                    cut_layer = options[index + 3]
                    index += 5
                    continue
                if key == "ROWCOL":
                    rowcol = (int(options[index + 2]), int(options[index + 3]))
                    index += 4
                    continue
                if key in ("RECT", "POLYGON"):
                    rect_layer = options[index + 2]
                    if cut_level(rect_layer):
                        cuts[cut_level(rect_layer)] = cuts.get(cut_level(rect_layer), 0) + 1
            index += 1
        if cut_layer is not None:
            if not cut_level(cut_layer):
                raise RailError(f"{where}: via {name} has cut layer {cut_layer!r}, not one of {', '.join(CUTS)}")
            cuts = {cut_level(cut_layer): rowcol[0] * rowcol[1]}
        if not cuts:
            raise RailError(f"{where}: via {name} has no cut that can be read")
        vias[name] = Via(name, cuts)
    return vias


def read_components(cursor):
    components = []
    for where, statement in items(cursor, "COMPONENTS"):
        if len(statement) < 2:
            raise RailError(f"{where}: component without a macro")
        name, macro = statement[0], statement[1]
        placement = None
        for index, word in enumerate(statement):
            if word == "+" and index + 1 < len(statement):
                key = statement[index + 1].upper()
                if key in ("PLACED", "FIXED", "COVER"):
                    rest = statement[index + 2:index + 7]
                    if len(rest) < 5 or rest[0] != "(" or rest[3] != ")":
                        raise RailError(f"{where}: cannot read the placement of {name}")
                    try:
                        placement = (int(rest[1]), int(rest[2]), rest[4])
                    except ValueError:
                        raise RailError(f"{where}: cannot read the placement of {name}") from None
                elif key == "UNPLACED":
                    raise RailError(f"{where}: {name} is not placed")
        if placement is None:
            raise RailError(f"{where}: {name} has no placement")
        components.append(Component(name, macro, *placement))
    return components


def read_special_nets(cursor):
    wires, placed = {}, {}
    for where, statement in items(cursor, "SPECIALNETS"):
        net = statement[0]
        wires.setdefault(net, [])
        placed.setdefault(net, [])
        index = 1
        while index < len(statement) and statement[index] != "+":
            index += 1
        while index < len(statement):
            if statement[index] != "+":
                raise RailError(f"{where}: net {net}: cannot read {statement[index]!r}")
            key = statement[index + 1].upper() if index + 1 < len(statement) else ""
            if key in ("ROUTED", "FIXED", "COVER", "SHIELD"):
                index += 2
                if key == "SHIELD":
                    index += 1
                index = read_wiring(statement, index, net, where, wires[net], placed[net])
            elif key in ("RECT", "POLYGON", "VIA"):
                raise RailError(f"{where}: net {net}: + {key} shapes are not read by this check")
            else:
                index += 2
                while index < len(statement) and statement[index] != "+":
                    index += 1
    return wires, placed


def coordinate(word, previous, where):
    if word == "*":
        if previous is None:
            raise RailError(f"{where}: '*' with no point before it")
        return previous
    try:
        return int(word)
    except ValueError:
        raise RailError(f"{where}: expected a coordinate, found {word!r}") from None


def read_wiring(statement, index, net, where, wires, placed):
    """Read routing statements joined by NEW from INDEX; return the index after them."""
    while True:
        if index + 1 >= len(statement):
            raise RailError(f"{where}: net {net}: a routing statement ends early")
        layer = statement[index]
        try:
            width = int(statement[index + 1])
        except ValueError:
            raise RailError(f"{where}: net {net}: bad width {statement[index + 1]!r} on {layer}") from None
        index += 2
        while index + 1 < len(statement) and statement[index] == "+" and \
                statement[index + 1].upper() in ("SHAPE", "STYLE", "MASK"):
            index += 3
        points = []
        while index < len(statement):
            word = statement[index]
            if word == "(":
                last = points[-1] if points else (None, None)
                x = coordinate(statement[index + 1], last[0], where)
                y = coordinate(statement[index + 2], last[1], where)
                index += 3
                if statement[index] != ")":
                    index += 1
                if index >= len(statement) or statement[index] != ")":
                    raise RailError(f"{where}: net {net}: a point is not closed")
                index += 1
                points.append((x, y))
            elif word.upper() == "MASK":
                index += 2
            elif word.upper() == "NEW" or word == "+":
                break
            else:
                if not points:
                    raise RailError(f"{where}: net {net}: via {word} before any point")
                x, y = points[-1]
                if index + 1 < len(statement) and statement[index + 1].upper() == "DO":
                    try:
                        count_x, count_y = int(statement[index + 2]), int(statement[index + 4])
                        step_x, step_y = int(statement[index + 6]), int(statement[index + 7])
                    except (ValueError, IndexError):
                        raise RailError(f"{where}: net {net}: cannot read the via array {word}") from None
                    for column in range(count_x):
                        for row in range(count_y):
                            placed.append(PlacedVia(word, x + column * step_x, y + row * step_y))
                    index += 8
                else:
                    placed.append(PlacedVia(word, x, y))
                    index += 1
        if len(points) >= 2:
            wires.append(Wire(layer, width, points))
        if index < len(statement) and statement[index].upper() == "NEW":
            index += 1
            continue
        return index


# supply currents

UNIT = re.compile(r"\s*([0-9.eE+-]+)\s*([munpf]?)W\s*")
PREFIX = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def supply_currents(path, passive=()):
    """Each cell's highest static power over its states, divided by VCC, in A."""
    library = read_liberty(path)
    unit = UNIT.fullmatch(library.attributes.get("leakage_power_unit", ""))
    if not unit:
        raise RailError(f"{path}: leakage_power_unit is missing or unreadable")
    scale = float(unit.group(1)) * PREFIX[unit.group(2)]
    try:
        temperature = float(library.attributes["nom_temperature"])
    except (KeyError, ValueError):
        raise RailError(f"{path}: no nom_temperature") from None
    if abs(temperature - LIMIT_TEMPERATURE_C) > 1e-6:
        raise RailError(f"{path}: the library is at {temperature:g} C, and the rail limits hold at "
                        f"{LIMIT_TEMPERATURE_C:g} C")
    supply = [values for values in library.complex.get("voltage_map", []) if values[:1] == ["VCC"]]
    try:
        volts = float(supply[0][1]) if supply else float(library.attributes["nom_voltage"])
    except (KeyError, ValueError, IndexError):
        raise RailError(f"{path}: no VCC voltage") from None
    if volts <= 0:
        raise RailError(f"{path}: VCC is {volts:g} V")
    currents = {}
    for cell in library.find("cell"):
        name = cell.arguments[0]
        powers = [cell.attributes[key] for key in ("cell_leakage_power",) if key in cell.attributes]
        powers += [group.attributes["value"] for group in cell.find("leakage_power") if "value" in group.attributes]
        try:
            powers = [float(power) for power in powers]
        except ValueError:
            raise RailError(f"{path}: cell {name} has a static power that is not a number") from None
        if not powers:
            continue

        # a cell given as passive may state a cell leakage of exactly zero, and nothing else may
        if name in passive and powers == [0.0] and not cell.find("leakage_power"):
            continue
        if min(powers) <= 0 or not all(math.isfinite(power) for power in powers):
            raise RailError(f"{path}: cell {name} has a static power of {min(powers):g}")
        currents[name] = max(powers) * scale / volts
    return currents, temperature, volts


# rails and straps

def rail_ohms_per_um(width_um, corner="high"):
    hot = SHEET_OHMS[corner] * (1 + SHEET_TC_PER_K * (LIMIT_TEMPERATURE_C - SHEET_TEMPERATURE_C))
    return hot / (width_um + WIDTH_DELTA_UM[corner])


@dataclass
class Strap:
    x: float
    cuts: dict

    def ohms(self, corner):
        return sum(VIA_OHMS[corner] / self.cuts[level] for level in STACK)

    def fewest(self):
        return min(self.cuts[level] for level in STACK)


@dataclass
class Rail:
    net: str
    y: float
    start: float
    end: float
    width: float
    loads: list = field(default_factory=list)
    straps: list = field(default_factory=list)


def followpins(design, net):
    """Metal1 runs of NET, merged where they touch, as (y, start, end, width) in DBU."""
    runs = {}
    for wire in design.wires.get(net, []):
        if wire.layer != RAIL_LAYER:
            continue
        for (x1, y1), (x2, y2) in zip(wire.points, wire.points[1:]):
            if y1 == y2 and x1 != x2:
                runs.setdefault(y1, []).append([min(x1, x2), max(x1, x2), wire.width])
    merged = []
    for y, spans in runs.items():
        spans.sort()
        current = spans[0]
        for span in spans[1:]:
            if span[0] <= current[1]:
                current = [current[0], max(current[1], span[1]), min(current[2], span[2])]
            else:
                merged.append((y, *current))
                current = span
        merged.append((y, *current))
    return merged


def rails_of(design, views, currents, passive):
    """Every Metal1 rail of VCC and VEE with its loads and straps, in um and A."""
    scale = 1.0 / design.units
    rails = {}
    for net in SUPPLIES:
        runs = followpins(design, net)
        if not runs:
            raise RailError(f"{design.name}: no Metal1 followpins on {net}")
        for y, start, end, width in runs:
            rails[(net, y, start)] = Rail(net, y * scale, start * scale, end * scale, width * scale)

    # loads
    unknown = sorted({component.macro for component in design.components
                      if component.macro not in currents and component.macro not in passive})
    if unknown:
        raise RailError(f"{design.name}: no supply current for {', '.join(unknown)} (not in the Liberty "
                        "and not given as passive)")
    for component in design.components:
        if component.macro not in currents:
            continue
        macro = views.macros.get(component.macro)
        if macro is None:
            raise RailError(f"{design.name}: no LEF macro for {component.macro} ({component.name})")
        if component.orientation not in ORIENTATIONS:
            raise RailError(f"{design.name}: {component.name} has orientation {component.orientation}, "
                            f"and rows take only {', '.join(ORIENTATIONS)}")
        flipped = ORIENTATIONS[component.orientation]
        left = component.x * scale
        right = left + macro.width
        for net in SUPPLIES:
            if net not in macro.rails:
                raise RailError(f"{design.name}: macro {macro.name} has no full-width Metal1 {net} rail")
            bottom, top = macro.rails[net]
            centre = (bottom + top) / 2
            y = component.y * scale + (macro.height - centre if flipped else centre)
            found = [rail for rail in rails.values()
                     if rail.net == net and abs(rail.y - y) < 0.5 * scale
                     and rail.start <= left + 1e-6 and rail.end >= right - 1e-6]
            if not found:
                raise RailError(f"{design.name}: {component.name} ({macro.name}) has its {net} rail at "
                                f"y = {y:.3f} um from x = {left:.3f} to {right:.3f} um, on no {net} followpin")
            found[0].loads.append((left, right, currents[component.macro], component.name))

    # straps: a Metal4 wire of the same net over the rail, joined to it by vias down to Metal1
    for rail in rails.values():
        stripes = [wire for wire in design.wires[rail.net] if wire.layer == STRAP_LAYER]
        seen = set()
        for wire in stripes:
            for (x1, y1), (x2, y2) in zip(wire.points, wire.points[1:]):
                if x1 != x2 or not min(y1, y2) * scale <= rail.y <= max(y1, y2) * scale:
                    continue
                x = x1 * scale
                if not rail.start <= x <= rail.end or x1 in seen:
                    continue
                seen.add(x1)
                cuts = stack_cuts(design, views, rail, x, wire.width * scale)
                if all(cuts.get(level, 0) > 0 for level in STACK):
                    rail.straps.append(Strap(x, cuts))
    return sorted(rails.values(), key=lambda rail: (rail.net, rail.y, rail.start))


def stack_cuts(design, views, rail, x, width):
    """Cuts of each level between the rail and a strap at X, inside their crossing."""
    scale = 1.0 / design.units
    cuts = {}
    for via in design.placed_vias.get(rail.net, []):
        if abs(via.x * scale - x) > width / 2 + 1e-9 or abs(via.y * scale - rail.y) > rail.width / 2 + 1e-9:
            continue
        definition = design.vias.get(via.name) or views.vias.get(via.name)
        if definition is None:
            raise RailError(f"{design.name}: via {via.name} on {rail.net} is defined neither in the DEF nor in a LEF")
        for level, count in definition.cuts.items():
            cuts[level] = cuts.get(level, 0) + count
    return cuts


# solution along one rail

@dataclass
class Segment:
    net: str
    y: float
    strap: float
    side: str
    amps: float
    width: float
    corner: tuple

    @property
    def density(self):
        return self.amps * 1e3 / self.width


@dataclass
class Point:
    net: str
    y: float
    x: float
    volts: float
    strap_volts: float
    corner: tuple


def pieces_of(rail):
    """Breakpoints along the rail and the current density on each piece between them, in A/um."""
    edges = {rail.start, rail.end, *(strap.x for strap in rail.straps)}
    changes = {}
    for left, right, amps, _ in rail.loads:
        density = amps / (right - left)
        changes[left] = changes.get(left, 0.0) + density
        changes[right] = changes.get(right, 0.0) - density
        edges |= {left, right}
    edges = sorted(edges)
    densities, running = [], 0.0
    for edge in edges[:-1]:
        running += changes.get(edge, 0.0)
        densities.append(max(running, 0.0))
    return edges, densities


def span(edges, densities, start, end):
    """Pieces between START and END as (left, right, density)."""
    return [(left, right, density) for left, right, density in zip(edges, edges[1:], densities)
            if left >= start - 1e-9 and right <= end + 1e-9]


def charge(pieces):
    """Total current and the integral of the running current over the pieces."""
    total, integral = 0.0, 0.0
    for left, right, density in pieces:
        length = right - left
        integral += total * length + density * length * length / 2
        total += density * length
    return total, integral


def highest(pieces, start, amps, volts, ohms_per_um):
    """Highest voltage along pieces from START, given the current (+x) and voltage there."""
    best = (volts, start)
    running, integral = 0.0, 0.0
    for left, right, density in pieces:
        length = right - left
        # the voltage peaks where the current turns round
        if density > 0 and running < -amps < running + density * length:
            step = (-amps - running) / density
            inside = integral + running * step + density * step * step / 2
            best = max(best, (volts - ohms_per_um * (amps * (left + step - start) + inside), left + step))
        integral += running * length + density * length * length / 2
        running += density * length
        best = max(best, (volts - ohms_per_um * (amps * (right - start) + integral), right))
    return best


def solve(rail, corner=("high", "high")):
    """Segment currents beside each strap, the current into each strap and the highest point."""
    if not rail.straps:
        raise RailError(f"{rail.net} rail at y = {rail.y:.3f} um carries {sum(load[2] for load in rail.loads) * 1e3:.3f} mA "
                        "and meets no strap")
    ohms = rail_ohms_per_um(rail.width, corner[0])
    ideal = corner[1] == "ideal"
    edges, densities = pieces_of(rail)

    # straps at one place act as one
    places = {}
    for strap in rail.straps:
        places.setdefault(strap.x, []).append(strap)
    xs = sorted(places)
    conductance = [math.inf if ideal else sum(1.0 / strap.ohms(corner[1]) for strap in places[x]) for x in xs]

    # currents that reach each strap with every strap at the grid's voltage
    count = len(xs)
    given = [0.0] * count
    before = span(edges, densities, rail.start, xs[0])
    after = span(edges, densities, xs[-1], rail.end)
    given[0] += charge(before)[0]
    given[-1] += charge(after)[0]
    gaps = []
    for index in range(count - 1):
        pieces = span(edges, densities, xs[index], xs[index + 1])
        total, integral = charge(pieces)
        length = xs[index + 1] - xs[index]
        share = integral / length
        gaps.append((pieces, length, total, integral, 1.0 / (ohms * length)))
        given[index] += share
        given[index + 1] += total - share

    # strap voltages through their via stacks, a tridiagonal system
    if ideal:
        volts = [0.0] * count
    else:
        diagonal = [conductance[index] for index in range(count)]
        for index, gap in enumerate(gaps):
            diagonal[index] += gap[4]
            diagonal[index + 1] += gap[4]
        upper = [-gap[4] for gap in gaps]
        volts = tridiagonal(diagonal, upper, given)

    # currents beside each strap and the highest point
    segments, best = [], (-math.inf, 0.0, 0.0)
    inflow = {x: 0.0 for x in xs}
    if before:
        total, integral = charge(before)
        segments.append(Segment(rail.net, rail.y, xs[0], "left", total, rail.width, corner))
        inflow[xs[0]] += total
        peak = highest(before, rail.start, 0.0, volts[0] + ohms * integral, ohms)
        best = max(best, (*peak, volts[0]))
    for index, (pieces, length, total, integral, _) in enumerate(gaps):
        amps = ((volts[index] - volts[index + 1]) / ohms - integral) / length
        segments.append(Segment(rail.net, rail.y, xs[index], "right", abs(amps), rail.width, corner))
        segments.append(Segment(rail.net, rail.y, xs[index + 1], "left", abs(amps + total), rail.width, corner))
        inflow[xs[index]] -= amps
        inflow[xs[index + 1]] += amps + total
        peak = highest(pieces, xs[index], amps, volts[index], ohms)
        best = max(best, (*peak, max(volts[index], volts[index + 1])))
    if after:
        total, integral = charge(after)
        segments.append(Segment(rail.net, rail.y, xs[-1], "right", total, rail.width, corner))
        inflow[xs[-1]] += total
        peak = highest(after, xs[-1], -total, volts[-1], ohms)
        best = max(best, (*peak, volts[-1]))
    strap_currents = [(strap, inflow[x] * (1.0 / strap.ohms(corner[1])) / conductance[xs.index(x)]
                       if not ideal else inflow[x] / len(places[x]))
                      for x in xs for strap in places[x]]
    return segments, strap_currents, Point(rail.net, rail.y, best[1], best[0], best[2], corner)


def tridiagonal(diagonal, upper, right):
    """Solve a symmetric tridiagonal system by elimination."""
    count = len(diagonal)
    diagonal, right = list(diagonal), list(right)
    for index in range(1, count):
        factor = upper[index - 1] / diagonal[index - 1]
        diagonal[index] -= factor * upper[index - 1]
        right[index] -= factor * right[index - 1]
    result = [0.0] * count
    result[-1] = right[-1] / diagonal[-1]
    for index in range(count - 2, -1, -1):
        result[index] = (right[index] - upper[index] * result[index + 1]) / diagonal[index]
    return result


# check

@dataclass
class Outcome:
    rails: list
    segments: list
    drops: dict
    straps: list

    def worst_segment(self, corner=None):
        found = [segment for segment in self.segments if corner is None or segment.corner == corner]
        return max(found, key=lambda segment: segment.amps / segment.width)

    def worst_drop(self, net, corner=None):
        found = [point for point in self.drops[net] if corner is None or point.corner == corner]
        return max(found, key=lambda point: point.volts)

    def current_passes(self):
        return self.worst_segment().density <= CURRENT_LIMIT_MA_PER_UM

    def drop_passes(self):
        return self.worst_drop("VEE").volts * 1e3 <= VEE_DROP_LIMIT_MV


def check(design, views, currents, passive):
    for net in SUPPLIES:
        if not any(wire.layer == STRAP_LAYER for wire in design.wires.get(net, [])):
            raise RailError(f"{design.name}: no Metal4 straps on {net}")
    rails = rails_of(design, views, currents, passive)
    segments, drops, straps = [], {net: [] for net in SUPPLIES}, []
    for rail in rails:
        if not rail.loads:
            continue
        for corner in CORNERS:
            found, into, point = solve(rail, corner)
            segments += found
            drops[rail.net].append(point)
            straps += [(rail, strap, amps, corner) for strap, amps in into]
    for net in SUPPLIES:
        if not drops[net]:
            raise RailError(f"{design.name}: no cell draws current from a {net} rail")
    return Outcome(rails, segments, drops, straps)


def where(rail_net, y, x, rails):
    names = [name for rail in rails if rail.net == rail_net and abs(rail.y - y) < 1e-6
             for left, right, _, name in rail.loads if left - 1e-6 <= x <= right + 1e-6]
    return f"{rail_net} rail at y = {y:.3f} um, x = {x:.3f} um" + (f" ({', '.join(names)})" if names else "")


def corner_name(corner):
    rail, via = corner
    return f"rail {rail}, vias {'ideal' if via == 'ideal' else via}"


def report(outcome, design, def_path, lib_path, temperature, volts, currents):
    counts = {}
    for component in design.components:
        counts[component.macro] = counts.get(component.macro, 0) + 1
    widths = sorted({rail.width for rail in outcome.rails if rail.loads})
    loaded = [rail for rail in outcome.rails if rail.loads]
    lines = [
        f"Rail checks of {design.name} ({def_path})",
        f"supply currents: static power in {lib_path} ({volts:g} V, {temperature:g} C) divided by VCC",
    ]
    for macro in sorted(counts):
        if macro in currents:
            lines.append(f"  {macro:12s} {currents[macro] * 1e3:8.4f} mA  x{counts[macro]}")
    idle = [macro for macro in sorted(counts) if macro not in currents]
    if idle:
        lines.append("  given as drawing no supply current: " + ", ".join(f"{macro} x{counts[macro]}" for macro in idle))
    lines.append(f"rails: {len(loaded)} loaded, {sum(len(rail.straps) for rail in loaded)} joins to straps, "
                 f"{', '.join(f'{width:.2f}' for width in widths)} um wide")
    for corner in ("high", "low"):
        lines.append(f"  rail {corner}: " + ", ".join(f"{rail_ohms_per_um(width, corner):.4f} ohm/um" for width in widths) +
                     f" at {LIMIT_TEMPERATURE_C:g} C (sheet {SHEET_OHMS[corner]:g} ohm/sq at {SHEET_TEMPERATURE_C:g} C, "
                     f"width {WIDTH_DELTA_UM[corner] * 1e3:+g} nm)")
    lines.append("  vias: " + ", ".join(f"{corner} {VIA_OHMS[corner]:g} ohm" for corner in ("high", "low")) +
                 " a cut on Via1, Via2 and Via3")

    # each corner
    lines.append("corner               peak mA/um   VEE drop mV   VCC drop mV")
    for corner in CORNERS:
        lines.append(f"  {corner_name(corner):18s} {outcome.worst_segment(corner).density:10.4f} "
                     f"{outcome.worst_drop('VEE', corner).volts * 1e3:13.3f} {outcome.worst_drop('VCC', corner).volts * 1e3:13.3f}")

    # rail current
    worst = outcome.worst_segment()
    verdict = "pass" if outcome.current_passes() else "FAIL"
    lines.append(f"rail current: peak {worst.density:.4f} mA/um ({worst.amps * 1e3:.4f} mA in {worst.width:.2f} um) "
                 f"on the {worst.net} rail at y = {worst.y:.3f} um, {worst.side} of the strap at x = {worst.strap:.3f} um "
                 f"({corner_name(worst.corner)}); limit {CURRENT_LIMIT_MA_PER_UM:g} mA/um: {verdict}")

    # drops
    for net in SUPPLIES:
        point = outcome.worst_drop(net)
        label = f"limit {VEE_DROP_LIMIT_MV:g} mV: {'pass' if outcome.drop_passes() else 'FAIL'}" \
            if net == "VEE" else "no limit in the specification"
        lines.append(f"{net} drop: worst {point.volts * 1e3:.3f} mV at {where(net, point.y, point.x, outcome.rails)} "
                     f"({corner_name(point.corner)}), {point.strap_volts * 1e3:.3f} mV of it across the via stack; {label}")

    # via stacks, reported only
    rail, strap, amps, corner = max(outcome.straps, key=lambda entry: entry[2] / entry[1].fewest())
    lines.append(f"via stacks, not checked: largest current {amps * 1e3:.4f} mA through {strap.fewest()} cuts "
                 f"({amps * 1e3 / strap.fewest():.4f} mA a cut) at x = {strap.x:.3f} um on the {rail.net} rail at "
                 f"y = {rail.y:.3f} um ({corner_name(corner)})")
    lines.append("left out: the Metal4 straps and the grid above them (each strap's top is taken at the grid's voltage), "
                 "Metal1 inside the cells beside the rails, and where inside a cell its current enters the rail "
                 "(spread evenly over the cell's width)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Peak Metal1 rail current and VEE drop of a placed block")
    parser.add_argument("--def", dest="def_path", required=True)
    parser.add_argument("--lib", required=True, help="Liberty at 125 C whose static power sets each cell's current")
    parser.add_argument("--lef", nargs="+", required=True, help="cell LEF and the technology LEF")
    parser.add_argument("--passive", nargs="*", default=[], help="cells that draw no supply current")
    parser.add_argument("--report", help="file for the report")
    args = parser.parse_args(argv)
    if args.report:
        Path(args.report).parent.mkdir(parents=True, exist_ok=True)
        Path(args.report).unlink(missing_ok=True)
    try:
        views = Views()
        for lef in args.lef:
            read_lef(lef, views)
        currents, temperature, volts = supply_currents(args.lib, set(args.passive))
        design = read_def(args.def_path)
        outcome = check(design, views, currents, set(args.passive))
        lines = report(outcome, design, args.def_path, args.lib, temperature, volts, currents)
    except (RailError, LibertyError, OSError) as error:
        message = f"rails: cannot run: {error}"
        print(message, file=sys.stderr)
        if args.report:
            Path(args.report).write_text(message + "\n")
        return 2
    passes = outcome.current_passes() and outcome.drop_passes()
    lines.append("rails: " + ("pass" if passes else "FAIL"))
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.report:
        Path(args.report).write_text(text)
        print(f"rails: wrote {args.report}")
    return 0 if passes else 1


if __name__ == "__main__":
    sys.exit(main())
