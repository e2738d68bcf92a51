# Liberty characterisation of the CML cells

import argparse
import itertools
import math
import os
import re
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from slipflop import catalog

from . import ngspice, physical
from .cells import CELLS, CMOS_HIGH, REFERENCE, SWING

GENERATOR = "characterize/liberty.py"
LIBRARY = "slipflop"
CELL_ORDER = tuple(catalog.names())
PHYSICAL_CELLS = tuple(physical.physical_cells())
BIAS_CELL = REFERENCE
BIAS_PINS = ("VBIAS", "VCAS")
SUPPLIES = {"VCC": "primary_power", "VEE": "primary_ground"}

# Thresholds are shares of each pin's own swing: an input's from VCC - 0.30 V to VCC, an
# output's from its settled level before the edge to its settled level after it.
DELAY_SHARE = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

# table indices, in ps and fF
SLEWS_PS = (3, 6, 10, 16, 24, 33, 45, 60)
LOADS_FF = (1, 10, 18, 30, 45, 60)
# An input edge that leaves the outputs follows the opposite edge by HIDDEN_LEAD, as on a
# toggling pin, and needs HIDDEN_AFTER to settle. Its energy hardly depends on slew, so it is
# taken at the two ends of the slew index only.
PIN_ENERGY_SLEWS_PS = (3, 60)
CONSTRAINT_SLEWS_PS = (10, 40)
NOMINAL_SLEW_PS = 10
NOMINAL_LOAD_FF = 10

# measurement limits
MIN_SWING = 0.15
SETTLED = 0.002
SETTLED_SUPPLY = 5e-6
SETTLED_HIDDEN = 0.2e-6
HIDDEN_SPAN = 1e-9
SETTLED_PIN = 0.1e-6
SETTLE_WINDOW = 50e-12
PUSHOUT = 0.10
GLITCH = 0.20
BETWEEN_PCT = 5.0
BETWEEN_PS = 2.0
MIN_POINTS = 20
ENABLE_STEP = 0.1
BIAS_STEP = 0.02
BIAS_WINDOW = 10e-9

# constraint searches, offsets in seconds
SEARCH_RANGE = (-40e-12, 60e-12)
# A select hands the tree from one tail stack to the other through MOS switches, which takes
# about 60 ps at tt and 90 ps at ss before the master follows, so its searches start wider and
# from a later clock edge.
SELECT_RANGE = (-40e-12, 300e-12)
RESOLUTION = 0.5e-12
MAX_ROUNDS = 20
LOW_MOVES = 3

# simulation times, in seconds
MAX_STEP = 2e-12
LEAD = 100e-12
CONSTRAINT_EDGE = 300e-12
SELECT_EDGE = 500e-12
RUN_AFTER = 200e-12
RUN_PER_FF = 5e-12
CHARGE_AFTER = 200e-12
HIDDEN_LEAD = 2e-9
HIDDEN_AFTER = 3e-9
# time points per analysis, well above the 2650 at MAX_STEP of the longest stimulus (5.3 ns) and its edges
MAX_POINTS = 20000
MAX_WORKERS = os.cpu_count() or 1

NOMINAL = NOMINAL_SLEW_PS * 1e-12
MICROAMPS = ("uA", 1e6)


class CharacterisationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    models: str = ""
    # model lines that signoff wrote for one of its runs, in place of the kit's corner files
    header: str = ""

    @property
    def process(self):
        return self.models or self.name


@dataclass
class Bench:
    """What every deck of one cell at one corner shares."""
    cell: str
    corner: Corner
    netlist: Path
    fixture_netlist: Path
    fixture: str
    ports: tuple


@dataclass
class Stimulus:
    """Input pairs, stored bits, loads and enable steps of one transient."""
    pairs: dict
    end: float
    load: float = NOMINAL_LOAD_FF * 1e-15
    stored: dict = field(default_factory=dict)
    steps: dict = field(default_factory=dict)
    probes: dict = field(default_factory=dict)


@dataclass
class Run:
    """One transient of a deck and what to measure in its waveform."""
    key: tuple
    deck: str
    index: int
    measure: object


@dataclass
class Batch:
    """Transients of one deck, all starting from one rest state."""
    bench: Bench
    name: str
    stimuli: list


@dataclass
class Wave:
    path: Path
    columns: dict

    @property
    def time(self):
        return self.columns["time"]


# configuration

def read_toml(path):
    if not os.path.isfile(path):
        raise CharacterisationError(f"{path}: no such configuration")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None


def read_config(path):
    """Corners of the sign-off configuration and its include, and each cell's fixture."""
    config = read_toml(path)
    parts = [config] + ([read_toml(config["include"])] if "include" in config else [])
    corners = {}
    for part in parts:
        for entry in part.get("corner", []):
            try:
                corner = Corner(entry["name"], float(entry["vdd"]), float(entry["temp"]))
            except (KeyError, TypeError, ValueError):
                raise CharacterisationError(f"{path}: corner {entry} lacks a name, vdd or temp") from None
            corners[corner.name] = corner
    if not corners:
        raise CharacterisationError(f"{path}: no [[corner]]")
    default = config.get("library", {}).get("fixture", "")
    fixtures = {entry["name"]: entry["fixture"] for entry in config.get("cell", []) if "fixture" in entry}
    return corners, lambda cell: fixtures.get(cell, default)


def subckt_ports(path, cell):
    """Port order of subcircuit CELL in a SPICE or CDL netlist."""
    if not os.path.isfile(path):
        raise CharacterisationError(f"{path}: no netlist for {cell}; run make extract first")
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = tuple(word for word in words[2:] if "=" not in word)
            if ports:
                return ports
            raise CharacterisationError(f"{path}: .subckt {cell} has no ports")
    raise CharacterisationError(f"{path}: no .subckt {cell}")


def lef_area(path, cell):
    """Area of a cell in um2 from the SIZE line of its LEF."""
    if not os.path.isfile(path):
        raise CharacterisationError(f"{path}: no LEF for {cell}, so no area")
    text = Path(path).read_text(errors="replace")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    size = macro and re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise CharacterisationError(f"{path}: no SIZE for MACRO {cell}")
    return float(size.group(1)) * float(size.group(2))


# cell roles

def logic_roles(cell):
    roles = CELLS.get(cell)
    if roles is None or roles.get("bias"):
        raise CharacterisationError(f"{cell} is not a logic cell of the catalogue")
    return roles


def partner(roles, pin):
    for true, complement in roles["inputs"] + roles.get("selects", []) + roles["outputs"]:
        if pin == true:
            return complement
        if pin == complement:
            return true
    raise CharacterisationError(f"{pin} belongs to no pair")


def true_inputs(roles):
    return [true for true, _ in roles["inputs"]]


def true_selects(roles):
    """True pins of the CMOS-level select pairs, which functions read as they read an input."""
    return [true for true, _ in roles.get("selects", [])]


def select_pins(roles):
    return {pin for pair in roles.get("selects", []) for pin in pair}


def pin_swing(roles, pin):
    """Swing of an input pin: CMOS levels for a select, the CML swing for every other input."""
    return CMOS_HIGH if pin in select_pins(roles) else SWING


def combinations(names):
    return [{name: (code >> bit) & 1 for bit, name in enumerate(names)} for code in range(2 ** len(names))]


def combinational_arcs(cell):
    """Arcs of a combinational cell: (related, output, sense, side states that switch the output)."""
    roles = logic_roles(cell)
    names = true_inputs(roles)
    arcs = []
    for output, complement in roles["outputs"]:
        function = roles["function"][output]
        for related in names:
            sides, senses = [], set()
            for side in combinations([name for name in names if name != related]):
                low, high = function({**side, related: 0}), function({**side, related: 1})
                if low != high:
                    sides.append(side)
                    senses.add("positive_unate" if high else "negative_unate")
            if sides:
                sense = senses.pop() if len(senses) == 1 else "non_unate"
                arcs.append((related, output, sense, sides))
                arcs.append((partner(roles, related), complement, sense, sides))
    return arcs


def liberty_function(roles, output):
    """Sum of products of a combinational output, on true pins, or on complement pins for its complement."""
    for true, _ in roles["outputs"]:
        if output in (true, partner(roles, true)):
            break
    names = true_inputs(roles)
    terms = []
    for state in combinations(names):
        if roles["function"][true](state) != (output == true):
            continue
        literals = []
        for name in names:
            if output == true:
                literals.append(name if state[name] else f"!{name}")
            else:
                literals.append(f"!{partner(roles, name)}" if state[name] else partner(roles, name))
        terms.append(" & ".join(literals))
    if not terms:
        raise CharacterisationError(f"{output} is constant")
    return " | ".join(f"({term})" if len(terms) > 1 else term for term in terms)


def worst(values, label):
    """The largest of the side-state values of one table entry."""
    values = list(values)
    if not values:
        raise CharacterisationError(f"{label}: no side state gave a value")
    for value in values:
        if not math.isfinite(value):
            raise CharacterisationError(f"{label}: {value} is not finite")
    return max(values)


# decks

def ramp(slew):
    """Length of a straight ramp with this 20 to 80 % slew."""
    return slew / (SLEW_HIGH - SLEW_LOW)


def run_after(load):
    return RUN_AFTER + RUN_PER_FF * load * 1e15


def pwl_points(vdd, starts_high, edges, levels=None):
    """PWL points of a pin that toggles at each (crossing, slew): a CML pin from VDD - SWING to VDD,
    or a pin between LEVELS, low then high."""
    low, high = levels if levels is not None else (vdd - SWING, vdd)
    level = high if starts_high else low
    points = [(0.0, level)]
    for crossing, slew in edges:
        begin, end = crossing - ramp(slew) / 2, crossing + ramp(slew) / 2
        if begin <= points[-1][0]:
            raise CharacterisationError(f"edge at {crossing * 1e12:.2f} ps overlaps the one before")
        points.append((begin, level))
        level = low if level == high else high
        points.append((end, level))
    return points


def pin_sources(corner, roles, stimulus):
    """Source points by source name, for the CML pairs, the select pairs and the enable pins.

    A select pair is driven between 0 and CMOS_HIGH, never at CML levels."""
    sources = {}
    unknown = sorted(set(stimulus.pairs) - set(true_inputs(roles)) - set(true_selects(roles)))
    if unknown:
        raise CharacterisationError(f"drive for {', '.join(unknown)}, which is no true input or select")
    pairs = [(pair, None) for pair in roles["inputs"]] + \
        [(pair, (0.0, CMOS_HIGH)) for pair in roles.get("selects", [])]
    for (true, complement), levels in pairs:
        if true not in stimulus.pairs:
            raise CharacterisationError(f"no drive for {true}")
        starts_high, edges = stimulus.pairs[true]
        sources[true] = pwl_points(corner.vdd, starts_high, edges, levels)
        sources[complement] = pwl_points(corner.vdd, not starts_high, edges, levels)
    for pin, level in zip(roles["enable"], (CMOS_HIGH, 0.0)):
        sources[pin] = stimulus.steps.get(pin, [(0.0, level)])
    return sources


def points_text(points):
    return " ".join(f"{when:.6e} {value:.6g}" for when, value in points)


def circuit_lines(bench, stimulus):
    """Models, cell, fixture, supplies, pin sources and loads, set for STIMULUS."""
    corner, roles = bench.corner, logic_roles(bench.cell)
    models = corner.header.splitlines() if corner.header else ngspice.model_lines(corner.process)
    lines = models + [
        f".include {bench.netlist.resolve()}",
        f".include {bench.fixture_netlist.resolve()}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "xdut " + " ".join(f"{port.lower()}_pin" if port in stimulus.probes else port.lower()
                           for port in bench.ports) + f" {bench.cell}",
        f"vvcc vcc 0 {corner.vdd:g}",
        "vvee vee 0 0",
    ]
    lines += [line.strip() for line in bench.fixture.strip().splitlines()]
    sources = pin_sources(corner, roles, stimulus)
    unconnected = [pin for pin in sources if pin not in bench.ports]
    if unconnected:
        raise CharacterisationError(f"{bench.netlist}: {bench.cell} has no port {', '.join(unconnected)}")
    for pin, points in sources.items():
        lines.append(f"v{pin.lower()} {pin.lower()} 0 pwl({points_text(points)})")
    outputs = [pin for pair in roles["outputs"] for pin in pair]
    for pin in outputs:
        lines.append(f"c{pin.lower()} {pin.lower()} 0 {stimulus.load:.6e}")
    for pin, points in stimulus.probes.items():
        lines.append(f"vprobe_{pin.lower()} {pin.lower()}_pin {pin.lower()} pwl({points_text(points)})")
    fixture_nodes = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", bench.fixture.upper()))
    loose = [port for port in bench.ports
             if port not in {"VCC", "VEE", *sources, *outputs} and port.upper() not in fixture_nodes]
    if loose:
        raise CharacterisationError(f"{bench.cell}: no role for ports {', '.join(loose)}")
    lines.append(".option method=gear")
    vectors = [f"v({pin.lower()})" for pin in sources] + ["v(vcc)"] + [f"v({pin.lower()})" for pin in outputs]
    vectors += ["i(vvcc)"] + [f"i(v{pin.lower()})" for pin in sources]
    vectors += [f"i(vprobe_{pin.lower()})" for pin in stimulus.probes]
    return lines, " ".join(vectors)


def rest_key(bench, stimulus):
    """The state a run starts in: its cell, corner, input levels and stored bits."""
    levels = tuple(sorted((pin, bool(drive[0])) for pin, drive in stimulus.pairs.items()))
    return (bench.corner.name, bench.cell, levels, tuple(sorted(stimulus.stored.items())))


def select_start_deck(bench, name, stimulus):
    """The rest run of a cell with selects at typical models and START_TEMP, from whose nodes the rest
    run at the bench's own corner starts its search for the operating point.

    In a split tree the half that is off hangs on leakage, and from scratch ngspice finds no operating
    point at ss, nor at ff for some stored states, while it does at tt: gmin and source stepping fail,
    and more of either or other options did not help. Started from the
    typical solution of the same state, every state converges (sf_sdff_1, schematic and extracted netlists)."""
    if not logic_roles(bench.cell).get("selects"):
        raise CharacterisationError(f"{name}: {bench.cell} has no selects")
    typical = Corner(f"{bench.corner.name}_start", bench.corner.vdd, START_TEMP, models=START_MODELS)
    return rest_deck(Bench(bench.cell, typical, bench.netlist, bench.fixture_netlist, bench.fixture, bench.ports),
                     name, stimulus)


def rest_deck(bench, name, stimulus, start=()):
    """A run that holds each stored bit at t = 0, settles and records every node for later runs.

    START is a list of (node, volts) from which the operating point's search begins, as .nodeset
    on every node but the held ones."""
    corner, roles = bench.corner, logic_roles(bench.cell)
    if any(edges for _, edges in stimulus.pairs.values()) or stimulus.steps:
        raise CharacterisationError(f"{name}: a rest run has no edges")
    lines, vectors = circuit_lines(bench, stimulus)
    held = {node.lower() if node in bench.ports else f"xdut.{node.lower()}"
            for bit in stimulus.stored for node in stored_nodes(roles, bit)}
    lines += [f".nodeset v({node})={value:.6g}" for node, value in start if node not in held]
    inner = [node for bit in stimulus.stored for node in stored_nodes(roles, bit) if node not in bench.ports]
    vectors += "".join(f" v(xdut.{node.lower()})" for node in inner)
    for bit, level in stimulus.stored.items():
        for node, high in zip(stored_nodes(roles, bit), (level, not level)):
            target = node.lower() if node in bench.ports else f"xdut.{node.lower()}"
            lines.append(f".ic v({target})={corner.vdd - (0 if high else SWING):g}")
    control = [f"tran 1p {stimulus.end:.6e} 0 {MAX_STEP:.3e}", "set wr_singlescale", "set wr_vecnames",
               f"wrdata wave0.txt {vectors}", "wrnodev rest.ic", "let points0 = length(time)", "print points0"]
    return ngspice.Deck(name=name, circuit="\n".join(lines), control="\n".join(control),
                        figures=("points0",), points=MAX_POINTS)


def read_rest(path):
    """Node voltages that a rest run recorded, as (node, volts)."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: the rest run recorded no node voltages")
    nodes = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^()\s]+)\)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not match or not math.isfinite(value):
            raise CharacterisationError(f"{path}:{number}: {line.strip()!r} is not .ic v(NODE) = VOLTS")
        nodes.append((match.group(1), value))
    if not nodes:
        raise CharacterisationError(f"{path}: no node voltages")
    return nodes


def deck(bench, name, stimuli, rest):
    """One deck with a transient for each stimulus, which differ only in drive and load, from a rest state."""
    corner, roles = bench.corner, logic_roles(bench.cell)
    first = stimuli[0]
    lines, vectors = circuit_lines(bench, first)

    # Hold each stored pair at its rest level while the operating point is found, because from
    # a nodeset alone ngspice can still settle a latch at its balanced point.
    held = {node.lower() if node in bench.ports else f"xdut.{node.lower()}"
            for bit in first.stored for node in stored_nodes(roles, bit)}
    recorded = {node for node, _ in rest}
    if held - recorded:
        raise CharacterisationError(f"{name}: the rest run recorded no voltage for {', '.join(sorted(held - recorded))}")
    lines += [f"{'.ic' if node in held else '.nodeset'} v({node})={value:.6g}" for node, value in rest]
    outputs = [pin for pair in roles["outputs"] for pin in pair]
    control = ["set wr_singlescale", "set wr_vecnames"]
    for number, stimulus in enumerate(stimuli):
        if number:
            if rest_key(bench, stimulus) != rest_key(bench, first):
                raise CharacterisationError(f"{name}: transients of one deck start from different states")
            for pin, points in pin_sources(corner, roles, stimulus).items():
                control.append(f"alter @v{pin.lower()}[pwl] = [ {points_text(points)} ]")
            control += [f"alter c{pin.lower()} = {stimulus.load:.6e}" for pin in outputs]
        control += [f"tran 1p {stimulus.end:.6e} 0 {MAX_STEP:.3e}",
                    f"wrdata wave{number}.txt {vectors}",
                    f"let points{number} = length(time)",
                    f"print points{number}",
                    "destroy all"]
    return ngspice.Deck(name=name, circuit="\n".join(lines), control="\n".join(control),
                        figures=tuple(f"points{number}" for number in range(len(stimuli))), points=MAX_POINTS)


# waveforms

def read_wave(path):
    """Columns of a wrdata file by vector name; a short, ragged or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: ngspice wrote no waveform")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise CharacterisationError(f"{path}: empty waveform")
    names = lines[0].split()
    if not names or names[0] != "time" or len(set(names)) != len(names):
        raise CharacterisationError(f"{path}: header {lines[0].strip()!r} is not time and named vectors")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise CharacterisationError(f"{path}:{number}: {len(words)} values under {len(names)} names")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: {line.strip()!r} is not numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise CharacterisationError(f"{path}:{number}: value not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < MIN_POINTS:
        raise CharacterisationError(f"{path}: {len(times)} points, fewer than {MIN_POINTS}")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise CharacterisationError(f"{path}: time runs backwards")
    return Wave(path, columns)


def column(wave, name):
    if name not in wave.columns:
        raise CharacterisationError(f"{wave.path}: no vector {name}")
    return wave.columns[name]


def value_at(times, values, when):
    if when <= times[0]:
        return values[0]
    if when >= times[-1]:
        return values[-1]
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (when - times[low]) / span


def window(times, values, start, end):
    inside = [value for when, value in zip(times, values) if start <= when <= end]
    return inside + [value_at(times, values, start), value_at(times, values, end)]


def last_crossing(times, values, level, start, end):
    """Time of the last crossing of LEVEL between START and END, or None."""
    found = None
    for index in range(1, len(times)):
        earlier, later = times[index - 1], times[index]
        if later < start or earlier > end:
            continue
        first, second = values[index - 1] - level, values[index] - level
        if first == second or first * second > 0 or (first == 0 and index > 1):
            continue
        when = earlier + (later - earlier) * first / (first - second)
        if start <= when <= end:
            found = when
    return found


def settled_level(times, values, end, label, limit=SETTLED, unit=("mV", 1e3), span=SETTLE_WINDOW):
    """Mean over the SPAN before END; a level that still moves fails."""
    samples = window(times, values, end - span, end)
    spread = max(samples) - min(samples)
    if spread > limit:
        raise CharacterisationError(f"{label}: still moving by {spread * unit[1]:.3g} {unit[0]} in the "
                                    f"{span * 1e12:.0f} ps before {end * 1e12:.0f} ps "
                                    f"(limit {limit * unit[1]:.3g} {unit[0]})")
    return sum(samples) / len(samples)


def measure_edge(wave, name, reference, start, end, label):
    """Delay from REFERENCE, 20 to 80 % slew and direction of an output's edge between START and END."""
    times, values = wave.time, column(wave, name)
    before = settled_level(times, values, start, f"{label}: {name} before the edge")
    after = settled_level(times, values, end, f"{label}: {name} at the end")
    swing = after - before
    if abs(swing) < MIN_SWING:
        raise CharacterisationError(f"{label}: {name} moved {swing * 1e3:.1f} mV, "
                                    f"less than {MIN_SWING * 1e3:.0f} mV, so it did not switch")
    marks = {}
    for share in (DELAY_SHARE, SLEW_LOW, SLEW_HIGH):
        marks[share] = last_crossing(times, values, before + share * swing, start, end)
        if marks[share] is None:
            raise CharacterisationError(f"{label}: {name} never crossed {share:.0%} of its swing")
    return marks[DELAY_SHARE] - reference, abs(marks[SLEW_HIGH] - marks[SLEW_LOW]), swing > 0


def integral(times, values, start, end, baseline):
    """Integral of VALUES less BASELINE(time) between START and END, by trapezoids."""
    total = 0.0
    for index in range(1, len(times)):
        earlier, later = max(times[index - 1], start), min(times[index], end)
        if later <= earlier:
            continue
        average = (value_at(times, values, earlier) + value_at(times, values, later)) / 2
        total += (average - baseline((earlier + later) / 2)) * (later - earlier)
    return total


def energy(wave, vdd, edge, start, end, label, limit=SETTLED_SUPPLY, span=SETTLE_WINDOW):
    """Supply energy between START and END beyond the static power before and after EDGE, in J.

    The level after the edge is the mean over the SPAN before END, which must not move by more
    than LIMIT."""
    times, current = wave.time, column(wave, "i(vvcc)")
    before = settled_level(times, current, start, f"{label}: supply current before the edge",
                           SETTLED_SUPPLY, MICROAMPS)
    after = settled_level(times, current, end, f"{label}: supply current at the end", limit, MICROAMPS, span)
    return -vdd * integral(times, current, start, end, lambda when: before if when < edge else after)


def charge(wave, source, crossing, start, end, label):
    """Charge a source gives its pin over an edge, less the settled currents before and after."""
    times, current = wave.time, column(wave, f"i({source})")
    before = settled_level(times, current, start, f"{label}: {source} current before the edge",
                           SETTLED_PIN, MICROAMPS)
    after = settled_level(times, current, end, f"{label}: {source} current at the end", SETTLED_PIN, MICROAMPS)
    return -integral(times, current, start, end, lambda when: before if when < crossing else after)


def static_power(wave, end, label):
    """Power that every source of the cell gives at END, each settled."""
    power = 0.0
    for name in wave.columns:
        match = re.fullmatch(r"i\(v(\w+)\)", name)
        if not match:
            continue
        limit = SETTLED_SUPPLY if match.group(1) == "vcc" else SETTLED_PIN
        current = settled_level(wave.time, wave.columns[name], end, f"{label}: {name}", limit, MICROAMPS)
        volts = settled_level(wave.time, column(wave, f"v({match.group(1)})"), end, f"{label}: v({match.group(1)})")
        power -= volts * current
    return power


# delay runs

def number(value):
    return f"{value:g}".replace("-", "m")


def midpoints(values):
    return [(low + high) / 2 for low, high in zip(values, values[1:])]


def grid_points(slews, loads, between):
    points = [(slew, load) for slew in slews for load in loads]
    if between:
        points += [(slew, load) for slew in midpoints(slews) for load in midpoints(loads)]
    return points


def side_code(side):
    return "".join(f"{name}{value}" for name, value in sorted(side.items())) or "none"


def side_pins(roles, pin):
    """True inputs and selects other than PIN and the clock, which a run holds at side levels."""
    return [name for name in true_inputs(roles) + true_selects(roles) if name not in (pin, roles.get("clock"))]


def captured(roles, side):
    """The bit the outputs take on the clock's rising edge, with the other pins at SIDE."""
    clock = roles["clock"]
    low = settled_bits(roles, {**side, clock: 0}, {bit: 0 for bit in roles["stored"]})
    return settled_bits(roles, {**side, clock: 1}, low)[output_bit(roles)]


def arc_plan(cell):
    """Families of delay runs, by the true pin that switches, and the arcs read from them.

    A family's runs are its (side state, new output level) pairs. A clock edge runs from every
    side state of the other inputs and selects that gives the new level, so a clock arc is the
    slowest of all of them."""
    roles = logic_roles(cell)
    storage = roles.get("storage")
    families, arcs = {}, []
    if storage is None:
        for related, output, sense, sides in combinational_arcs(cell):
            pin = related if related in true_inputs(roles) else partner(roles, related)
            families[pin] = {"pin": pin, "runs": [(side, new) for side in sides for new in (1, 0)]}
            arcs.append({"related": related, "output": output, "type": "combinational",
                         "sense": sense, "family": pin})
        return families, arcs
    data, clock = roles["data"], roles["clock"]
    (true, complement), = roles["outputs"]
    if storage == "latch":
        if roles.get("selects"):
            raise CharacterisationError(f"{cell}: a latch with selects has no characterisation")
        families[data] = {"pin": data, "runs": [({}, 1), ({}, 0)]}
        arcs += [{"related": data, "output": true, "type": "combinational", "sense": "positive_unate",
                  "family": data},
                 {"related": data, "output": complement, "type": "combinational", "sense": "negative_unate",
                  "family": data}]
    sides = combinations(side_pins(roles, clock))
    families[clock] = {"pin": clock, "runs": [(side, new) for new in (1, 0) for side in sides
                                              if captured(roles, side) == new]}
    arcs += [{"related": clock, "output": pin, "type": "rising_edge", "sense": None, "family": clock}
             for pin in (true, complement)]
    return families, arcs


def family_stimulus(roles, pin, side, new, slew, load):
    """Inputs that switch the outputs to NEW with an edge on PIN; return them and the edge's time."""
    storage = roles.get("storage")
    edge = LEAD + ramp(slew) / 2
    pairs = {name: (bool(value), []) for name, value in side.items()}
    stored = {}
    if storage is None or pin == roles["data"]:
        pairs[pin] = (not new, [(edge, slew)])
        if storage:
            pairs[roles["clock"]] = (True, [])
    else:
        # the output pair holds the old bit while the clock is low; the master takes the side's data
        if captured(roles, side) != new:
            raise CharacterisationError(f"side state {side_code(side)} does not give {new} on the clock edge")
        pairs[roles["clock"]] = (False, [(edge, slew)])
        stored = {output_bit(roles): int(not new)}
    return Stimulus(pairs, end=edge + ramp(slew) / 2 + run_after(load), load=load, stored=stored), edge


def family_runs(bench, family, slews, loads, between):
    """Delay runs of one related pin, a deck for each side state, new level and slew."""
    roles = logic_roles(bench.cell)
    points = grid_points(slews, loads, between)
    batches, runs = [], []
    for side, new in family["runs"]:
        for slew_ps in sorted({slew for slew, _ in points}):
            name = (f"{bench.corner.name}/{bench.cell}/arc_{family['pin']}_{side_code(side)}_{new}"
                    f"_s{number(slew_ps)}")
            batch = Batch(bench, name, [])
            for load_ff in [load for slew, load in points if slew == slew_ps]:
                stimulus, edge = family_stimulus(roles, family["pin"], side, new, slew_ps * 1e-12,
                                                 load_ff * 1e-15)
                key = (bench.corner.name, bench.cell, "arc", family["pin"], side_code(side), new,
                       slew_ps, load_ff)
                runs.append(Run(key, name, len(batch.stimuli),
                                edge_measure(bench, roles, edge, slew_ps * 1e-12, stimulus.end,
                                             f"{name} at {load_ff:g} fF")))
                batch.stimuli.append(stimulus)
            batches.append(batch)
    return batches, runs


def edge_measure(bench, roles, reference, slew, end, label):
    start = reference - ramp(slew) / 2

    def measure(wave):
        result = {}
        for pin in [pin for pair in roles["outputs"] for pin in pair]:
            result[pin] = measure_edge(wave, f"v({pin.lower()})", reference, start, end, label)
        result["energy"] = energy(wave, bench.corner.vdd, reference, start, end, label)
        return result
    return measure


def hidden_states(roles, pin, new):
    """Side levels and stored bits in which an edge of PIN to NEW leaves the outputs as they are.

    A clock edge runs with the data that the cell already stores; an edge of a data pin or a select
    with the stored bits at NOT NEW, in every side state in which the pin's two edges leave the outputs.
    A select changes only while the clock is low, as its setup and hold say, so it runs only there."""
    clock, out = roles["clock"], output_bit(roles)
    states = []
    for side in combinations([name for name in side_pins(roles, pin) + [clock] if name != pin]):
        if pin == clock:
            level = captured(roles, side)
            stored = {bit: level for bit in roles["stored"]}
        else:
            if pin in true_selects(roles) and side[clock]:
                continue
            stored = {bit: int(not new) for bit in roles["stored"]}
        first = settled_bits(roles, {**side, pin: new}, stored)
        other = settled_bits(roles, {**side, pin: int(not new)}, first)
        last = settled_bits(roles, {**side, pin: new}, other)
        if first[out] == other[out] == last[out]:
            states.append((side, stored))
    return states


def settled_bits(roles, inputs, stored):
    """Stored bits as the cell settles them from STORED with these inputs, a transparent stage taking its input."""
    state = {**inputs, **stored}
    for bit, (_, settle) in roles["stored"].items():
        state[bit] = settle(state)
    return {bit: state[bit] for bit in roles["stored"]}


def hidden_runs(bench):
    """Clock and data edges that leave the outputs as they are, for those pins' own energy."""
    roles = logic_roles(bench.cell)
    if not roles.get("storage"):
        return [], []
    batches, runs = [], []
    for pin in hidden_pins(roles):
        for new in (1, 0):
            for side, stored in hidden_states(roles, pin, new):
                for slew_ps in PIN_ENERGY_SLEWS_PS:
                    # one deck a slew, because these runs are long
                    name = f"{bench.corner.name}/{bench.cell}/hidden_{pin}_{new}_{side_code(side)}_s{number(slew_ps)}"
                    batch = Batch(bench, name, [])
                    slew = slew_ps * 1e-12
                    before = LEAD + ramp(slew) / 2
                    edge = before + HIDDEN_LEAD
                    pairs = {other: (bool(level), []) for other, level in side.items()}
                    pairs[pin] = (bool(new), [(before, slew), (edge, slew)])
                    start_bits = settled_bits(roles, {**side, pin: new}, stored)
                    end = edge + ramp(slew) / 2 + HIDDEN_AFTER
                    key = (bench.corner.name, bench.cell, "hidden", pin, new, side_code(side), slew_ps)
                    runs.append(Run(key, name, len(batch.stimuli),
                                    hidden_measure(bench, roles, before, edge, slew, end, name)))
                    batch.stimuli.append(Stimulus(pairs, end=end, stored=start_bits))
                    batches.append(batch)
    return batches, runs


def hidden_pins(roles):
    """Pins whose edges that leave the outputs carry energy of their own: the clock, data pins and selects."""
    return [roles["clock"]] + side_pins(roles, roles["clock"])


def hidden_measure(bench, roles, before, edge, slew, end, label):
    start = edge - ramp(slew) / 2

    def measure(wave):
        for pin in [pin for pair in roles["outputs"] for pin in pair]:
            values = window(wave.time, column(wave, f"v({pin.lower()})"), before - ramp(slew) / 2, end)
            if max(values) - min(values) > MIN_SWING:
                raise CharacterisationError(f"{label}: {pin} switched on an edge that should leave it")
        # An edge that leaves the outputs moves current between trees whose devices then cool
        # or warm, so the supply current settles only after about a nanosecond.
        return {"energy": energy(wave, bench.corner.vdd, edge, start, end, label, SETTLED_HIDDEN, HIDDEN_SPAN)}
    return measure


def hidden_energy(results, prefix, pin):
    """Energy of edges on PIN that leave the outputs, the largest over states, in fJ by slew."""
    tables = {"rise_power": {}, "fall_power": {}}
    for key, measured in results.items():
        if key[:4] != prefix + ("hidden", pin):
            continue
        name = "rise_power" if key[4] else "fall_power"
        slew = key[6]
        tables[name][slew] = max(tables[name].get(slew, -math.inf), measured["energy"] * 1e15)
    for name, table in tables.items():
        if sorted(table) != sorted(PIN_ENERGY_SLEWS_PS):
            raise CharacterisationError(f"{'/'.join(prefix)}: no {name} of {pin} at every slew")
    return tables


# capacitance, enable and leakage runs

def capacitance_runs(bench):
    """For each input and select pair and side state, the true pin rises and then falls."""
    roles = logic_roles(bench.cell)
    batches, runs = [], []
    rise = LEAD + ramp(NOMINAL) / 2
    fall = rise + 400e-12
    names = true_inputs(roles) + true_selects(roles)
    for pin in names:
        for side in combinations([name for name in names if name != pin]):
            pairs = {name: (bool(value), []) for name, value in side.items()}
            pairs[pin] = (False, [(rise, NOMINAL), (fall, NOMINAL)])
            # stored bits agree with the data pin, which starts low or stays at its side level,
            # as a transparent stage settles them
            level = side.get(roles.get("data"), 0)
            stored = {bit: level for bit in roles.get("stored", {})}
            if stored:
                stored = settled_bits(roles, {**side, pin: 0}, stored)
            name = f"{bench.corner.name}/{bench.cell}/capacitance_{pin}_{side_code(side)}"
            batches.append(Batch(bench, name, [Stimulus(pairs, end=fall + 400e-12, stored=stored)]))
            runs.append(Run((bench.corner.name, bench.cell, "capacitance", pin, side_code(side)), name, 0,
                            charge_measure(roles, pin, rise, fall, name)))
    return batches, runs


def charge_measure(roles, pin, rise, fall, label):
    half = ramp(NOMINAL) / 2
    swing = pin_swing(roles, pin)

    def measure(wave):
        result = {}
        for source, first in ((pin, "rise"), (partner(roles, pin), "fall")):
            second = "fall" if first == "rise" else "rise"
            for edge, kind in ((rise, first), (fall, second)):
                value = charge(wave, f"v{source.lower()}", edge, edge - half, edge + half + CHARGE_AFTER,
                               f"{label}: {source} {kind}")
                result[(source, kind)] = value / swing if kind == "rise" else -value / swing
        return result
    return measure


def enable_runs(bench):
    """A small step on each enable pin, small enough that the cell stays on."""
    roles = logic_roles(bench.cell)
    batches, runs = [], []
    half = ramp(NOMINAL) / 2
    first, second = LEAD + half, LEAD + half + 400e-12
    for pin, level in zip(roles["enable"], (CMOS_HIGH, 0.0)):
        step = -ENABLE_STEP if level else ENABLE_STEP
        points = [(0.0, level), (first - half, level), (first + half, level + step),
                  (second - half, level + step), (second + half, level)]
        pairs = {name: (True, []) for name in true_inputs(roles) + true_selects(roles)}
        stored = {bit: 1 for bit in roles.get("stored", {})}
        name = f"{bench.corner.name}/{bench.cell}/capacitance_{pin}"
        batches.append(Batch(bench, name, [Stimulus(pairs, end=second + 400e-12, stored=stored,
                                                    steps={pin: points})]))
        runs.append(Run((bench.corner.name, bench.cell, "enable", pin), name, 0,
                        enable_measure(pin, first, second, half, name)))
    return batches, runs


def enable_measure(pin, first, second, half, label):
    def measure(wave):
        values = [abs(charge(wave, f"v{pin.lower()}", edge, edge - half, edge + half + CHARGE_AFTER,
                             f"{label}: {pin}")) / ENABLE_STEP for edge in (first, second)]
        return {"capacitance": max(values)}
    return measure


def bias_runs(bench):
    """A small step on each bias pin of the cell, from a source in series with the pin.

    sf_bias holds VBIAS and VCAS in the fixture, so the step goes on a source between the fixture's
    net and the cell's pin. Its current is the cell's own pin charge, without sf_bias's output
    capacitance, and the cell stays at the bias it runs at. A step on the fixture's net would have
    to override sf_bias and would count the reference's own capacitance as well.

    The figure is the charge taken within BIAS_WINDOW. The mirror gates behind the EN switch, which
    is barely on at the VBIAS level, keep charging long after (a time constant near 50 ns in sf_dff_1
    at ss), and that slow part is left out.
    """
    roles = logic_roles(bench.cell)
    batches, runs = [], []
    half = ramp(NOMINAL) / 2
    first = LEAD + half
    second = first + half + BIAS_WINDOW + half
    points = [(0.0, 0.0), (first - half, 0.0), (first + half, BIAS_STEP),
              (second - half, BIAS_STEP), (second + half, 0.0)]
    for pin in BIAS_PINS:
        pairs = {name: (True, []) for name in true_inputs(roles) + true_selects(roles)}
        stored = {bit: 1 for bit in roles.get("stored", {})}
        name = f"{bench.corner.name}/{bench.cell}/capacitance_{pin}"
        batches.append(Batch(bench, name, [Stimulus(pairs, end=second + half + BIAS_WINDOW, stored=stored,
                                                    probes={pin: points})]))
        runs.append(Run((bench.corner.name, bench.cell, "bias", pin), name, 0,
                        bias_measure(pin, first, second, half, name)))
    return batches, runs


def bias_measure(pin, first, second, half, label):
    def measure(wave):
        values = [abs(charge(wave, f"vprobe_{pin.lower()}", edge, edge - half, edge + half + BIAS_WINDOW,
                             f"{label}: {pin}")) / BIAS_STEP for edge in (first, second)]
        return {"capacitance": max(values)}
    return measure


REST_TIME = 300e-12
START_MODELS = "tt"
START_TEMP = 27.0


def rest_stimulus(stimulus):
    """The first stimulus's input levels and stored bits, with no edges."""
    pairs = {pin: (drive[0], []) for pin, drive in stimulus.pairs.items()}
    return Stimulus(pairs, end=REST_TIME, stored=dict(stimulus.stored))


def leakage_states(bench):
    """Every input and select state with every stored bit that it can rest in."""
    roles = logic_roles(bench.cell)
    pins = true_inputs(roles) + true_selects(roles)
    names = pins + list(roles.get("stored", {}))
    states = []
    for state in combinations(names):
        if roles_consistent(roles, state):
            pairs = {name: (bool(state[name]), []) for name in pins}
            stored = {bit: state[bit] for bit in roles.get("stored", {})}
            states.append(Stimulus(pairs, end=REST_TIME, stored=stored))
    return states


def stored_nodes(roles, bit):
    """The node pair, true then complement, that holds a stored bit."""
    return tuple(roles["stored"][bit][0])


def output_bit(roles):
    """The stored bit that the output pair holds."""
    for bit in roles.get("stored", {}):
        if stored_nodes(roles, bit) == tuple(roles["outputs"][0]):
            return bit
    raise CharacterisationError("no stored bit sits on the output pair")


def roles_consistent(roles, state):
    """Whether a state of inputs and stored bits is one the cell can rest in: each bit holds its own value."""
    return all(settle(state) == state[bit] for bit, (_, settle) in roles.get("stored", {}).items())


def rest_measure(roles, stimulus, label):
    """Check that every stored bit took, and take the static power at the end."""
    def measure(wave):
        end = wave.time[-1]
        for bit, level in stimulus.stored.items():
            true, complement = stored_nodes(roles, bit)
            names = [f"v({node.lower()})" if node in roles_ports(roles) else f"v(xdut.{node.lower()})"
                     for node in (true, complement)]
            difference = (settled_level(wave.time, column(wave, names[0]), end, label)
                          - settled_level(wave.time, column(wave, names[1]), end, label))
            if abs(difference) < MIN_SWING or (difference > 0) != bool(level):
                raise CharacterisationError(f"{label}: {true} does not hold {level} "
                                            f"({difference * 1e3:.0f} mV from {complement})")
        inputs = {pin: int(drive[0]) for pin, drive in stimulus.pairs.items()}
        return {"state": dict(sorted(inputs.items())), "power": static_power(wave, end, label)}
    return measure


def roles_ports(roles):
    return {pin for pair in roles["inputs"] + roles["outputs"] for pin in pair} | set(roles["enable"]) | \
        select_pins(roles)


# setup and hold

@dataclass
class Search:
    """Least offset at which a cell still stores the right bit, by false position on its margin.

    PIN is the constrained true pin, the cell's data pin unless given, and SIDE the levels of the
    other inputs and selects. A data pin's setup stores the level it moves to and its hold the
    level it leaves. A select's setup to the rising edge stores LEVEL, which the input it picks
    after its edge holds, while the one it picked before holds the other level. A select's hold
    is a rule, not a search (select_hold)."""
    bench: Bench
    kind: str
    data_rising: bool
    data_ps: float
    clock_ps: float
    pin: str = None
    side: dict = field(default_factory=dict)
    level: int = None
    low: float = SEARCH_RANGE[0]
    high: float = SEARCH_RANGE[1]
    low_margin: float = None
    high_margin: float = None
    reference: float = None
    replaced: str = ""
    steps: int = 0

    def __post_init__(self):
        roles = self.roles
        if self.pin is None:
            self.pin = roles["data"]
        if self.select and (self.low, self.high) == SEARCH_RANGE:
            self.low, self.high = SELECT_RANGE
        others = side_pins(roles, self.pin)
        if sorted(self.side) != sorted(others) or any(level not in (0, 1) for level in self.side.values()):
            raise CharacterisationError(f"{self.bench.cell} {self.pin} {self.kind}: side state {self.side} "
                                        f"does not set exactly {', '.join(others) or 'no pin'} to 0 or 1")
        if self.select != (self.level is not None):
            raise CharacterisationError(f"{self.bench.cell} {self.pin}: a stored level is given for a select "
                                        f"and only for a select")
        if self.select and self.kind != "setup":
            raise CharacterisationError(f"{self.bench.cell} {self.pin}: a select's {self.kind} is not searched")

    @property
    def roles(self):
        return logic_roles(self.bench.cell)

    @property
    def storage(self):
        return self.roles["storage"]

    @property
    def select(self):
        return self.pin in true_selects(self.roles)

    @property
    def clock_edge(self):
        return SELECT_EDGE if self.select else CONSTRAINT_EDGE

    @property
    def width(self):
        """The width of the first bracket, by which its low end moves down while the cell still works there."""
        low, high = SELECT_RANGE if self.select else SEARCH_RANGE
        return high - low

    @property
    def data_slew(self):
        return self.data_ps * 1e-12

    @property
    def clock_slew(self):
        return self.clock_ps * 1e-12

    @property
    def stored(self):
        if self.select:
            return self.level
        # a setup stores the level the data moves to, a hold the level it leaves
        return int(self.data_rising) if self.kind == "setup" else int(not self.data_rising)

    @property
    def key(self):
        return (self.bench.corner.name, self.bench.cell, self.pin, self.kind, self.data_rising, self.data_ps,
                self.clock_ps, side_code(self.side))

    @property
    def label(self):
        direction = "rise" if self.data_rising else "fall"
        tag = "" if self.pin == self.roles["data"] and not self.side else f"{self.pin}_{side_code(self.side)}_"
        return (f"{self.bench.corner.name}/{self.bench.cell}/{tag}{self.kind}_{direction}"
                f"_d{number(self.data_ps)}_c{number(self.clock_ps)}")

    def data_edge(self, offset):
        return self.clock_edge - offset if self.kind == "setup" else self.clock_edge + offset

    def stimulus(self, offset):
        roles, stored = self.roles, self.stored
        clock = roles["clock"]
        if self.storage == "latch":
            clock_drive = (True, [(self.clock_edge, self.clock_slew)])
            bits = {}
        else:
            clock_drive = (False, [(self.clock_edge, self.clock_slew)])
            bits = {output_bit(roles): int(not stored)}
        pairs = {name: (bool(level), []) for name, level in self.side.items()}
        pairs[clock] = clock_drive
        pairs[self.pin] = (not self.data_rising, [(self.data_edge(offset), self.data_slew)])
        end = max(self.clock_edge, self.data_edge(offset)) + run_after(NOMINAL_LOAD_FF * 1e-15)
        return Stimulus(pairs, end=end, stored=bits)

    def batch(self, offset, tag):
        return Batch(self.bench, f"{self.label}_{tag}", [self.stimulus(offset)])

    def margin(self, wave, offset):
        """How far the run is from the limit (negative passes), or None if the bit was lost."""
        (true, complement), = self.roles["outputs"]
        times = wave.time
        difference = [a - b for a, b in zip(column(wave, f"v({true.lower()})"),
                                            column(wave, f"v({complement.lower()})"))]
        try:
            final = settled_level(times, difference, times[-1], self.label)
        except CharacterisationError:
            return None
        if abs(final) < MIN_SWING or (final > 0) != bool(self.stored):
            return None
        data_start = self.data_edge(offset) - ramp(self.data_slew) / 2
        if self.storage == "latch" and self.kind == "hold":
            start = min(self.clock_edge - ramp(self.clock_slew) / 2, data_start)
            dip = max((final - value) * (1 if final > 0 else -1)
                      for when, value in zip(times, difference) if when >= start) / abs(final)
            # the clock edge alone dips the outputs as the hold pair takes over, so only more counts
            return dip if self.reference is None else dip - self.reference - GLITCH
        start = min(self.clock_edge - ramp(self.clock_slew) / 2, data_start)
        reference = self.data_edge(offset) if self.storage == "latch" else self.clock_edge
        before = settled_level(times, difference, start, f"{self.label}: outputs before the edge")
        if (before > 0) == bool(self.stored) or abs(before) < MIN_SWING:
            raise CharacterisationError(f"{self.label}: the outputs do not hold {int(not self.stored)} "
                                        f"before the edge ({before * 1e3:.0f} mV)")
        crossing = last_crossing(times, difference, (before + final) / 2, start, times[-1])
        if crossing is None:
            return None
        delay = crossing - reference
        if self.reference is None:
            return delay
        return delay / self.reference - 1 - PUSHOUT

    def next_offset(self):
        width = self.high - self.low
        if self.low_margin is None:
            guess = (self.low + self.high) / 2
        else:
            guess = self.high - self.high_margin * width / (self.high_margin - self.low_margin)
        return min(max(guess, self.low + 0.05 * width), self.high - 0.05 * width)

    def update(self, offset, margin):
        self.steps += 1
        side = "high" if margin is not None and margin <= 0 else "low"
        if side == "high":
            self.high, self.high_margin = offset, margin
        else:
            self.low, self.low_margin = offset, margin

        # Illinois step: an end that stays twice has its margin halved, so it moves too
        if side == self.replaced:
            if side == "high" and self.low_margin is not None:
                self.low_margin /= 2
            elif side == "low":
                self.high_margin /= 2
        self.replaced = side


def constrained_sides(roles, pin):
    """Side states in which the bit a clock edge stores follows data pin PIN."""
    return [side for side in combinations(side_pins(roles, pin))
            if captured(roles, {**side, pin: 0}) != captured(roles, {**side, pin: 1})]


def select_sides(roles, pin, rising, level):
    """Side states for a setup of select PIN moving up (RISING) or down, with LEVEL stored: the
    input picked before the edge holds the other level, and the one picked after it holds LEVEL."""
    return [side for side in combinations(side_pins(roles, pin))
            if captured(roles, {**side, pin: int(not rising)}) == int(not level)
            and captured(roles, {**side, pin: int(rising)}) == level]


def select_hold(data_ps, clock_ps):
    """A select's hold to the falling clock edge, in ps: its edge starts once the clock's has ended.

    Selects must be stable while the clock is high (design review, R4), because a select pair that
    changes with skew then starves the shared hold pair. Driven together, as Liberty's pins are, the
    pair changes anywhere in the high phase without losing the bit (tt, ss and ff, extracted netlist),
    so there is no limit to search for, and the hold is this rule. signoff's arcs check, which wants
    the cell disturbed short of every hold, cannot find it disturbed."""
    return (ramp(data_ps * 1e-12) + ramp(clock_ps * 1e-12)) / 2 * 1e12


def condition(roles, pin):
    """Liberty's when of a data pin's constraints: the select states in which the pin is stored, or ''."""
    selects = true_selects(roles)
    states = sorted({tuple(side[name] for name in selects) for side in constrained_sides(roles, pin)})
    if not states:
        raise CharacterisationError(f"{pin} is stored in no state")
    if not selects or len(states) == 2 ** len(selects):
        return ""
    terms = [" & ".join(name if value else f"!{name}" for name, value in zip(selects, state)) for state in states]
    return " | ".join(f"({term})" if len(terms) > 1 and len(term.split()) > 1 else term for term in terms)


@dataclass(frozen=True)
class Constraint:
    """One setup or hold of a pin: the related clock edge, Liberty's when, and whether it is searched."""
    pin: str
    kind: str
    edge: str
    when: str = ""
    searched: bool = True


def constraint_plan(roles):
    """Every setup and hold of a clocked cell, data pins first and then selects.

    A data pin's setup and hold go to the clock's storing edge, with the select states in which it
    is stored as their when. A select's setup goes to the rising edge and its hold, a rule, to the
    falling edge, so the select is stable while the clock is high."""
    if not roles.get("storage"):
        return []
    if true_selects(roles) and roles["storage"] != "flop":
        raise CharacterisationError("selects are characterised in flip-flops only")
    edge = "falling" if roles["storage"] == "latch" else "rising"
    data = [name for name in true_inputs(roles) if name != roles["clock"] and constrained_sides(roles, name)]
    plan = [Constraint(pin, kind, edge, condition(roles, pin)) for pin in data for kind in ("setup", "hold")]
    for pin in true_selects(roles):
        plan += [Constraint(pin, "setup", "rising"), Constraint(pin, "hold", "falling", searched=False)]
    return plan


def pin_searches(bench, pin, kind, slews):
    """Searches of one pin's setup or hold, at each rise and fall, slew pair and side state."""
    roles = logic_roles(bench.cell)
    searches = []
    for rising in (True, False):
        for data_ps in slews:
            for clock_ps in slews:
                if pin in true_selects(roles):
                    for level in (1, 0):
                        sides = select_sides(roles, pin, rising, level)
                        if not sides:
                            raise CharacterisationError(f"{bench.cell}: {pin} picks no input that holds {level}")
                        searches += [Search(bench, kind, rising, data_ps, clock_ps, pin, side, level)
                                     for side in sides]
                else:
                    searches += [Search(bench, kind, rising, data_ps, clock_ps, pin, side)
                                 for side in constrained_sides(roles, pin)]
    return searches


def constraint_searches(bench, slews=CONSTRAINT_SLEWS_PS):
    roles = logic_roles(bench.cell)
    return [search for constraint in constraint_plan(roles) if constraint.searched
            for search in pin_searches(bench, constraint.pin, constraint.kind, slews)]


def batch_deck(batch, rests):
    key = rest_key(batch.bench, batch.stimuli[0])
    if key not in rests:
        raise CharacterisationError(f"{batch.name}: no rest run for its first state {key[2:]}")
    return deck(batch.bench, batch.name, batch.stimuli, rests[key])


def run_searches(searches, rests, work, workers, report):
    """Close every search at once, one ngspice run for each search and round."""
    if not searches:
        return {}

    # bound every search and take its reference delay
    batches = [search.batch(search.high, "high") for search in searches]
    batches += [search.batch(search.low, "low0") for search in searches]
    ngspice.run_many([batch_deck(batch, rests) for batch in batches], work, workers=workers)
    for search in searches:
        wave = read_wave(Path(work) / f"{search.label}_high" / "wave0.txt")
        search.reference = search.margin(wave, search.high)
        if search.reference is None:
            raise CharacterisationError(f"{search.label}: the cell does not store {search.stored} even with "
                                        f"{search.high * 1e12:.0f} ps of margin")
        search.high_margin = search.margin(wave, search.high)
        if search.high_margin > 0:
            raise CharacterisationError(f"{search.label}: fails its own limit even with "
                                        f"{search.high * 1e12:.0f} ps of margin")

    # move the low end down until the cell fails there
    open_low = list(searches)
    for attempt in range(LOW_MOVES + 1):
        still = []
        for search in open_low:
            margin = search.margin(read_wave(Path(work) / f"{search.label}_low{attempt}" / "wave0.txt"), search.low)
            if margin is not None and margin <= 0:
                search.high, search.high_margin, search.low = search.low, margin, search.low - search.width
                still.append(search)
            else:
                search.low_margin = margin
        if not still:
            break
        if attempt == LOW_MOVES:
            raise CharacterisationError(f"{still[0].label}: still works at {still[0].high * 1e12:.0f} ps")
        ngspice.run_many([batch_deck(search.batch(search.low, f"low{attempt + 1}"), rests) for search in still],
                         work, workers=workers)
        open_low = still
    report(f"liberty: {len(searches)} setup and hold searches bounded")

    # narrow every bracket
    for round_number in range(1, MAX_ROUNDS + 1):
        active = [search for search in searches if search.high - search.low > RESOLUTION]
        if not active:
            break
        offsets = {search.label: search.next_offset() for search in active}
        batches = [search.batch(offsets[search.label], f"round{round_number}") for search in active]
        ngspice.run_many([batch_deck(batch, rests) for batch in batches], work, workers=workers)
        for search in active:
            wave = read_wave(Path(work) / f"{search.label}_round{round_number}" / "wave0.txt")
            search.update(offsets[search.label], search.margin(wave, offsets[search.label]))
        report(f"liberty: setup and hold round {round_number}, {len(active)} searches open")
    else:
        raise CharacterisationError(f"setup and hold searches did not close in {MAX_ROUNDS} rounds")
    return {search.key: search.high for search in searches}


# tables

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWERS = ("rise_power", "fall_power")


def arc_tables(results, prefix, arc, family, points, vdd):
    """Delay, slew and energy tables of one arc, each entry from the worst side state."""
    tables = {name: {} for name in TABLES + POWERS}
    for slew, load in points:
        gathered = {name: [] for name in tables}
        for side, new in family["runs"]:
            measured = results[prefix + ("arc", family["pin"], side_code(side), new, slew, load)]
            delay, transition, rising = measured[arc["output"]]
            direction = "rise" if rising else "fall"
            gathered[f"cell_{direction}"].append(delay * 1e12)
            gathered[f"{direction}_transition"].append(transition * 1e12)
            # Both outputs of the pair switch in every run, so each takes half its energy. A
            # rising output gives up C VCC^2 of its load, which a timer adds back as switching energy.
            share = measured["energy"] / 2 - (load * 1e-15 * vdd ** 2 if rising else 0.0)
            gathered[f"{direction}_power"].append(share * 1e15)
        for name, values in gathered.items():
            label = f"{'/'.join(prefix)} {arc['related']} to {arc['output']} {name} at {slew:g} ps, {load:g} fF"
            tables[name][(slew, load)] = worst(values, label)
    return tables


def interpolate(table, slews, loads, slew, load):
    """Bilinear reading of a table between its points, as a timer reads it."""
    def bracket(values, value):
        for position in range(len(values) - 1):
            if values[position] <= value <= values[position + 1]:
                return position
        raise CharacterisationError(f"{value:g} lies outside the index {values}")
    i, j = bracket(slews, slew), bracket(loads, load)
    s0, s1, l0, l1 = slews[i], slews[i + 1], loads[j], loads[j + 1]
    u, v = (slew - s0) / (s1 - s0), (load - l0) / (l1 - l0)
    return ((1 - u) * (1 - v) * table[(s0, l0)] + u * (1 - v) * table[(s1, l0)]
            + (1 - u) * v * table[(s0, l1)] + u * v * table[(s1, l1)])


def between_misses(tables, slews, loads):
    """Points between the grid where the table misses the run by more than 5 % and more than 2 ps."""
    misses = []
    for name in TABLES:
        for slew, load in grid_points(midpoints(slews), midpoints(loads), False):
            simulated = tables[name][(slew, load)]
            read = interpolate(tables[name], slews, loads, slew, load)
            error = abs(read - simulated)
            if error > BETWEEN_PS and error > BETWEEN_PCT / 100 * abs(simulated):
                misses.append((name, slew, load, read, simulated))
    return misses


def capacitances(results, prefix, roles):
    """Rise and fall capacitance of every CML input and select pin, each the largest over side states, in fF."""
    found = {}
    for key, measured in results.items():
        if key[:3] != prefix + ("capacitance",):
            continue
        for (pin, kind), value in measured.items():
            rise, fall = found.get(pin, (-math.inf, -math.inf))
            found[pin] = (max(rise, value * 1e15), fall) if kind == "rise" else (rise, max(fall, value * 1e15))
    for pin in [pin for pair in roles["inputs"] + roles.get("selects", []) for pin in pair]:
        if pin not in found or min(found[pin]) <= 0:
            raise CharacterisationError(f"{'/'.join(prefix)}: no positive capacitance for {pin}: {found.get(pin)}")
    return found


def leakages(results, prefix):
    """Largest static power of each input state, in nW."""
    states = {}
    for key, measured in results.items():
        if key[:3] != prefix + ("leakage",):
            continue
        when = " & ".join(name if level else f"!{name}" for name, level in measured["state"].items())
        states[when] = max(states.get(when, -math.inf), measured["power"] * 1e9)
    if not states:
        raise CharacterisationError(f"{'/'.join(prefix)}: no leakage state")
    for when, value in states.items():
        if value <= 0:
            raise CharacterisationError(f"{'/'.join(prefix)}: static power {value:g} nW when {when}")
    # sorted, so the Liberty lists the states the same way whatever order the runs came in
    return dict(sorted(states.items()))


def constraint_value(found, corner, cell, pin, kind, rising, data_ps, clock_ps):
    """The largest offset, in ps, that the searches of one constraint entry found over their side states."""
    prefix = (corner, cell, pin, kind, rising, data_ps, clock_ps)
    values = [offset * 1e12 for key, offset in found.items() if key[:len(prefix)] == prefix]
    direction = "rise" if rising else "fall"
    return worst(values, f"{corner}/{cell} {pin} {kind} {direction} at {data_ps:g} and {clock_ps:g} ps")


def constraint_tables(found, corner, cell, roles):
    """Setup and hold tables of every constrained pin, each searched entry the largest over its side states."""
    tables = []
    for constraint in constraint_plan(roles):
        pin, kind = constraint.pin, constraint.kind
        table = {"pin": pin, "type": f"{kind}_{constraint.edge}", "when": constraint.when,
                 "rise_constraint": {}, "fall_constraint": {}}
        for rising in (True, False):
            name = "rise_constraint" if rising else "fall_constraint"
            for data_ps in CONSTRAINT_SLEWS_PS:
                for clock_ps in CONSTRAINT_SLEWS_PS:
                    table[name][(data_ps, clock_ps)] = (
                        constraint_value(found, corner, cell, pin, kind, rising, data_ps, clock_ps)
                        if constraint.searched else select_hold(data_ps, clock_ps))
        tables.append(table)
    return tables


# Liberty text

def figure(value):
    if not math.isfinite(value):
        raise CharacterisationError(f"{value} cannot go into Liberty")
    text = f"{value:.5g}"
    if float(text) == 0:
        raise CharacterisationError(f"{value!r} would be written as zero")
    return text


def index(values):
    return '"' + ", ".join(f"{value:g}" for value in values) + '"'


def table_lines(name, template, table, rows, columns, indent):
    pad = " " * indent
    body = [", ".join(figure(table[(row, column)]) for column in columns) for row in rows]
    lines = [f"{pad}{name} ({template}) {{", f"{pad}  values ( \\"]
    lines += [f'{pad}    "{row}"' + (", \\" if position < len(body) - 1 else " \\")
              for position, row in enumerate(body)]
    return lines + [f"{pad}  );", f"{pad}}}"]


def library_header(corner, sources):
    name = f"{LIBRARY}_{corner.name}"
    share = f"{DELAY_SHARE * 100:g}"
    return [
        f"/* {name}: slipflop CML cells at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C",
        f"   Generated by {GENERATOR} from ngspice runs on {sources}; do not edit by hand.",
        "   Delay and slew thresholds are shares of each pin's own swing, not of VCC: an input's",
        "   from VCC - 0.30 V to VCC, an output's between its settled levels before and after the edge.",
        "   True and complement inputs switch together and cross at their 50 % point. Select pairs are",
        f"   CMOS-level gates driven between 0 and {CMOS_HIGH:g} V, and their thresholds are shares of that swing.",
        "   Internal energy is the supply energy beyond leakage, shared by the two outputs of a pair, less",
        "   C VCC^2 of the load on each rising output, which a timer adds back as switching energy. An",
        "   input pin's own energy is that of its edges that leave the outputs as they are. A select's",
        "   hold to the falling clock edge is a rule, not a simulated limit: the select's edge starts once",
        "   the clock's has ended, so the select is stable while the clock is high. */",
        "",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        f"  voltage_map (VCC, {corner.vdd:g});",
        "  voltage_map (VEE, 0);",
        '  time_unit : "1ps";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1nW";',
        "  capacitive_load_unit (1, ff);",
        "  nom_process : 1;",
        f"  nom_voltage : {corner.vdd:g};",
        f"  nom_temperature : {corner.temp:g};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    voltage : {corner.vdd:g};",
        f"    temperature : {corner.temp:g};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  input_threshold_pct_rise : {share};",
        f"  input_threshold_pct_fall : {share};",
        f"  output_threshold_pct_rise : {share};",
        f"  output_threshold_pct_fall : {share};",
        f"  slew_lower_threshold_pct_rise : {SLEW_LOW * 100:g};",
        f"  slew_lower_threshold_pct_fall : {SLEW_LOW * 100:g};",
        f"  slew_upper_threshold_pct_rise : {SLEW_HIGH * 100:g};",
        f"  slew_upper_threshold_pct_fall : {SLEW_HIGH * 100:g};",
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {max(SLEWS_PS):g};",
        "",
        "  lu_table_template (delay_template) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(SLEWS_PS)});",
        f"    index_2 ({index(LOADS_FF)});",
        "  }",
        "  power_lut_template (energy_template) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index(SLEWS_PS)});",
        f"    index_2 ({index(LOADS_FF)});",
        "  }",
        "  power_lut_template (edge_energy_template) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({index(PIN_ENERGY_SLEWS_PS)});",
        "  }",
        "  lu_table_template (constraint_template) {",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f"    index_1 ({index(CONSTRAINT_SLEWS_PS)});",
        f"    index_2 ({index(CONSTRAINT_SLEWS_PS)});",
        "  }",
    ]


def pin_lines(timing, pin, direction):
    lines = [f"    pin ({pin}) {{", f"      direction : {direction};"]
    if direction == "input":
        rise, fall = timing["capacitance"][pin]
        lines.append(f"      capacitance : {figure(max(rise, fall))};")
        if rise != fall:
            lines += [f"      rise_capacitance : {figure(rise)};", f"      fall_capacitance : {figure(fall)};"]
        if pin == timing.get("clock"):
            lines.append("      clock : true;")
        if pin in timing.get("hidden", {}):
            lines += ["      internal_power () {"]
            for name in POWERS:
                values = ", ".join(figure(timing["hidden"][pin][name][slew]) for slew in PIN_ENERGY_SLEWS_PS)
                lines += [f"        {name} (edge_energy_template) {{", f'          values ("{values}");',
                          "        }"]
            lines.append("      }")
        for constraint in timing.get("constraints", []):
            if constraint.get("pin", timing["data"]) != pin:
                continue
            lines += ["      timing () {", f'        related_pin : "{timing["clock"]}";',
                      f"        timing_type : {constraint['type']};"]
            if constraint.get("when"):
                lines.append(f'        when : "{constraint["when"]}";')
            for name in ("rise_constraint", "fall_constraint"):
                lines += table_lines(name, "constraint_template", constraint[name],
                                     CONSTRAINT_SLEWS_PS, CONSTRAINT_SLEWS_PS, 8)
            lines.append("      }")
    if pin in timing["functions"]:
        lines.append(f'      function : "{timing["functions"][pin]}";')
    arcs = [arc for arc in timing["arcs"] if arc["output"] == pin]
    for arc in arcs:
        lines += ["      timing () {", f'        related_pin : "{arc["related"]}";']
        if arc["sense"]:
            lines.append(f"        timing_sense : {arc['sense']};")
        lines.append(f"        timing_type : {arc['type']};")
        for name in TABLES:
            lines += table_lines(name, "delay_template", arc["tables"][name], SLEWS_PS, LOADS_FF, 8)
        lines.append("      }")
    for arc in arcs:
        lines += ["      internal_power () {", f'        related_pin : "{arc["related"]}";']
        for name in POWERS:
            lines += table_lines(name, "energy_template", arc["tables"][name], SLEWS_PS, LOADS_FF, 8)
        lines.append("      }")
    return lines + ["    }"]


def cell_lines(timing):
    leakage = timing["leakage"]
    lines = ["", f"  cell ({timing['cell']}) {{", f"    area : {figure(timing['area'])};"]

    # a fill or tap cell has no device on VCC, and no leakage to state
    lines.append(f"    cell_leakage_power : {figure(max(leakage.values())) if leakage else 0};")
    for when, value in leakage.items():
        lines += ["    leakage_power () {"] + ([f'      when : "{when}";'] if when else []) + \
                 [f"      value : {figure(value)};", "    }"]
    if timing.get("storage") == "latch":
        lines += ["    latch (IQ, IQN) {", f'      enable : "{timing["clock"]}";',
                  f'      data_in : "{timing["data"]}";', "    }"]
    elif timing.get("storage") == "flop":
        lines += ["    ff (IQ, IQN) {", f'      next_state : "{timing.get("next_state", timing["data"])}";',
                  f'      clocked_on : "{timing["clock"]}";', "    }"]
    for supply, kind in SUPPLIES.items():
        lines += [f"    pg_pin ({supply}) {{", f"      voltage_name : {supply};", f"      pg_type : {kind};", "    }"]
    for pin, direction in timing["pins"]:
        lines += pin_lines(timing, pin, direction)
    return lines + ["  }"]


def library_text(corner, timings, sources):
    lines = library_header(corner, sources)
    for timing in timings:
        lines += cell_lines(timing)
    return "\n".join(lines + ["}", ""])


# characterisation

def logic_pins(ports, roles):
    inputs = [pin for pair in roles["inputs"] + roles.get("selects", []) for pin in pair] + \
        list(roles["enable"]) + list(BIAS_PINS)
    outputs = [pin for pair in roles["outputs"] for pin in pair]
    missing = [pin for pin in inputs + outputs + list(SUPPLIES) if pin not in ports]
    if missing:
        raise CharacterisationError(f"the netlist has no port {', '.join(missing)}")
    return [(port, "input" if port in inputs else "output") for port in ports if port in inputs + outputs]


def functions(roles):
    if roles.get("storage"):
        (true, complement), = roles["outputs"]
        return {true: "IQ", complement: "IQN"}
    return {pin: liberty_function(roles, pin) for pair in roles["outputs"] for pin in pair}


def implicants(ones, width):
    """Prime implicants of the minterms ONES of WIDTH variables, as (value, mask) with mask bits free."""
    current = {(one, 0) for one in ones}
    primes = set()
    while current:
        merged, used = set(), set()
        for value, mask in current:
            for bit in range(width):
                other = (value ^ (1 << bit), mask)
                if not mask & (1 << bit) and other in current:
                    merged.add((value & ~(1 << bit), mask | (1 << bit)))
                    used |= {(value, mask), other}
        primes |= current - used
        current = merged
    return primes


def minimal_sum(names, function):
    """A least sum of products of FUNCTION over NAMES, in Liberty's notation, the same every run."""
    width = len(names)
    ones = [code for code in range(2 ** width)
            if function({name: (code >> bit) & 1 for bit, name in enumerate(names)})]
    if not ones:
        raise CharacterisationError(f"a function of {', '.join(names)} is always 0")
    if len(ones) == 2 ** width:
        raise CharacterisationError(f"a function of {', '.join(names)} is always 1")
    primes = sorted(implicants(ones, width))

    def covers(prime, one):
        value, mask = prime
        return (one & ~mask) == (value & ~mask)

    # the fewest primes that cover every minterm, then the fewest literals
    for count in range(1, len(primes) + 1):
        covers_all = [chosen for chosen in itertools.combinations(primes, count)
                      if all(any(covers(prime, one) for prime in chosen) for one in ones)]
        if covers_all:
            break
    chosen = min(covers_all, key=lambda chosen: sum(width - bin(mask).count("1") for _, mask in chosen))
    terms = sorted(" & ".join(name if (value >> bit) & 1 else f"!{name}"
                              for bit, name in enumerate(names) if not (mask >> bit) & 1)
                   for value, mask in chosen)
    return " | ".join(f"({term})" if len(terms) > 1 and "&" in term else term for term in terms)


def next_state(roles):
    """Liberty's next_state of a flip-flop: the bit a rising clock edge stores, on the true pins."""
    names = side_pins(roles, roles["clock"])
    return minimal_sum(names, lambda state: captured(roles, state))


def cell_timing(results, found, corner, cell, ports, area, between):
    roles = logic_roles(cell)
    prefix = (corner.name, cell)
    families, arcs = arc_plan(cell)
    for arc in arcs:
        arc["tables"] = arc_tables(results, prefix, arc, families[arc["family"]],
                                   grid_points(SLEWS_PS, LOADS_FF, between), corner.vdd)
        misses = between_misses(arc["tables"], SLEWS_PS, LOADS_FF) if between else []
        if misses:
            listed = "; ".join(f"{name} at {slew:g} ps, {load:g} fF reads {read:.2f} ps, ran {ran:.2f} ps"
                               for name, slew, load, read, ran in misses[:6])
            raise CharacterisationError(f"{corner.name}/{cell} {arc['related']} to {arc['output']}: "
                                        f"{len(misses)} points between the grid miss by more than "
                                        f"{BETWEEN_PCT:g} % and {BETWEEN_PS:g} ps: {listed}")
    capacitance = capacitances(results, prefix, roles)
    for pin in tuple(roles["enable"]) + BIAS_PINS:
        value = results[prefix + ("enable" if pin in roles["enable"] else "bias", pin)]["capacitance"] * 1e15
        if value <= 0:
            raise CharacterisationError(f"{corner.name}/{cell}: no positive capacitance for {pin}")
        capacitance[pin] = (value, value)
    timing = {"cell": cell, "area": area, "pins": logic_pins(ports, roles), "functions": functions(roles),
              "arcs": arcs, "capacitance": capacitance, "leakage": leakages(results, prefix)}
    if roles.get("storage"):
        timing.update(storage=roles["storage"], clock=roles["clock"], data=roles["data"],
                      constraints=constraint_tables(found, corner.name, cell, roles),
                      hidden={pin: hidden_energy(results, prefix, pin) for pin in hidden_pins(roles)})
        if roles["storage"] == "flop":
            timing["next_state"] = next_state(roles)
    return timing


def bias_deck(corner, fixture_netlist):
    lines = ngspice.model_lines(corner.process) + [
        f".include {Path(fixture_netlist).resolve()}",
        f".temp {corner.temp:g}",
        f"vvcc vcc 0 {corner.vdd:g}",
        f"x{BIAS_CELL} vbias vcas vcc 0 {BIAS_CELL}",
    ]
    control = "op\nlet power = -v(vcc) * i(vvcc)\nprint power"
    return ngspice.Deck(name=f"{corner.name}/{BIAS_CELL}/power", circuit="\n".join(lines), control=control,
                        figures=("power",), points=MAX_POINTS)


def rest_name(key, kind="rest"):
    corner, cell, levels, stored = key
    code = "".join(f"{pin}{int(level)}" for pin, level in levels) + "".join(f"_{bit}{level}" for bit, level in stored)
    return f"{corner}/{cell}/{kind}_{code}"


def held_stimulus(bench, stimulus):
    """The rest stimulus with every stored bit held, at the level the inputs settle it to."""
    roles = logic_roles(bench.cell)
    inputs = {pin: int(drive[0]) for pin, drive in stimulus.pairs.items()}
    bits = settled_bits(roles, inputs, {bit: stimulus.stored.get(bit, 0) for bit in roles.get("stored", {})})
    moved = [bit for bit, level in stimulus.stored.items() if bits[bit] != level]
    if moved:
        raise CharacterisationError(f"{bench.cell}: held bit(s) {', '.join(moved)} do not rest with inputs {inputs}")
    return Stimulus(dict(stimulus.pairs), end=REST_TIME, stored=bits)


def rest_states(starts, extra, work, workers, report):
    """Run each distinct start state once; return its node voltages, its static figures and EXTRA's figures."""
    unique = {}
    for bench, stimulus in starts:
        unique.setdefault(rest_key(bench, stimulus), (bench, rest_stimulus(stimulus)))
    rest_decks, rest_runs = list(extra), []

    # cells with selects start from the typical solution of the same inputs with every bit held
    starts, start_of = {}, {}
    for key, (bench, stimulus) in unique.items():
        if logic_roles(bench.cell).get("selects"):
            held = held_stimulus(bench, stimulus)
            start_of[key] = rest_key(bench, held)
            starts.setdefault(start_of[key], (bench, held))
    if starts:
        report(f"liberty: {len(starts)} typical rest runs to start cells with selects from")
        ngspice.run_many([select_start_deck(bench, rest_name(key, "start"), stimulus)
                          for key, (bench, stimulus) in starts.items()], work, workers=workers, report=report)
    for key, (bench, stimulus) in unique.items():
        start = read_rest(Path(work) / rest_name(start_of[key], "start") / "rest.ic") if key in start_of else ()
        rest_decks.append(rest_deck(bench, rest_name(key), stimulus, start))
        rest_runs.append((key, rest_name(key), rest_measure(logic_roles(bench.cell), stimulus, rest_name(key))))
    report(f"liberty: {len(rest_decks)} rest runs")
    figures = ngspice.run_many(rest_decks, work, workers=workers, report=report)
    rests, measured = {}, {}
    for key, name, measure in rest_runs:
        measured[key] = measure(read_wave(Path(work) / name / "wave0.txt"))
        rests[key] = read_rest(Path(work) / name / "rest.ic")
    return rests, measured, figures


def nominal_timing(cells, corners, netlists, fixture_netlist, fixture_of, work, workers, report, constraints=True):
    """Clock-to-Q, setup and hold of clocked cells at the nominal slew and load, in ps.

    Returns {(corner name, cell): {"clock_to_q": {"rise": ps, "fall": ps}, "setup": {...}, "hold": {...}}},
    each direction the worse of the output pair's two pins and of the side states; a direction is that
    of Q, or of the data pin for its setup and hold. Without CONSTRAINTS an entry holds clock-to-Q alone."""
    if not Path(fixture_netlist).is_file():
        raise CharacterisationError(f"{fixture_netlist}: no netlist for the fixture's {BIAS_CELL}; "
                                    f"run make extract first")
    benches, batches, runs = [], [], []
    for corner in corners:
        for cell in cells:
            roles = logic_roles(cell)
            if not roles.get("storage"):
                raise CharacterisationError(f"{cell} has no clock, so no clock-to-Q, setup or hold")
            netlist = Path(netlists[cell])
            bench = Bench(cell, corner, netlist, Path(fixture_netlist), fixture_of(cell), subckt_ports(netlist, cell))
            benches.append(bench)
            families, _ = arc_plan(cell)
            part_batches, part_runs = family_runs(bench, families[roles["clock"]], (NOMINAL_SLEW_PS,),
                                                  (NOMINAL_LOAD_FF,), False)
            batches += part_batches
            runs += part_runs
    kinds = ("setup", "hold") if constraints else ()
    searches = [search for bench in benches for kind in kinds
                for search in pin_searches(bench, logic_roles(bench.cell)["data"], kind, (NOMINAL_SLEW_PS,))]

    starts = [(batch.bench, batch.stimuli[0]) for batch in batches] + \
        [(search.bench, search.stimulus(search.high)) for search in searches]
    rests, _, _ = rest_states(starts, [], work, workers, report)
    report(f"liberty: {len(batches)} clock-to-Q decks")
    ngspice.run_many([batch_deck(batch, rests) for batch in batches], work, workers=workers, report=report)
    results = {run.key: run.measure(read_wave(Path(work) / run.deck / f"wave{run.index}.txt")) for run in runs}
    found = run_searches(searches, rests, work, workers, report)

    timing = {}
    for bench in benches:
        roles = logic_roles(bench.cell)
        name, clock = bench.corner.name, roles["clock"]
        delays = {"rise": [], "fall": []}
        families, _ = arc_plan(bench.cell)
        for side, new in families[clock]["runs"]:
            measured = results[(name, bench.cell, "arc", clock, side_code(side), new, NOMINAL_SLEW_PS,
                                NOMINAL_LOAD_FF)]
            for pin in roles["outputs"][0]:
                delay, _, rising = measured[pin]
                delays["rise" if rising else "fall"].append(delay * 1e12)
        entry = {"clock_to_q": {direction: worst(values, f"{name}/{bench.cell} clock-to-Q {direction}")
                                for direction, values in delays.items()}}
        for kind in kinds:
            entry[kind] = {}
            for rising in (True, False):
                entry[kind]["rise" if rising else "fall"] = constraint_value(
                    found, name, bench.cell, roles["data"], kind, rising, NOMINAL_SLEW_PS, NOMINAL_SLEW_PS)
        timing[(name, bench.cell)] = entry
    return timing


def characterise(cells, corners, netlists, fixture_netlist, fixture_of, lef, work, workers, report, between):
    """Liberty text of every corner, by corner name; BETWEEN names the corners checked between grid points."""
    if not Path(fixture_netlist).is_file():
        raise CharacterisationError(f"{fixture_netlist}: no netlist for the fixture's {BIAS_CELL}; "
                                    f"run make extract first")
    benches, batches, runs, leakage, bias = [], [], [], [], []
    for corner in corners:
        for cell in cells:
            if cell == BIAS_CELL:
                bias.append(bias_deck(corner, fixture_netlist))
                continue
            if cell in PHYSICAL_CELLS:
                bias += [physical.charge_deck(corner, cell, netlists[cell], pin) for pin in physical.PINS]
                continue
            netlist = Path(netlists[cell])
            bench = Bench(cell, corner, netlist, Path(fixture_netlist), fixture_of(cell), subckt_ports(netlist, cell))
            benches.append(bench)
            families, _ = arc_plan(cell)
            parts = [family_runs(bench, family, SLEWS_PS, LOADS_FF, corner.name in between)
                     for family in families.values()]
            parts += [hidden_runs(bench), capacitance_runs(bench), enable_runs(bench), bias_runs(bench)]
            for part_batches, part_runs in parts:
                batches += part_batches
                runs += part_runs
            leakage += [(bench, stimulus) for stimulus in leakage_states(bench)]
    searches = [search for bench in benches for search in constraint_searches(bench)]

    # rest states: the leakage states and every state a run starts from
    starts = leakage + [(batch.bench, batch.stimuli[0]) for batch in batches] + \
        [(search.bench, search.stimulus(search.high)) for search in searches]
    rests, measured, figures = rest_states(starts, bias, work, workers, report)
    results = {}
    # in the order of the states, so the Liberty lists them the same way every run
    for key in dict.fromkeys(rest_key(bench, stimulus) for bench, stimulus in leakage):
        results[key[:2] + ("leakage",) + key[2:]] = measured[key]

    # delays, slews, energy and capacitance
    report(f"liberty: {len(batches)} decks with {len(runs)} transients")
    ngspice.run_many([batch_deck(batch, rests) for batch in batches], work, workers=workers, report=report)
    for run in runs:
        results[run.key] = run.measure(read_wave(Path(work) / run.deck / f"wave{run.index}.txt"))

    # setup and hold
    found = run_searches(searches, rests, work, workers, report)

    # assemble each corner
    texts = {}
    for corner in corners:
        timings = []
        for cell in cells:
            area = lef_area(lef.format(cell=cell), cell)
            if cell == BIAS_CELL:
                power = figures[f"{corner.name}/{BIAS_CELL}/power"]["power"] * 1e9
                if power <= 0:
                    raise CharacterisationError(f"{corner.name}/{BIAS_CELL}: static power {power:g} nW")
                timings.append({"cell": cell, "area": area, "pins": [("VBIAS", "output"), ("VCAS", "output")],
                                "functions": {}, "arcs": [], "capacitance": {}, "leakage": {"": power}})
                continue
            if cell in PHYSICAL_CELLS:
                timings.append(physical.timing(corner, cell, area, figures))
                continue
            ports = subckt_ports(netlists[cell], cell)
            timings.append(cell_timing(results, found, corner, cell, ports, area, corner.name in between))
        named = ", ".join(str(netlists[cell]) for cell in cells if cell != BIAS_CELL)
        texts[corner.name] = library_text(corner, timings, f"{named}, with {fixture_netlist} in the fixture")
    return texts


def netlist_paths(cells, pattern, overrides):
    paths = {cell: pattern.format(cell=cell) for cell in cells if cell != BIAS_CELL}
    for item in overrides:
        cell, separator, path = item.partition("=")
        if not separator or cell not in paths:
            raise CharacterisationError(f"--netlist {item!r} is not CELL=PATH for a logic cell being characterised")
        paths[cell] = path
    for cell, path in paths.items():
        if not os.path.isfile(path):
            raise CharacterisationError(f"{path}: no netlist for {cell}; run make extract first")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty files of the CML cells from ngspice")
    parser.add_argument("--config", default="signoff/slipflop.toml")
    parser.add_argument("--cells", default=" ".join(CELL_ORDER))
    parser.add_argument("--corners", help="default: every [[corner]] of the configuration")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="another netlist for one cell, such as its schematic")
    parser.add_argument("--fixture-netlist", default=f"build/extracted/{BIAS_CELL}.spice")
    parser.add_argument("--lef", default="lef/{cell}.lef")
    parser.add_argument("--out", default="lib")
    parser.add_argument("--work", default="build/lib/runs")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    parser.add_argument("--between", help="corners whose tables are checked between grid points; default: all")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if not 1 <= args.workers <= MAX_WORKERS:
            raise CharacterisationError(f"--workers {args.workers}: from 1 to {MAX_WORKERS} ngspice runs at once")
        cells = args.cells.split()
        unknown = [cell for cell in cells if cell not in CELL_ORDER]
        if unknown or not cells:
            raise CharacterisationError(f"cells {unknown or cells} are not among {', '.join(CELL_ORDER)}")
        cells = [cell for cell in CELL_ORDER if cell in cells]
        corners, fixture_of = read_config(args.config)
        names = args.corners.split() if args.corners else list(corners)
        missing = [name for name in names if name not in corners]
        if missing:
            raise CharacterisationError(f"{args.config}: no corner {', '.join(missing)}")
        netlists = netlist_paths(cells, args.netlists, args.netlist)
        between = args.between.split() if args.between is not None else names
        if any(name not in names for name in between):
            raise CharacterisationError(f"--between {args.between!r} names a corner that is not characterised")
        print(f"liberty: tables checked between grid points at {', '.join(between) or 'no corner'}")
        texts = characterise(cells, [corners[name] for name in names], netlists, args.fixture_netlist,
                             fixture_of, args.lef, args.work, args.workers,
                             lambda message: print(f"{message} ({time.monotonic() - start:.0f} s)"), between)
        os.makedirs(args.out, exist_ok=True)
        for name, text in texts.items():
            path = Path(args.out) / f"{LIBRARY}_{name}.lib"
            path.write_text(text)
            print(f"liberty: wrote {path}")
    except (CharacterisationError, physical.PhysicalError, ngspice.NgspiceError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    print(f"liberty: done in {time.monotonic() - start:.0f} s on {args.workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
