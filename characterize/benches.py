# Benches run by signoff, copies of a cell side by side

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

from slipflop import cdl

from . import ngspice
from .cells import CELLS, CMOS_HIGH, REFERENCE, SWING, states

SUPPLY_PORTS = {"VCC": "vcc", "VEE": "0", "VBIAS": "vbias", "VCAS": "vcas"}

# held only while the transient starts, so one pair of values serves every supply
HELD_HIGH = 2.5
HELD_LOW = 2.2

# A deck with a stored bit in any copy runs a short transient from the held bits (.ic),
# because a DC operating point of a latch in hold can land on its unstable balance point.
SETTLE = ["tran 2p 300p", "let last = length(time) - 1"]

# A split tree's disabled copies float nodes between two off devices, and at 27 C and below
# their operating point was seen to fail outright or to take minutes. They are solved at
# HOT_START first, where leakage holds those nodes, and carried down a DC sweep of the
# temperature to the header's; the nodes under off select switches start near VEE, and VBIAS
# and VCAS near the values sf_bias makes (guesses for the first step, not holds).
HOT_START = 125
BIAS_GUESS = 0.8
CASCODE_GUESS = 1.2
TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

BIAS_NETLIST = f"build/extracted/{REFERENCE}.spice"

# A disabled tree leaves its emitter and tail nodes on leakage alone, and the default 100
# operating-point iterations were seen to run out on one such copy at ff; allow more.
CONVERGENCE = ".option itl1=1000"

# Skip the direct Newton attempt of each operating point: with itl1 raised above, that
# attempt was seen to spend about half of a copy's run before gmin stepping took over.
DIRECT_SKIPPED = ".option noopiter"

# The block allows 10 mV of VEE drop, so every swing copy runs with its VEE this far below,
# at and above sf_bias's ground. A header that sets vee_offset itself (the temperature study,
# the toggle bench and the cross-check do) runs that one offset instead.
VEE_OFFSETS = (-0.01, 0.0, 0.01)
VEE_PARAMETER = re.compile(r"^\s*\.param\s+vee_offset\s*=", re.IGNORECASE | re.MULTILINE)

# figure names of each kind, and how copies combine
FIGURES = {
    "limits": {"hbt_vce_max": max, "hbt_vbc_max": max, "hbt_ic_max": max,
               "nmos_vgs_max": max, "nmos_vgd_max": max, "nmos_vds_max": max},
    "swing": {"swing_min": min, "swing_max": max, "tail_min": min, "tail_max": max, "power": max},
    "disabled": {"disabled_current": max},
}

# A split tree leaves one half without current in every state, so its nodes float. The voltage
# limits of that idle half are figures of their own, judged and reported apart; its collector
# currents are leakage and stay in hbt_ic_max with every other HBT.
IDLE = "idle_"
IDLE_FIGURES = ("hbt_vce_max", "hbt_vbc_max", "nmos_vgs_max", "nmos_vgd_max", "nmos_vds_max")
GROUND = "VEE"

# Both ways solve the same circuits to ngspice's tolerances, far inside these.
TOLERANCES = {
    "hbt_vce_max": (0.001, "V"), "hbt_vbc_max": (0.001, "V"), "hbt_ic_max": (0.0001, "mA"),
    "nmos_vgs_max": (0.001, "V"), "nmos_vgd_max": (0.001, "V"), "nmos_vds_max": (0.001, "V"),
    "swing_min": (0.1, "mV"), "swing_max": (0.1, "mV"), "tail_min": (0.1, "uA"),
    "tail_max": (0.1, "uA"), "power": (0.00025, "mW"), "disabled_current": (0.1, "uA"),
}

EXTREMES = {max: "vecmax", min: "vecmin"}


class BenchError(ValueError):
    pass


def split_trees(cell):
    """Trees of CELL with two halves, each as its two clock pairs."""
    return [(tree[:2], tree[2:]) for tree in CELLS[cell].get("trees", []) if len(tree) == 4]


def figures(kind, cell=None):
    """Figure names of a bench of KIND and how its copies combine, with CELL's idle-half figures."""
    if kind not in FIGURES:
        raise BenchError(f"no bench kind {kind!r}; the kinds are {', '.join(FIGURES)}")
    result = dict(FIGURES[kind])
    if kind == "limits" and cell is not None and split_trees(cell):
        result.update({IDLE + name: FIGURES[kind][name] for name in IDLE_FIGURES})
    return result


def tolerance(name):
    """Tolerance of a figure when two ways of running a bench are compared."""
    return TOLERANCES[name.removeprefix(IDLE)]


@dataclass(frozen=True)
class Half:
    """One half of a split tree: the true select, the level of it that turns the half on, its devices
    and the node between its select switch and the mirror below."""
    select: str
    on: int
    devices: frozenset
    below: str


def halves(cell, schematic):
    """The halves of every split tree of CELL, traced in its schematic from the clock pairs.

    A half holds its clock pair, the pair standing on the clock pair's own collector, and the
    NMOS stack below its tail node; the one gate in that stack on a select pin says when it is on.
    """
    by_name = {device.name.upper(): device for device in schematic.devices}
    hbts = schematic.of_model("npn13G2")
    nmos = schematic.of_model("sg13_lv_nmos")
    pins = {}
    for true, complement in CELLS[cell].get("selects", []):
        pins[true], pins[complement] = (true, 1), (true, 0)
    result = []
    for pairs in split_trees(cell):
        # find each half's clock pair and tail node
        clocks = []
        for pair in pairs:
            devices = [by_name.get(name.upper()) for name in pair]
            if any(device is None or device.model.lower() != "npn13g2" for device in devices):
                raise BenchError(f"{cell}: clock pair {', '.join(pair)} is not two npn13G2 of the schematic")
            tails = {device.nets[2] for device in devices}
            if len(tails) != 1:
                raise BenchError(f"{cell}: clock pair {', '.join(pair)} has emitters on {sorted(tails)}")
            clocks.append((devices, tails.pop()))

        traced = []
        for position, (devices, tail) in enumerate(clocks):
            other = {device.nets[0] for device in clocks[1 - position][0]}
            own = {device.nets[0] for device in devices} - other
            members = {device.name for device in devices}
            members |= {device.name for device in hbts if device.nets[2] in own}

            # walk down the stack from the tail node through NMOS channels
            switches, seen, frontier = [], {tail}, [tail]
            while frontier:
                node = frontier.pop()
                for device in nmos:
                    drain, gate, source = device.nets[:3]
                    if node not in (drain, source) or device.name in members:
                        continue
                    members.add(device.name)
                    if gate in pins:
                        switches.append(pins[gate] + (source if node == drain else drain,))
                    for next_node in (drain, source):
                        if next_node not in seen and next_node != GROUND:
                            seen.add(next_node)
                            frontier.append(next_node)
            if len(switches) != 1:
                raise BenchError(f"{cell}: the half of {', '.join(pairs[position])} has "
                                 f"{len(switches)} select switches, not one")
            traced.append(Half(*switches[0][:2], frozenset(members), switches[0][2]))
        first, second = traced
        if first.select != second.select or first.on == second.on:
            raise BenchError(f"{cell}: the halves of {', '.join(pairs[0] + pairs[1])} are not "
                             f"turned on by opposite levels of one select")
        result += traced
    return result


def idle_devices(cell, schematic, state):
    """Names of the devices in the halves that STATE's selects leave off."""
    idle = set()
    for half in halves(cell, schematic):
        if state[half.select] != half.on:
            idle |= half.devices
    return idle


@dataclass(frozen=True)
class Copy:
    """One copy of the cell in a bench deck; no state means sf_bias alone."""
    index: int
    state: dict = None
    enabled: bool = True
    vee: str = None

    def label(self):
        if self.state is None:
            return "the reference"
        # keep "=" out, so that no printed copy line can read as a figure
        words = [", ".join(f"{name} {value}" for name, value in self.state.items()),
                 "enabled" if self.enabled else "disabled"]
        if self.vee is not None:
            words.append(f"VEE {self.vee} V")
        return ", ".join(words)


def offsets(header):
    """VEE offsets of a swing bench: the header's own vee_offset, or the block's budget."""
    if VEE_PARAMETER.search(header):
        return ["{vee_offset}"]
    return [f"{offset:g}" for offset in VEE_OFFSETS]


def copies(kind, cell, header=""):
    """Every copy that a bench of KIND runs for CELL, numbered from 1."""
    roles = CELLS[cell]
    if roles.get("bias"):
        if kind != "limits":
            raise BenchError(f"{cell} has no {kind} bench")
        return [Copy(1)]
    if kind == "limits":
        chosen = [(state, True, None) for state in states(cell)]
        chosen += [(state, False, None) for state in states(cell, stored=False)]
    elif kind == "swing":
        chosen = [(state, True, vee) for vee in offsets(header) for state in states(cell)]
    elif kind == "disabled":
        chosen = [(state, False, None) for state in states(cell, stored=False)]
    else:
        raise BenchError(f"no bench kind {kind!r}; the kinds are {', '.join(FIGURES)}")
    return [Copy(index, *choice) for index, choice in enumerate(chosen, 1)]


def _copy(cell, schematic, copy, vee="0"):
    """Lines for one copy of the cell; return lines, its port map and whether it holds bits."""
    roles = CELLS[cell]
    index = copy.index
    nodes = {}
    lines = [f"* copy {index}: {copy.label()}"]
    for true, complement in roles["inputs"]:
        high = f"{true.lower()}_{index}"
        low = f"{complement.lower()}_{index}"
        nodes[true], nodes[complement] = high, low
        level = "{vdd}" if copy.state[true] else f"{{vdd-{SWING}}}"
        other = f"{{vdd-{SWING}}}" if copy.state[true] else "{vdd}"
        lines.append(f"v{high} {high} 0 {level}")
        lines.append(f"v{low} {low} 0 {other}")
    for true, complement in roles.get("selects", []):
        high = f"{true.lower()}_{index}"
        low = f"{complement.lower()}_{index}"
        nodes[true], nodes[complement] = high, low
        level, other = (CMOS_HIGH, 0) if copy.state[true] else (0, CMOS_HIGH)
        lines.append(f"v{high} {high} 0 {level}")
        lines.append(f"v{low} {low} 0 {other}")
    for true, complement in roles["outputs"]:
        nodes[true] = f"{true.lower()}_{index}"
        nodes[complement] = f"{complement.lower()}_{index}"
    on, off = roles["enable"]
    nodes[on] = "en_on" if copy.enabled else "en_off"
    nodes[off] = "en_n_on" if copy.enabled else "en_n_off"
    nodes["VCC"] = f"vcc_{index}"
    nodes["VEE"] = vee
    nodes["VBIAS"] = "vbias"
    nodes["VCAS"] = "vcas"
    lines.append(f"vcc_{index} vcc_{index} 0 {{vdd}}")
    missing = [port for port in schematic.ports if port not in nodes]
    if missing:
        raise BenchError(f"{cell}: no role for ports {', '.join(missing)}")
    lines.append(f"xdut{index} " + " ".join(nodes[port] for port in schematic.ports) + f" {cell}")

    # a stored bit becomes an initial condition on the pair that holds it
    settings = []
    for bit, ((true, complement), _) in roles.get("stored", {}).items():
        if bit not in copy.state:
            continue
        high, low = (true, complement) if copy.state[bit] else (complement, true)
        for node, value in ((high, HELD_HIGH), (low, HELD_LOW)):
            target = nodes[node] if node in nodes else f"xdut{index}.{node.lower()}"
            settings.append(f"v({target})={value}")
    if settings:
        lines.append(".ic " + " ".join(settings))

    # start the node under an off select switch at VEE
    starts = [f"v(xdut{index}.{half.below.lower()})=0" for half in halves(cell, schematic)
              if copy.state[half.select] != half.on]
    if starts:
        lines.append(".nodeset " + " ".join(starts))
    return lines, nodes, bool(settings)


def _net(nodes, prefix, net):
    if net in nodes:
        return "0" if nodes[net] == "0" else f"v({nodes[net]})"
    return f"v({prefix}.{net.lower()})"


def _sources():
    return [f"ven_on en_on 0 {CMOS_HIGH}", "ven_n_on en_n_on 0 0",
            "ven_off en_off 0 0", f"ven_n_off en_n_off 0 {CMOS_HIGH}",
            "vcc vcc 0 {vdd}", f"xbias vbias vcas vcc 0 {REFERENCE}"]


def _pick(name, expressions, pick, transient=True):
    """Control lines that gather each expression's final value into a vector and pick its extreme.

    Device currents (@...) and operating-point values are single numbers already; node
    expressions of a transient or a sweep are vectors and give their last element.
    """
    vector = f"{name}_all"
    lines = [f"let {vector} = vector({len(expressions)})"]
    for position, expression in enumerate(expressions):
        if not transient or expression.lstrip("(").startswith("@"):
            lines.append(f"let {vector}[{position}] = {expression}")
        else:
            lines.append(f"let trace = {expression}")
            lines.append(f"let {vector}[{position}] = trace[last]")
    lines.append(f"let {name} = {pick}({vector})")
    return lines


def _terms(kind, cell, schematic, copy, nodes, prefix):
    """Expressions of every figure of one copy, by figure name."""
    if kind == "limits":
        terms = {name: [] for name in figures("limits", cell)}
        idle = idle_devices(cell, schematic, copy.state) if copy.state is not None else set()

        def group(device):
            return IDLE if device.name in idle else ""

        for device in schematic.of_model("npn13G2"):
            c, b, e = (_net(nodes, prefix, net) for net in device.nets[:3])
            terms[group(device) + "hbt_vce_max"].append(f"{c}-{e}")
            terms[group(device) + "hbt_vbc_max"].append(f"{b}-{c}")
            terms["hbt_ic_max"].append(f"@q.{prefix}.{device.name.lower()}.qnpn13g2[ic]*1e3")
        for device in schematic.of_model("sg13_lv_nmos"):
            d, g, s = (_net(nodes, prefix, net) for net in device.nets[:3])
            terms[group(device) + "nmos_vgs_max"].append(f"abs({g}-{s})")
            terms[group(device) + "nmos_vgd_max"].append(f"abs({g}-{d})")
            terms[group(device) + "nmos_vds_max"].append(f"abs({d}-{s})")
        if not terms["hbt_vce_max"] or not terms["nmos_vgs_max"]:
            raise BenchError(f"{cell}: the schematic has no npn13G2 or no sg13_lv_nmos")
        empty = [name for name, expressions in terms.items() if not expressions]
        if empty:
            raise BenchError(f"{cell}: copy {copy.index} has no device for {', '.join(empty)}")
        return terms
    supply = nodes["VCC"]
    if kind == "disabled":
        return {"disabled_current": [f"-i({supply})*1e6"]}
    swings, currents = [], []
    for true, complement in CELLS[cell]["outputs"]:
        low = nodes[complement] if CELLS[cell]["function"][true](copy.state) else nodes[true]
        swings.append(f"(v(vcc)-v({low}))*1e3")
    for tree in CELLS[cell]["trees"]:
        currents.append("(" + "+".join(f"@q.{prefix}.{name.lower()}.qnpn13g2[ic]" for name in tree)
                        + ")*1e6")
    return {"swing_min": swings, "swing_max": swings, "tail_min": currents,
            "tail_max": currents, "power": [f"-v({supply})*i({supply})*1e3"]}


def copy_name(name, copy):
    return f"{name}_{copy.index}"


def cooling(temperature):
    """Control lines of a DC sweep of the temperature from the hot start down to TEMPERATURE,
    or none at or above the hot start."""
    if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) \
            or not math.isfinite(temperature):
        raise BenchError(f"a split tree's disabled copies need the run's temperature, not {temperature!r}")
    if temperature >= HOT_START:
        return []
    return [f"dc temp {HOT_START:g} {temperature:g} {temperature - HOT_START:g}",
            "let last = length(v(vcc)) - 1"]


def header_temperature(header):
    """The temperature that a header's .temp line sets, or None."""
    found = TEMPERATURE.findall(header)
    if len(found) != 1:
        return None
    try:
        return float(found[0])
    except ValueError:
        return None


def bench_deck(kind, cell, schematic, chosen, direct=False, temperature=None):
    """Circuit and control text for the chosen copies side by side; the circuit lacks models and netlists."""
    if not chosen:
        raise BenchError(f"{kind} bench of {cell} has no copies")
    body, sets, measured, held = [], [], [], False
    for vee in dict.fromkeys(copy.vee for copy in chosen if copy.vee is not None):
        sets.append(vee)
        body.append(f"vvee_{len(sets)} vee_{len(sets)} 0 {vee}")
    for copy in chosen:
        if copy.state is None:
            measured.append((copy, dict(SUPPLY_PORTS), "xbias"))
            continue
        vee = "0" if copy.vee is None else f"vee_{sets.index(copy.vee) + 1}"
        lines, nodes, holds = _copy(cell, schematic, copy, vee=vee)
        body += lines
        measured.append((copy, nodes, f"xdut{copy.index}"))
        held = held or holds

    # carry a split tree's disabled copies down from a hot start
    swept = []
    if not held and split_trees(cell) and any(copy.state is not None and not copy.enabled
                                              for copy in chosen):
        swept = cooling(temperature)
    if split_trees(cell):
        body.insert(0, f".nodeset v(vbias)={BIAS_GUESS} v(vcas)={CASCODE_GUESS}")

    # each copy's figures, then the worst of every figure over the copies
    named = figures(kind, cell)
    if held:
        control = list(SETTLE)
    elif swept:
        control = list(swept)
    else:
        control = ["op"]
    for copy, nodes, prefix in measured:
        for name, expressions in _terms(kind, cell, schematic, copy, nodes, prefix).items():
            extreme = EXTREMES[named[name]]
            control += _pick(copy_name(name, copy), expressions, extreme,
                             transient=held or bool(swept))
    for name, worst in named.items():
        control += _pick(name, [copy_name(name, copy) for copy in chosen], EXTREMES[worst], transient=False)
    control.append("print " + " ".join(named))
    for copy in chosen:
        control.append("print " + " ".join(copy_name(name, copy) for name in named))
    options = [CONVERGENCE] if direct else [CONVERGENCE, DIRECT_SKIPPED]
    return "\n".join(options + _sources() + body), "\n".join(control)


def holds(cell, copy):
    """Whether a copy starts from a stored bit."""
    return copy.state is not None and any(bit in copy.state for bit in CELLS[cell].get("stored", {}))


def decks(kind, cell, schematic, header, netlists, apart=False):
    """Runner decks of one bench: the copies without a stored bit together, each other copy alone.

    APART gives the older decks, one a copy with the direct Newton attempt, to compare with.
    """
    includes = [f".include {os.path.abspath(path)}" for path in netlists]
    chosen = copies(kind, cell, header)
    free = [copy for copy in chosen if not holds(cell, copy)]
    if apart or len(free) < 2:
        groups = [[copy] for copy in chosen]
    else:
        groups = [free] + [[copy] for copy in chosen if holds(cell, copy)]
    result = []
    for group in groups:
        circuit, control = bench_deck(kind, cell, schematic, group, direct=apart,
                                      temperature=header_temperature(header))
        name = f"{kind}_{cell}/copy{group[0].index}" if len(group) == 1 else f"{kind}_{cell}/copies"
        named = figures(kind, cell)
        printed = tuple(named) + tuple(copy_name(figure, copy) for copy in group for figure in named)
        result.append(ngspice.Deck(name=name,
                                   circuit="\n".join([header.rstrip()] + includes) + "\n" + circuit,
                                   control=control, figures=printed))
    return result


def copy_figures(kind, copy, printed, cell=None):
    """One copy's own figures out of a deck's, or None when the deck did not hold it."""
    names = {name: copy_name(name, copy) for name in figures(kind, cell)}
    if not all(name in printed for name in names.values()):
        return None
    return {name: printed[name_of_copy] for name, name_of_copy in names.items()}


def combine(kind, results, cell=None):
    """Combine the decks' figures into the bench's: the worst of each."""
    if not results:
        raise BenchError(f"{kind}: no copy gave figures")
    return {name: pick(found[name] for found in results) for name, pick in figures(kind, cell).items()}


def disagreements(kind, together, apart, cell=None):
    """Figures of the shared deck that differ from the separate decks' by more than the tolerance."""
    found = []
    for name in figures(kind, cell):
        allowed, unit = tolerance(name)
        values = []
        for way, printed in (("shared deck", together), ("separate decks", apart)):
            value = printed.get(name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise BenchError(f"{kind}: the {way} gave {name} = {value!r}")
            values.append(value)
        difference = abs(values[0] - values[1])
        if difference > allowed:
            found.append(f"{name}: shared deck {values[0]:.6g} {unit}, separate decks "
                         f"{values[1]:.6g} {unit}, difference {difference:.3g} {unit} "
                         f"beyond {allowed:g} {unit}")
    return found


# one point of each kind for the compared cells
COMPARED_CELLS = ("sf_buf_1", "sf_lat_1")
COMPARED_POINTS = {"swing": ("ss", 2.375, 125), "limits": ("tt", 2.625, 27),
                   "disabled": ("ff", 2.625, 125)}


def compare(kind, cell, point, work, netlists, schematic, workers=2):
    """Run one point of a bench both ways; return both figure sets and their disagreements."""
    corner, vdd, temperature = point
    header = "\n".join([f"* {corner} temp={temperature} vdd={vdd}"] + ngspice.model_lines(corner)
                       + [f".temp {temperature}", f".param vdd={vdd}"])
    runs = {}
    for apart in (False, True):
        batch = decks(kind, cell, schematic, header, netlists, apart=apart)
        way = "apart" if apart else "together"
        batch = [ngspice.Deck(name=f"{way}/{deck.name}", circuit=deck.circuit,
                              control=deck.control, figures=deck.figures) for deck in batch]
        runs[apart] = combine(kind, list(ngspice.run_many(batch, work, workers=workers).values()), cell)
    return runs[False], runs[True], disagreements(kind, runs[False], runs[True], cell)


def compare_main(argv):
    parser = argparse.ArgumentParser(prog="python -m characterize.benches compare",
                                     description="run one point of every bench both ways and compare")
    parser.add_argument("--work", default="build/benches/compare")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--schematics", default="cells/{cell}.cdl")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    args = parser.parse_args(argv)

    found = []
    try:
        for cell in COMPARED_CELLS:
            netlists = [args.netlists.format(cell=cell), args.netlists.format(cell=REFERENCE)]
            for path in netlists:
                if not os.path.isfile(path):
                    raise BenchError(f"{path} is missing; run make extract first")
            schematic = cdl.read(args.schematics.format(cell=cell), cell)
            for kind, point in COMPARED_POINTS.items():
                print(f"benches: {kind} of {cell} at {point[0]}, {point[1]} V, {point[2]} C, both ways",
                      flush=True)
                work = os.path.join(args.work, f"{kind}_{cell}")
                together, apart, differing = compare(kind, cell, point, work, netlists, schematic,
                                                     workers=args.workers)
                for name in figures(kind, cell):
                    allowed, unit = tolerance(name)
                    print(f"  {name}: shared deck {together[name]:.6g} {unit}, separate decks "
                          f"{apart[name]:.6g} {unit}, tolerance {allowed:g} {unit}")
                found += [f"{kind} of {cell}: {line}" for line in differing]
    except (BenchError, cdl.CdlError, ngspice.NgspiceError, OSError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    for line in found:
        print(f"benches: DISAGREE {line}", file=sys.stderr)
    print("benches: " + (f"{len(found)} figures disagree" if found else "every figure agrees"))
    return 1 if found else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["compare"]:
        return compare_main(argv[1:])
    parser = argparse.ArgumentParser(description="run one bench of one cell, as a signoff command")
    parser.add_argument("kind", choices=sorted(FIGURES))
    parser.add_argument("cell")
    parser.add_argument("--schematics", default="cells/{cell}.cdl")
    parser.add_argument("--bias", default=BIAS_NETLIST)
    parser.add_argument("--apart", action="store_true",
                        help="one deck a copy, the slower way, to compare with")
    args = parser.parse_args(argv)

    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
        if args.cell not in CELLS:
            raise BenchError(f"{args.cell}: no such cell in the catalogue")
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlists = [os.environ["SIGNOFF_NETLIST"]]
        if args.cell != REFERENCE:
            if not os.path.isfile(args.bias):
                raise BenchError(f"{args.bias} is missing; run make extract first")
            netlists.append(args.bias)
        schematic = cdl.read(args.schematics.format(cell=args.cell), args.cell)

        # decks one after another: signoff already runs its corners and points side by side
        chosen = copies(args.kind, args.cell, header)
        results = []
        for deck in decks(args.kind, args.cell, schematic, header, netlists, apart=args.apart):
            printed = ngspice.run(deck, os.environ["SIGNOFF_DIR"])
            for copy in chosen:
                own = copy_figures(args.kind, copy, printed, args.cell)
                if own is not None:
                    print(f"# {deck.name}, copy {copy.index} ({copy.label()}): "
                          + ", ".join(f"{name} {value:.6g}" for name, value in own.items()))
            results.append(printed)
        for name, value in combine(args.kind, results, args.cell).items():
            print(f"{name} = {value:.9g}")
    except (BenchError, cdl.CdlError, ngspice.NgspiceError, OSError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
