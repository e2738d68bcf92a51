# Second methods for bench and Liberty figures

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from slipflop import cdl

from . import benches, ngspice
from .benches import CONVERGENCE, IDLE, IDLE_FIGURES
from .cells import CELLS, CMOS_HIGH, SWING, states
from .headroom import StudyError, parse_subckt

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL_LIBERTY = ROOT / "lib" / "slipflop_tt.lib"

# one point of each comparison: corner, VCC and temperature
LIMITS_POINT = ("tt", 2.625, 27)
DISABLED_POINT = ("tt", 2.625, 125)

# The characteriser states EN's capacitance as the charge of a 0.1 V step down from 1.2 V, and
# the gate capacitance of the EN switch changes by half over that step, because its VGS is near
# threshold. The AC runs therefore average the small-signal figure over the same step, by
# Simpson's rule on five points, at one frequency where it is flat (within 2 % from 10 MHz to
# 100 GHz at 1.2 V).
EN_FREQUENCY = 100e6
EN_STEP = 0.1
EN_POINTS = 5

VOLTAGE_FIGURES = ("hbt_vce_max", "hbt_vbc_max", "nmos_vgs_max", "nmos_vgd_max", "nmos_vds_max")


class CrosscheckError(ValueError):
    pass


@dataclass(frozen=True)
class Result:
    name: str
    first: float
    second: float
    agree: bool
    text: str


# comparison

def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CrosscheckError(f"{what} is {value!r}, not a number")
    if not math.isfinite(value):
        raise CrosscheckError(f"{what} is {value}, not finite")
    return float(value)


def compare(name, first, second, unit, relative=None, absolute=None):
    """Whether FIRST (the figure) and SECOND (the second method) agree within the tolerance.

    A relative tolerance is taken of the larger magnitude, so the order does not matter, and
    figures of opposite sign never agree.
    """
    if (relative is None) == (absolute is None):
        raise CrosscheckError(f"{name}: give one tolerance, relative or absolute")
    first = finite(first, f"{name}: the figure")
    second = finite(second, f"{name}: the second method")
    difference = abs(first - second)
    if relative is not None:
        allowed = relative * max(abs(first), abs(second))
        tolerance = f"{relative * 100:g} %"
    else:
        allowed = absolute
        tolerance = f"{absolute:g} {unit}"
    agree = difference <= allowed and (first > 0) == (second > 0)
    text = (f"{name}: figure {first:.6g} {unit}, second method {second:.6g} {unit}, "
            f"difference {difference:.3g} {unit}, tolerance {tolerance}: "
            + ("agree" if agree else "DISAGREE"))
    return Result(name, first, second, agree, text)


# bench output

FIGURE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def bench_figures(text, names):
    """Final figures that a bench printed, each once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name in found:
            raise CrosscheckError(f"the bench printed {name} twice")
        try:
            found[name] = finite(float(value), f"bench figure {name}")
        except ValueError:
            raise CrosscheckError(f"bench figure {name} = {value!r} is not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise CrosscheckError(f"the bench printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


RUNS = {}


def run_bench(kind, cell, point, work, parameters=None):
    """Run a bench command as signoff does and return its final figures, once a point."""
    key = (kind, cell, point, tuple(sorted((parameters or {}).items())))
    if key not in RUNS:
        RUNS[key] = bench_run(kind, cell, point, work, parameters)
    return RUNS[key]


def bench_run(kind, cell, point, work, parameters):
    corner, vdd, temperature = point
    folder = Path(work) / f"{kind}_{cell}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    lines = [f"* {corner} temp={temperature} vdd={vdd}"] + ngspice.model_lines(corner)
    lines += [f".temp {temperature}", f".param vdd={vdd}"]
    lines += [f".param {key}={value}" for key, value in (parameters or {}).items()]
    header.write_text("\n".join(lines) + "\n")
    netlist = EXTRACTED / f"{cell}.spice"
    if not netlist.is_file():
        raise CrosscheckError(f"{netlist} is missing; run make extract first")
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner,
                       SIGNOFF_VDD=str(vdd), SIGNOFF_TEMP=str(temperature))
    command = [sys.executable, "-m", "characterize.benches", kind, cell]
    print(f"crosscheck: {kind} bench of {cell} at {corner}, {vdd} V, {temperature} C", flush=True)
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    (folder / "bench.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CrosscheckError(f"{kind} bench of {cell} exited with {result.returncode}: "
                              f"{result.stderr.strip()}")
    return bench_figures(result.stdout, list(benches.figures(kind, cell)))


# Liberty

def liberty_cell(text, cell):
    """Text of one cell group, braces balanced."""
    match = re.search(rf"\bcell\s*\(\s*{re.escape(cell)}\s*\)\s*{{", text)
    if not match:
        raise CrosscheckError(f"the Liberty has no cell {cell}")
    depth, start = 1, match.end()
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start:position]
    raise CrosscheckError(f"cell {cell} of the Liberty is not closed")


def liberty_value(text, attribute, what):
    values = re.findall(rf"^\s*{re.escape(attribute)}\s*:\s*([^;]+);", text, re.MULTILINE)
    if not values:
        raise CrosscheckError(f"the Liberty gives no {attribute} for {what}")
    if len(values) > 1:
        raise CrosscheckError(f"the Liberty gives {attribute} {len(values)} times for {what}")
    try:
        return finite(float(values[0].strip().strip('"')), f"{attribute} of {what}")
    except ValueError:
        raise CrosscheckError(f"{attribute} of {what} is {values[0]!r}") from None


def liberty_unit(text, attribute, units):
    match = re.search(rf"^\s*{re.escape(attribute)}\s*:\s*\"1([a-zA-Z]+)\"\s*;", text, re.MULTILINE)
    if not match or match.group(1) not in units:
        raise CrosscheckError(f"the Liberty's {attribute} is not one of {sorted(units)}")
    return units[match.group(1)]


def liberty_leakage_mw(text, cell):
    scale = liberty_unit(text, "leakage_power_unit", {"nW": 1e-6, "uW": 1e-3, "mW": 1.0})
    return liberty_value(liberty_cell(text, cell), "cell_leakage_power", cell) * scale


def liberty_pin_capacitance_ff(text, cell, pin):
    match = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(ff|pf)\s*\)", text)
    if not match:
        raise CrosscheckError("the Liberty's capacitive_load_unit is not 1 ff or 1 pf")
    scale = 1.0 if match.group(1) == "ff" else 1e3
    body = liberty_cell(text, cell)
    group = re.search(rf"\bpin\s*\(\s*{re.escape(pin)}\s*\)\s*{{([^{{}}]*)}}", body)
    if not group:
        raise CrosscheckError(f"cell {cell} of the Liberty has no pin {pin}")
    return liberty_value(group.group(1), "capacitance", f"{cell}/{pin}") * scale


def liberty_point(text):
    voltage = liberty_value(text, "nom_voltage", "the library")
    temperature = liberty_value(text, "nom_temperature", "the library")
    return voltage, temperature


# own operating points

@dataclass(frozen=True)
class Copy:
    index: int
    state: dict
    enabled: bool


def extracted_cell(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        raise CrosscheckError(f"{path} is missing; run make extract first")
    try:
        ports, devices = parse_subckt(path.read_text(), cell)
    except StudyError as error:
        raise CrosscheckError(f"{path}: {error}") from None
    return path, ports, devices


def copy_nodes(copy, ports):
    """Node of every port of one copy, so that each pin has a source of its own to read."""
    nodes = {}
    for port in ports:
        if port in ("vcc", "vee"):
            nodes[port] = f"{port}{copy.index}"
        else:
            nodes[port] = f"c{copy.index}_{port}"
    return nodes


def copy_sources(cell, copy):
    """Sources that drive the copy's inputs and enable pins."""
    roles = CELLS[cell]
    names = [f"vin{copy.index}_{pin.lower()}" for pair in roles["inputs"] for pin in pair]
    return names + [f"ven{copy.index}", f"ven{copy.index}_n"]


def copy_lines(cell, copy, ports):
    roles = CELLS[cell]
    if roles.get("stored"):
        raise CrosscheckError(f"{cell} stores a bit; its operating point needs the bench's transient")
    nodes = copy_nodes(copy, ports)
    lines = [f"vvcc{copy.index} {nodes['vcc']} 0 {{vdd}}", f"vvee{copy.index} {nodes['vee']} 0 0",
             f"vvbias{copy.index} vbias {nodes['vbias']} 0", f"vvcas{copy.index} vcas {nodes['vcas']} 0"]
    for true, complement in roles["inputs"]:
        high, low = "{vdd}", f"{{vdd-{SWING}}}"
        if not copy.state[true]:
            high, low = low, high
        lines.append(f"vin{copy.index}_{true.lower()} {nodes[true.lower()]} 0 {high}")
        lines.append(f"vin{copy.index}_{complement.lower()} {nodes[complement.lower()]} 0 {low}")
    on, off = (pin.lower() for pin in roles["enable"])
    lines.append(f"ven{copy.index} {nodes[on]} 0 {CMOS_HIGH if copy.enabled else 0}")
    lines.append(f"ven{copy.index}_n {nodes[off]} 0 {0 if copy.enabled else CMOS_HIGH}")
    loose = [port for port in ports if port not in ("vcc", "vee", "vbias", "vcas", on, off)
             and port not in [pin.lower() for pair in roles["inputs"] for pin in pair]
             and port not in [pin.lower() for pair in roles["outputs"] for pin in pair]]
    if loose:
        raise CrosscheckError(f"{cell}: no role for ports {', '.join(loose)}")
    lines.append(f"xc{copy.index} " + " ".join(nodes[port] for port in ports) + f" {cell}")
    return lines, nodes


def net_name(nodes, copy, net):
    if net in nodes:
        return nodes[net]
    if net == "0":
        return "0"
    return f"xc{copy.index}.{net}"


def terminals(devices, nodes, copy):
    """HBTs as (collector, base, emitter) and NMOS as (drain, gate, source) node names."""
    hbts, nmos = [], []
    for name, model, nets in devices:
        if model == "npn13g2":
            hbts.append(tuple(net_name(nodes, copy, net) for net in nets[:3]))
        elif model == "sg13_lv_nmos":
            nmos.append(tuple(net_name(nodes, copy, net) for net in nets[:3]))
    return hbts, nmos


def device_voltages(hbts, nmos, volts):
    """Greatest VCE, forward VBC and NMOS terminal voltages from node voltages."""
    def v(node):
        if node == "0":
            return 0.0
        if node not in volts:
            raise CrosscheckError(f"no voltage for node {node}")
        return volts[node]

    if not hbts or not nmos:
        raise CrosscheckError("no npn13G2 or no sg13_lv_nmos to read")
    return {
        "hbt_vce_max": max(v(c) - v(e) for c, b, e in hbts),
        "hbt_vbc_max": max(v(b) - v(c) for c, b, e in hbts),
        "nmos_vgs_max": max(abs(v(g) - v(s)) for d, g, s in nmos),
        "nmos_vgd_max": max(abs(v(g) - v(d)) for d, g, s in nmos),
        "nmos_vds_max": max(abs(v(d) - v(s)) for d, g, s in nmos),
    }


def operating_point_deck(name, cell, point, copies):
    """One deck with every copy side by side, printing every node voltage and VEE current."""
    corner, vdd, temperature = point
    path, ports, devices = extracted_cell(cell)
    bias = EXTRACTED / "sf_bias.spice"
    if not bias.is_file():
        raise CrosscheckError(f"{bias} is missing; run make extract first")
    lines = ngspice.model_lines(corner) + [
        CONVERGENCE, f".include {path}", f".include {bias}", f".temp {temperature}",
        f".param vdd={vdd}", "vbias_vcc bias_vcc 0 {vdd}", "xbias vbias vcas bias_vcc 0 sf_bias"]
    probes, layout = {}, []
    for copy in copies:
        copy_text, nodes = copy_lines(cell, copy, ports)
        lines += copy_text
        hbts, nmos = terminals(devices, nodes, copy)
        for node in {node for device in hbts + nmos for node in device} - {"0"}:
            probes.setdefault(node, f"n{len(probes)}")
        layout.append((copy, hbts, nmos))
    control = ["op"] + [f"let {label} = v({node})" for node, label in probes.items()]
    currents = []
    for copy in copies:
        # current out of VEE, and the current that every pin but VCC feeds in
        fed = [f"i(vvbias{copy.index})", f"i(vvcas{copy.index})"] + [
            f"-i({source})" for source in copy_sources(cell, copy)]
        control.append(f"let vee_{copy.index} = i(vvee{copy.index})*1e6")
        control.append(f"let fed_{copy.index} = ({'+'.join(fed)})*1e6")
        currents += [f"vee_{copy.index}", f"fed_{copy.index}"]
    names = list(probes.values()) + currents
    for start in range(0, len(names), 8):
        control.append("print " + " ".join(names[start:start + 8]))
    deck = ngspice.Deck(name=name, circuit="\n".join(lines), control="\n".join(control),
                        figures=tuple(names))
    return deck, probes, layout


def own_limits(work, cell, point):
    copies = [Copy(index, state, enabled) for index, (state, enabled)
              in enumerate(own_copies(cell), 1)]
    deck, probes, layout = operating_point_deck(f"crosscheck/limits_{cell}", cell, point, copies)
    figures = ngspice.run(deck, work)
    volts = {node: figures[label] for node, label in probes.items()}
    worst = {}
    for copy, hbts, nmos in layout:
        for name, value in device_voltages(hbts, nmos, volts).items():
            worst[name] = max(worst.get(name, value), value)
    return worst


def own_copies(cell, enabled=None):
    """Every input state, enabled and disabled, or one of the two."""
    result = []
    for flag in (True, False):
        if enabled is None or enabled == flag:
            result += [(state, flag) for state in states(cell, stored=False)]
    return result


def own_disabled(work, cell, point):
    copies = [Copy(index, state, enabled) for index, (state, enabled)
              in enumerate(own_copies(cell, enabled=False), 1)]
    deck, _, _ = operating_point_deck(f"crosscheck/disabled_{cell}", cell, point, copies)
    figures = ngspice.run(deck, work)
    worst = max(copies, key=lambda copy: figures[f"vee_{copy.index}"] - figures[f"fed_{copy.index}"])
    return figures[f"vee_{worst.index}"], figures[f"fed_{worst.index}"]


def simpson(values, span):
    """Mean of evenly spaced samples over SPAN by Simpson's rule; an odd count from 3."""
    count = len(values)
    if count < 3 or count % 2 == 0:
        raise CrosscheckError(f"Simpson's rule needs an odd number of points from 3, not {count}")
    weights = [1] + [4 if index % 2 else 2 for index in range(1, count - 1)] + [1]
    step = span / (count - 1)
    return sum(weight * value for weight, value in zip(weights, values)) * step / 3 / span


def own_enable_capacitance(work, cell, point):
    """EN capacitance of the enabled cell over the characteriser's step, from AC runs, in fF."""
    corner, vdd, temperature = point
    path, ports, devices = extracted_cell(cell)
    bias = EXTRACTED / "sf_bias.spice"
    if not bias.is_file():
        raise CrosscheckError(f"{bias} is missing; run make extract first")
    copy = Copy(1, {true: 1 for true, _ in CELLS[cell]["inputs"]}, True)
    copy_text, nodes = copy_lines(cell, copy, ports)
    on = CELLS[cell]["enable"][0].lower()
    source = f"ven{copy.index}"
    plain = f"{source} {nodes[on]} 0 {CMOS_HIGH}"
    if plain not in copy_text:
        raise CrosscheckError(f"{cell}: no enable source to drive")
    copy_text[copy_text.index(plain)] = f"{plain.rsplit(' ', 1)[0]} dc {CMOS_HIGH} ac 1"
    lines = ngspice.model_lines(corner) + [
        CONVERGENCE, f".include {path}", f".include {bias}", f".temp {temperature}",
        f".param vdd={vdd}", "vbias_vcc bias_vcc 0 {vdd}", "xbias vbias vcas bias_vcc 0 sf_bias"]
    lines += copy_text

    # one AC point at each level of the step
    levels = [CMOS_HIGH - EN_STEP * index / (EN_POINTS - 1) for index in range(EN_POINTS)]
    control, names = [], []
    for index, level in enumerate(levels):
        control += [f"alter {source} dc = {level:.6g}",
                    f"ac lin 1 {EN_FREQUENCY:g} {EN_FREQUENCY:g}",
                    f"let c{index} = -imag(i({source}))/(2*pi*{EN_FREQUENCY:g})*1e15",
                    f"print c{index}"]
        names.append(f"c{index}")
    deck = ngspice.Deck(name=f"crosscheck/enable_{cell}", circuit="\n".join(lines),
                        control="\n".join(control), figures=tuple(names))
    figures = ngspice.run(deck, work)
    return simpson([figures[name] for name in names], EN_STEP)


# the comparisons

def check_limits(work):
    """VCE, forward VBC and NMOS voltages of the limits bench against node-by-node arithmetic."""
    bench = run_bench("limits", "sf_buf_1", LIMITS_POINT, work)
    own = own_limits(work, "sf_buf_1", LIMITS_POINT)
    # Both are DC operating points of the same netlist and models, so they differ only by the
    # solver's tolerances (reltol 1e-3 of about 1.3 V); 5 mV is far below half of the least
    # figure (about 0.32 V of VBC), so a halved figure, a least copy or a swapped sense shows.
    return [compare(f"sf_buf_1 {name}", bench[name], own[name], "V", absolute=0.005)
            for name in VOLTAGE_FIGURES]


def check_collector_current(work):
    """Greatest HBT collector current against the tail current of the swing bench."""
    limits = run_bench("limits", "sf_buf_1", LIMITS_POINT, work)
    swing = run_bench("swing", "sf_buf_1", LIMITS_POINT, work, {"vee_offset": 0.0})
    # The conducting HBT of a fully switched pair carries the whole tail but the off side's
    # share, which is below 1 % at a 300 mV input (99:1 needs at most 191 mV); allow 2 %.
    return [compare("sf_buf_1 hbt_ic_max against tail_max", limits["hbt_ic_max"],
                    swing["tail_max"] / 1e3, "mA", relative=0.02)]


def check_power(work, liberty_text):
    """Supply power of the swing bench against the Liberty leakage at the Liberty's own point."""
    voltage, temperature = liberty_point(liberty_text)
    point = ("tt", voltage, temperature)
    swing = run_bench("swing", "sf_dff_1", point, work, {"vee_offset": 0.0})
    leakage = liberty_leakage_mw(liberty_text, "sf_dff_1")
    # Both are the static supply power of the cell alone (sf_bias has its own supply in each),
    # one from the bench's settled copies and one from the characteriser's rests; they differ
    # by settling only. 1 % would still show sf_bias's share or a factor of two.
    return [compare("sf_dff_1 power against the Liberty leakage", swing["power"], leakage, "mW",
                    relative=0.01)]


def check_disabled(work):
    """Disabled supply current against the current the disabled copies return through VEE."""
    bench = run_bench("disabled", "sf_buf_1", DISABLED_POINT, work)
    vee, fed = own_disabled(work, "sf_buf_1", DISABLED_POINT)
    print(f"crosscheck: sf_buf_1 disabled returns {vee:.6g} uA through VEE, of which "
          f"{fed:.6g} uA comes in through the inputs, EN, EN_N, VBIAS and VCAS", flush=True)
    # The VEE current less what the other pins feed in is the VCC current by Kirchhoff's law, so
    # the two agree to the solver's current tolerance; 1 % still shows the pins' share (about a
    # tenth at this point, mostly base current), another copy's supply or a factor of two.
    return [compare("sf_buf_1 disabled_current against the VEE current less the pin currents",
                    bench["disabled_current"], vee - fed, "uA", relative=0.01)]


def check_enable(work, liberty_text):
    """EN capacitance of the Liberty against an AC run of the enabled cell."""
    voltage, temperature = liberty_point(liberty_text)
    stated = liberty_pin_capacitance_ff(liberty_text, "sf_buf_1", "EN")
    own = own_enable_capacitance(work, "sf_buf_1", ("tt", voltage, temperature))
    # The step's charge also holds what the characteriser's 200 ps window leaves out and its
    # ramp's own shape, and Simpson's rule on five points is good to about 1 % on this curve;
    # 5 % covers both and still shows a halved figure or the small-signal value at 1.2 V alone.
    return [compare("sf_buf_1 EN capacitance against AC runs over the step", stated, own, "fF",
                    relative=0.05)]


# the scan flop

SCAN_CELL = "sf_sdff_1"

# A hot point, where the bench reaches its disabled copies by a plain operating point; the copies
# hold a bit with CLK high, with either select, enabled and disabled.
SCAN_POINT = ("tt", 2.625, 125)
SCAN_STATES = [({"D": 0, "SI": 1, "CLK": 1, "SE": 0, "M": 1, "S": 1}, True),
               ({"D": 1, "SI": 0, "CLK": 1, "SE": 1, "M": 0, "S": 0}, True),
               ({"D": 0, "SI": 1, "CLK": 1, "SE": 0}, False),
               ({"D": 1, "SI": 0, "CLK": 1, "SE": 1}, False)]
SCAN_SETTLE = "tran 1p 400p"
SELECT_PORTS = ("se", "se_n")


def scan_halves(devices):
    """Each half of a split master by the select port on its switch's gate: its device names and
    the tail nodes its clock pair stands on.

    Traced in the extracted netlist: the NMOS stack through the switch, the HBTs standing on
    that stack, and the pair standing on those HBTs' collectors that the other half does not share."""
    nmos = [(name, nets[:3]) for name, model, nets in devices if model == "sg13_lv_nmos"]
    hbts = [(name, nets[:3]) for name, model, nets in devices if model == "npn13g2"]
    found = {}
    for port in SELECT_PORTS:
        seeds = {node for name, (drain, gate, source) in nmos if gate == port for node in (drain, source)}
        if not seeds:
            raise CrosscheckError(f"no NMOS has its gate on {port}")
        stack, members, frontier = set(seeds) - {"vee"}, set(), list(set(seeds) - {"vee"})
        while frontier:
            node = frontier.pop()
            for name, (drain, gate, source) in nmos:
                if node in (drain, source) and name not in members:
                    members.add(name)
                    for other in (drain, source):
                        if other != "vee" and other not in stack:
                            stack.add(other)
                            frontier.append(other)
        clocks = [(name, nets) for name, nets in hbts if nets[2] in stack]
        if not clocks:
            raise CrosscheckError(f"no HBT stands on the stack under the {port} switch")
        found[port] = (members, clocks)
    halves = {}
    for port, (members, clocks) in found.items():
        other = next(value for key, value in found.items() if key != port)
        own = {nets[0] for _, nets in clocks} - {nets[0] for _, nets in other[1]}
        pairs = {name for name, nets in hbts if nets[2] in own}
        if not pairs:
            raise CrosscheckError(f"no data pair stands on the half under the {port} switch")
        halves[port] = (members | {name for name, _ in clocks} | pairs, {nets[2] for _, nets in clocks})
    shared = halves["se"][0] & halves["se_n"][0]
    if shared:
        raise CrosscheckError(f"the halves share {sorted(shared)}")
    return halves


def tree_currents(cascodes, tails, emitters, current):
    """Tree currents by tail node, the master's two tails taken as one tree.

    CASCODES are (name, nets) of NMOS on VCAS, TAILS the master's tail nodes, EMITTERS the emitter
    nodes of HBTs whose collector is not VCC (no follower), CURRENT a name's drain current."""
    trees = {}
    for name, nets in cascodes:
        top = {nets[0], nets[2]} & emitters
        if not top:
            continue
        key = "master" if top & tails else min(top)
        trees[key] = trees.get(key, 0.0) + current(name)
    if "master" not in trees or len(trees) != 2:
        raise CrosscheckError(f"the cascodes make the trees {sorted(trees)}, not the master and one more")
    return trees


def scan_copy_lines(copy, ports):
    """Sources and instance of one copy of the scan flop, every pin on its own source."""
    roles = CELLS[SCAN_CELL]
    nodes = copy_nodes(copy, ports)
    lines = [f"vvcc{copy.index} {nodes['vcc']} 0 {{vdd}}", f"vvee{copy.index} {nodes['vee']} 0 0",
             f"vvbias{copy.index} vbias {nodes['vbias']} 0", f"vvcas{copy.index} vcas {nodes['vcas']} 0"]
    driven = {"vcc", "vee", "vbias", "vcas"}
    for true, complement in roles["inputs"]:
        high, low = ("{vdd}", f"{{vdd-{SWING}}}") if copy.state[true] else (f"{{vdd-{SWING}}}", "{vdd}")
        lines += [f"vin{copy.index}_{true.lower()} {nodes[true.lower()]} 0 {high}",
                  f"vin{copy.index}_{complement.lower()} {nodes[complement.lower()]} 0 {low}"]
        driven |= {true.lower(), complement.lower()}
    for true, complement in roles["selects"]:
        high, low = (CMOS_HIGH, 0) if copy.state[true] else (0, CMOS_HIGH)
        lines += [f"vsel{copy.index}_{true.lower()} {nodes[true.lower()]} 0 {high}",
                  f"vsel{copy.index}_{complement.lower()} {nodes[complement.lower()]} 0 {low}"]
        driven |= {true.lower(), complement.lower()}
    on, off = (pin.lower() for pin in roles["enable"])
    lines += [f"ven{copy.index} {nodes[on]} 0 {CMOS_HIGH if copy.enabled else 0}",
              f"ven{copy.index}_n {nodes[off]} 0 {0 if copy.enabled else CMOS_HIGH}"]
    driven |= {on, off} | {pin.lower() for pair in roles["outputs"] for pin in pair}
    loose = [port for port in ports if port not in driven]
    if loose:
        raise CrosscheckError(f"{SCAN_CELL}: no role for ports {', '.join(loose)}")
    lines.append(f"xc{copy.index} " + " ".join(nodes[port] for port in ports) + f" {SCAN_CELL}")

    # hold the stored bits at the bench's levels, on the master and the slave
    if copy.enabled:
        held = []
        for bit, ((true, complement), _) in roles["stored"].items():
            high, low = (true, complement) if copy.state[bit] else (complement, true)
            for net, value in ((high, benches.HELD_HIGH), (low, benches.HELD_LOW)):
                held.append(f"v({net_name(nodes, copy, net.lower())})={value}")
        lines.append(".ic " + " ".join(held))
    return lines, nodes


def own_scan(work, point, copies):
    """Device voltages of the working and the idle half, and tree currents, of each copy, from
    one transient of every copy side by side; the idle half is the one whose select gate is low."""
    corner, vdd, temperature = point
    path, ports, devices = extracted_cell(SCAN_CELL)
    bias = EXTRACTED / "sf_bias.spice"
    if not bias.is_file():
        raise CrosscheckError(f"{bias} is missing; run make extract first")
    halves = scan_halves(devices)
    lines = ngspice.model_lines(corner) + [
        CONVERGENCE, f".include {path}", f".include {bias}", f".temp {temperature}",
        f".param vdd={vdd}", "vbias_vcc bias_vcc 0 {vdd}", "xbias vbias vcas bias_vcc 0 sf_bias",
        f".nodeset v(vbias)={benches.BIAS_GUESS} v(vcas)={benches.CASCODE_GUESS}"]
    probes, layout = {}, []
    for copy in copies:
        copy_text, nodes = scan_copy_lines(copy, ports)
        lines += copy_text
        for node in {net_name(nodes, copy, net) for _, model, nets in devices if model in ("npn13g2", "sg13_lv_nmos")
                     for net in nets[:3]} - {"0"}:
            probes.setdefault(node, f"n{len(probes)}")
        layout.append((copy, nodes))

    # every node at the last time point, and the drain current of every cascode on VCAS
    control = [SCAN_SETTLE, "let last = length(time) - 1"]
    for node, label in probes.items():
        control += [f"let trace = v({node})", f"let {label} = trace[last]"]
    cascodes = [(name, nets) for name, model, nets in devices if model == "sg13_lv_nmos" and nets[1] == "vcas"]
    currents = {}
    for copy, _ in layout:
        for name, _ in cascodes:
            label = f"ids{copy.index}_{name}"
            control.append(f"let {label} = abs(@n.xc{copy.index}.{name}.nsg13_lv_nmos[ids])")
            currents[(copy.index, name)] = label
    names = list(probes.values()) + list(currents.values())
    for start in range(0, len(names), 8):
        control.append("print " + " ".join(names[start:start + 8]))
    deck = ngspice.Deck(name=f"crosscheck/scan_{SCAN_CELL}", circuit="\n".join(lines),
                        control="\n".join(control), figures=tuple(names))
    figures = ngspice.run(deck, work)
    volts = {node: figures[label] for node, label in probes.items()}

    # judge each copy's halves by the voltage on its select gates
    emitters = {nets[2] for _, model, nets in devices if model == "npn13g2" and nets[0] != "vcc"}
    tails = halves["se"][1] | halves["se_n"][1]
    found = {}
    for copy, nodes in layout:
        low = [port for port in SELECT_PORTS if volts[net_name(nodes, copy, port)] < CMOS_HIGH / 2]
        if len(low) != 1:
            raise CrosscheckError(f"copy {copy.index}: select gates low on {low}, not on one")
        idle = halves[low[0]][0]
        groups = {"": ([], []), IDLE: ([], [])}
        for name, model, nets in devices:
            if model in ("npn13g2", "sg13_lv_nmos"):
                terminals = tuple(net_name(nodes, copy, net) for net in nets[:3])
                groups[IDLE if name in idle else ""][model == "sg13_lv_nmos"].append(terminals)
        result = {}
        for prefix, (hbts, nmos) in groups.items():
            for name, value in device_voltages(hbts, nmos, volts).items():
                result[prefix + name] = value
        trees = tree_currents(cascodes, tails, emitters,
                              lambda name: figures[currents[(copy.index, name)]] * 1e6)
        found[copy.index] = (result, trees)
    return found


def bench_scan(work, point, copies):
    """The benches' own figures of each copy, from their decks as the bench builds them."""
    corner, vdd, temperature = point
    schematic = cdl.read(str(ROOT / "cells" / f"{SCAN_CELL}.cdl"), SCAN_CELL)
    netlists = [EXTRACTED / f"{SCAN_CELL}.spice", EXTRACTED / "sf_bias.spice"]
    for path in netlists:
        if not path.is_file():
            raise CrosscheckError(f"{path} is missing; run make extract first")
    header = "\n".join([f"* {corner} temp={temperature} vdd={vdd}"] + ngspice.model_lines(corner)
                       + [f".temp {temperature}", f".param vdd={vdd}"]
                       + [f".include {path}" for path in netlists])
    found = {}
    for copy in copies:
        for kind in ("limits", "swing"):
            if kind == "swing" and not copy.enabled:
                continue
            chosen = benches.Copy(copy.index, copy.state, copy.enabled, "0" if kind == "swing" else None)
            circuit, control = benches.bench_deck(kind, SCAN_CELL, schematic, [chosen], temperature=temperature)
            named = benches.figures(kind, SCAN_CELL)
            deck = ngspice.Deck(name=f"crosscheck/bench_{kind}_{SCAN_CELL}_{copy.index}",
                                circuit=header + "\n" + circuit, control=control,
                                figures=tuple(benches.copy_name(name, chosen) for name in named))
            printed = ngspice.run(deck, work)
            found.setdefault(copy.index, {}).update(benches.copy_figures(kind, chosen, printed, SCAN_CELL))
    return found


def check_scan(work):
    """The scan flop's device voltages, the idle half's apart, and its tree currents, copy by copy."""
    copies = [Copy(index, state, enabled) for index, (state, enabled) in enumerate(SCAN_STATES, 1)]
    bench = bench_scan(work, SCAN_POINT, copies)
    own = own_scan(work, SCAN_POINT, copies)
    results = []
    # Both solve the same netlist and models, one copy a deck against all copies in one deck
    # over a longer transient, so they differ by the solver's tolerances; 5 mV and 2 % still show
    # a device counted in the wrong half, a select read the wrong way round or a half's current
    # left out of the master tree (a factor of two).
    for copy in copies:
        label = f"{SCAN_CELL} copy {copy.index} ({'SE high' if copy.state['SE'] else 'SE low'}, "
        label += "enabled)" if copy.enabled else "disabled)"
        voltages, trees = own[copy.index]
        for prefix in ("", IDLE):
            for name in ("hbt_vce_max", "hbt_vbc_max", "nmos_vds_max"):
                results.append(compare(f"{label} {prefix}{name}", bench[copy.index][prefix + name],
                                       voltages[prefix + name], "V", absolute=0.005))

            # extracted fingers have source and drain either way round, so the gate's stress is
            # compared as the larger of VGS and VGD
            gate = [prefix + "nmos_vgs_max", prefix + "nmos_vgd_max"]
            results.append(compare(f"{label} {prefix}nmos gate, the larger of VGS and VGD",
                                   max(bench[copy.index][name] for name in gate),
                                   max(voltages[name] for name in gate), "V", absolute=0.005))
        if copy.enabled:
            results.append(compare(f"{label} tail_min against the cascode currents",
                                   bench[copy.index]["tail_min"], min(trees.values()), "uA", relative=0.02))
            results.append(compare(f"{label} tail_max against the cascode currents",
                                   bench[copy.index]["tail_max"], max(trees.values()), "uA", relative=0.02))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare bench and Liberty figures with a "
                                                 "second method at one point")
    parser.add_argument("--work", default=str(ROOT / "build" / "crosscheck"))
    parser.add_argument("--liberty", default=str(TYPICAL_LIBERTY))
    args = parser.parse_args(argv)

    start = time.monotonic()
    work = Path(args.work)
    results = []
    try:
        liberty_text = Path(args.liberty).read_text()
        for check in (lambda: check_limits(work), lambda: check_collector_current(work),
                      lambda: check_power(work, liberty_text), lambda: check_disabled(work),
                      lambda: check_enable(work, liberty_text), lambda: check_scan(work)):
            for result in check():
                print(f"crosscheck: {result.text}", flush=True)
                results.append(result)
    except (CrosscheckError, ngspice.NgspiceError, OSError) as error:
        print(f"crosscheck: failed: {error}", file=sys.stderr)
        return 1
    disagreements = [result for result in results if not result.agree]
    print(f"crosscheck: {len(results)} comparisons, {len(disagreements)} disagree, "
          f"{time.monotonic() - start:.0f} s")
    return 1 if disagreements else 0


if __name__ == "__main__":
    sys.exit(main())
