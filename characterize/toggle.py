# Toggle rate of sf_dff_1

import argparse
import concurrent.futures
import csv
import math
import os
import sys
import threading
import time
from bisect import bisect_left, bisect_right
from dataclasses import dataclass, replace

from slipflop import cdl

from . import benches, limits, ngspice
from .verilog import LibertyError, read_liberty, table_entry

CELL = "sf_dff_1"
CORNERS = {"tt": (2.5, 27), "ss": (2.375, 125)}
SWING = 0.30
CMOS_HIGH = 1.2

# dead band for counting crossings; the pass mark is the swing band's lower bound
HYSTERESIS_MV = 20.0

# pulse clock and search; the logic search asks only for a clean toggle
LOW_HZ = 2e9
HIGH_HZ = 40e9
LOGIC_HIGH_HZ = 80e9
STEPS = 8
EDGE = 0.1
POINTS_PER_PERIOD = 100

# The reference run at the low end also gives the Q transitions for the Liberty check, which
# take about 10 ps, so its steps are capped well below the 5 ps that 100 a period would give.
REFERENCE_STEP_S = 0.5e-12
SETTLE = 6
CYCLES = 16

# second estimate: one run with a sine clock whose frequency rises by a fixed amount each cycle
SWEEP_START_HZ = 4e9
SWEEP_STOP_HZ = 24e9
SWEEP_RISE_HZ = 0.2e9
SWEEP_STEP_S = 1.0 / (60 * SWEEP_STOP_HZ)
SWEEP_TOLERANCE = 1.25

# The two clock followers have mirrors of 3.2 um against 8 um for a tree, so the cell
# draws 2.8 tree currents in all.
TAIL_UNITS = 2 + 2 * 3.2 / 8

# second methods at tt: the swing bench's tree current, the waveform's own half-periods
# of Q, and the committed typical Liberty at one table entry
TAIL_TOLERANCE = 0.10
LOBE_TOLERANCE_MV = 1.0
LIBERTY = "lib/slipflop_tt.lib"
LIBERTY_SLEW_PS = 10
LIBERTY_LOAD_FF = 10
LIBERTY_RATIO = 1.4

# time points per run: 100 a clock period is asked for, and edges may take ten times that
POINTS_MARGIN = 10

RECORD_TOLERANCE = 0.02
MAX_RUNS = 4
WAVE_FILE = "toggle.dat"
WAVE_COLUMNS = ("time", "v(q)", "v(q_n)")


class ToggleError(RuntimeError):
    pass


@dataclass(frozen=True)
class Cycle:
    index: int
    start: float
    crossing: float
    peak_mv: float
    sampled_mv: float
    rising: bool
    ok: bool
    reason: str


@dataclass(frozen=True)
class Point:
    corner: str
    frequency: float
    run: str
    cycles: tuple
    supply_ma: float
    wave: tuple = ()
    edges: tuple = ()

    @property
    def passes(self):
        return all(cycle.ok for cycle in self.cycles)

    @property
    def least_swing_mv(self):
        return min(cycle.peak_mv for cycle in self.cycles)

    @property
    def least_sampled_mv(self):
        return min(cycle.sampled_mv for cycle in self.cycles)

    @property
    def clock_to_q_ps(self):
        return clock_to_q(self.cycles) * 1e12

    def summary(self):
        failed = [cycle for cycle in self.cycles if not cycle.ok]
        if not failed:
            return f"passes, least swing {self.least_swing_mv:.1f} mV"
        return f"fails {len(failed)} of {len(self.cycles)} cycles, first at cycle {failed[0].index}: {failed[0].reason}"


# models, temperature and supply

@dataclass(frozen=True)
class Setting:
    """What a run is simulated at: a corner of CORNERS, or the header of a signoff run and its VCC."""
    name: str
    vdd: float
    models: tuple
    temp: float


def setting(corner):
    if isinstance(corner, Setting):
        return corner
    vdd, temp = CORNERS[corner]
    return Setting(corner, vdd, tuple(ngspice.model_lines(corner)), temp)


# netlist ports

def subckt_ports(path, cell):
    if not os.path.isfile(path):
        raise ToggleError(f"{path} is missing")
    lines = []
    with open(path, errors="replace") as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ToggleError(f"{path}: no .subckt {cell}")


def instance(name, cell, ports, nodes):
    wanted = {port.upper(): node for port, node in nodes.items()}
    unknown = [port for port in ports if port.upper() not in wanted]
    missing = sorted(set(wanted) - {port.upper() for port in ports})
    if unknown or missing:
        raise ToggleError(f"{cell}: ports {ports} do not match the bench "
                          f"(unconnected {unknown}, absent {missing})")
    return f"{name} " + " ".join(wanted[port.upper()] for port in ports) + f" {cell}"


# bench decks

def dut_nodes(d, d_n, q, q_n, vcc):
    return {"D": d, "D_N": d_n, "CLK": "clk", "CLK_N": "clk_n", "EN": "en", "EN_N": "en_n",
            "VBIAS": "vbias", "VCAS": "vcas", "Q": q, "Q_N": q_n, "VCC": vcc, "VEE": "0"}


def circuit(corner, netlist, bias, clock):
    chosen = setting(corner)
    vdd = chosen.vdd
    flop = subckt_ports(netlist, CELL)
    reference = subckt_ports(bias, "sf_bias")
    lines = list(chosen.models) + [
        f".include {os.path.abspath(bias)}",
        f".include {os.path.abspath(netlist)}",
        f".temp {chosen.temp:g}",
        "",
        f"vcc vcc 0 {vdd}",
        f"vcc_dut vcc_dut 0 {vdd}",
        f"vcc_load vcc_load 0 {vdd}",
        f"ven en 0 {CMOS_HIGH}",
        "ven_n en_n 0 0",
        instance("xbias", "sf_bias", reference, {"VBIAS": "vbias", "VCAS": "vcas", "VCC": "vcc", "VEE": "0"}),
    ] + clock + [
        "",
        "* divide by two, loaded by the D input of a second flop",
        instance("xdut", CELL, flop, dut_nodes("q_n", "q", "q", "q_n", "vcc_dut")),
        instance("xload", CELL, flop, dut_nodes("q", "q_n", "load_q", "load_q_n", "vcc_load")),
        "",
        "* start from Q high, so the operating point is not the balanced one",
        f".ic v(q)={vdd} v(q_n)={vdd - SWING:.3f}",
    ]
    return "\n".join(lines)


def pulse_clock(frequency, vdd, edge=EDGE):
    """Source lines and the mid-points of the rising edges, for SETTLE + CYCLES + 2 edges."""
    period = 1.0 / frequency
    rise = edge * period
    width = period / 2 - rise
    delay = period / 2
    low, high = vdd - SWING, vdd
    lines = [f"vclk clk 0 pulse({low:.3f} {high:.3f} {delay:.6e} {rise:.6e} {rise:.6e} {width:.6e} {period:.6e})",
             f"vclk_n clk_n 0 pulse({high:.3f} {low:.3f} {delay:.6e} {rise:.6e} {rise:.6e} {width:.6e} {period:.6e})"]
    edges = [delay + rise / 2 + index * period for index in range(SETTLE + CYCLES + 2)]
    return lines, edges


def sweep_clock(vdd):
    """Sine clock from SWEEP_START_HZ to SWEEP_STOP_HZ; source lines and rising zero crossings."""
    scale = 1.0 / SWEEP_RISE_HZ
    phase = f"2*pi*{SWEEP_START_HZ * scale:.6g}*(exp(time/{scale:.6e})-1)"
    middle = vdd - SWING / 2
    lines = [f"bclk clk 0 v={middle:.3f}-{SWING / 2:.3f}*cos({phase})",
             f"bclk_n clk_n 0 v={middle:.3f}+{SWING / 2:.3f}*cos({phase})"]
    count = round((SWEEP_STOP_HZ - SWEEP_START_HZ) / SWEEP_RISE_HZ)
    edges = [scale * math.log(1 + (index + 0.25) / (SWEEP_START_HZ * scale)) for index in range(count + 1)]
    return lines, edges


def control(stop, step, average=None):
    # run two steps past the last edge, so rounding cannot cut the last window short
    lines = ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
             f"tran {step:.6e} {stop + 2 * step:.6e} 0 {step:.6e}",
             f"wrdata {WAVE_FILE} " + " ".join(WAVE_COLUMNS[1:]),
             "let points = length(time)", "print points"]
    if average:
        start, end = average
        lines += [f"meas tran supply avg i(vcc_dut) from={start:.6e} to={end:.6e}", "print supply"]
    return "\n".join(lines)


def point_limit(stop, step):
    return POINTS_MARGIN * (math.ceil(stop / step) + 2)


def point_deck(name, corner, frequency, netlist, bias, step_max=None):
    vdd = setting(corner).vdd
    clock, edges = pulse_clock(frequency, vdd)
    figures = ("points", "supply")
    step = 1.0 / (frequency * POINTS_PER_PERIOD)
    if step_max:
        step = min(step, step_max)
    text = control(edges[-1], step, average=(edges[SETTLE], edges[SETTLE + CYCLES]))
    deck = ngspice.Deck(name=name, circuit=circuit(corner, netlist, bias, clock), control=text,
                        figures=figures, points=point_limit(edges[-1], step))
    return deck, edges[SETTLE:]


def sweep_deck(name, netlist, bias):
    vdd = CORNERS["tt"][0]
    clock, edges = sweep_clock(vdd)
    deck = ngspice.Deck(name=name, circuit=circuit("tt", netlist, bias, clock),
                        control=control(edges[-1], SWEEP_STEP_S), figures=("points",),
                        points=point_limit(edges[-1], SWEEP_STEP_S))
    return deck, edges[SETTLE:]


# waveform and judge

def read_waveform(path):
    """Time and Q - Q_N in mV from a wrdata file."""
    times, q, q_n = read_columns(path)
    return times, difference_mv(q, q_n)


def difference_mv(q, q_n):
    return [(high - low) * 1e3 for high, low in zip(q, q_n)]


def read_columns(path):
    """Time, Q and Q_N in volts from a wrdata file."""
    if not os.path.isfile(path):
        raise ToggleError(f"{path}: ngspice wrote no waveform")
    with open(path, errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(word.lower() for word in lines[0]) != WAVE_COLUMNS:
        raise ToggleError(f"{path}: header is not {' '.join(WAVE_COLUMNS)}")
    times, highs, lows = [], [], []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(WAVE_COLUMNS):
            raise ToggleError(f"{path}, line {number}: {len(words)} columns, expected {len(WAVE_COLUMNS)}")
        try:
            moment, q, q_n = (float(word) for word in words)
        except ValueError:
            raise ToggleError(f"{path}, line {number}: {' '.join(words)!r} is not numbers") from None
        if not all(math.isfinite(value) for value in (moment, q, q_n)):
            raise ToggleError(f"{path}, line {number}: value is not finite")
        if times and moment < times[-1]:
            raise ToggleError(f"{path}, line {number}: time runs backwards")
        times.append(moment)
        highs.append(q)
        lows.append(q_n)
    if len(times) < 10:
        raise ToggleError(f"{path}: only {len(times)} points")
    return times, highs, lows


def crossings(times, values, hysteresis=HYSTERESIS_MV):
    """Zero crossings of a signal that passes from one side of the dead band to the other."""
    result = []
    side = 0
    last_zero = None
    for index, value in enumerate(values):
        if index and (values[index - 1] < 0) != (value < 0):
            before, after = values[index - 1], value
            share = before / (before - after) if before != after else 0.0
            last_zero = times[index - 1] + share * (times[index] - times[index - 1])
        here = 1 if value >= hysteresis else -1 if value <= -hysteresis else 0
        if here and here != side:
            if side and last_zero is not None:
                result.append((last_zero, here > 0))
            side = here
    return result


def judge_cycles(times, values, edges, threshold, hysteresis=HYSTERESIS_MV):
    """Judge the clock cycles between edges[0] and edges[-2]; the last window bounds the last swing."""
    if len(edges) < 3:
        raise ToggleError("the judge needs at least three clock edges")
    if times[0] > edges[0] or times[-1] < edges[-1]:
        raise ToggleError(f"waveform covers {times[0]:.3e} to {times[-1]:.3e} s, "
                          f"the cycles {edges[0]:.3e} to {edges[-1]:.3e} s")
    found = crossings(times, values, hysteresis)
    windows = [[item for item in found if start <= item[0] < end] for start, end in zip(edges, edges[1:])]

    cycles = []
    for index in range(len(edges) - 2):
        start = edges[index]
        inside = windows[index]
        if len(inside) != 1:
            cycles.append(Cycle(index, start, math.nan, 0.0, 0.0, False, False,
                                f"Q crosses {len(inside)} times, expected once"))
            continue
        crossing, rising = inside[0]
        following = windows[index + 1]
        end = following[0][0] if following else edges[index + 2]
        sign = 1 if rising else -1
        samples = [sign * value for value in values[bisect_left(times, crossing):bisect_right(times, end)]]
        peak = max(samples) if samples else 0.0
        sampled = sign * value_at(times, values, edges[index + 1])
        ok = peak >= threshold
        reason = "" if ok else f"swing {peak:.1f} mV is below {threshold:.0f} mV"
        cycles.append(Cycle(index, start, crossing, peak, sampled, rising, ok, reason))
    return cycles


def value_at(times, values, moment):
    index = bisect_left(times, moment)
    if index == 0 or times[index] == moment:
        return values[index]
    share = (moment - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def clock_to_q(cycles):
    """The larger of the mean rising and mean falling delay from clock edge to Q crossing."""
    delays = {True: [], False: []}
    for cycle in cycles:
        if not cycle.ok:
            raise ToggleError(f"clock-to-Q of a failing cycle {cycle.index}: {cycle.reason}")
        delays[cycle.rising].append(cycle.crossing - cycle.start)
    if not delays[True] or not delays[False]:
        raise ToggleError("clock-to-Q needs Q to rise and to fall")
    return max(sum(values) / len(values) for values in delays.values())


# search

def bisect(passes, low, high, steps=STEPS):
    """Highest passing and lowest failing frequency after a fixed count of geometric halvings."""
    if not 0 < low < high:
        raise ToggleError(f"search range {low:g} to {high:g} Hz is empty")
    if not passes(low, "low"):
        raise ToggleError(f"fails at the low end, {low / 1e9:.3f} GHz")
    if passes(high, "high"):
        raise ToggleError(f"passes at the high end, {high / 1e9:.3f} GHz; raise the search range")
    for step in range(1, steps + 1):
        middle = math.sqrt(low * high)
        if passes(middle, f"step{step}"):
            low = middle
        else:
            high = middle
    return low, high


def agreement(search_hz, sweep_hz, tolerance=SWEEP_TOLERANCE):
    """Ratio of the two estimates; raise when they are more than the tolerance apart."""
    if search_hz <= 0 or sweep_hz <= 0:
        raise ToggleError(f"estimates {search_hz:g} and {sweep_hz:g} Hz must be positive")
    ratio = search_hz / sweep_hz
    if not 1 / tolerance <= ratio <= tolerance:
        raise ToggleError(f"search gives {search_hz / 1e9:.2f} GHz, the sweep {sweep_hz / 1e9:.2f} GHz, "
                          f"a ratio of {ratio:.3f} (limit {tolerance:g})")
    return ratio


# runs

@dataclass
class Bench:
    netlist: str
    bias: str
    work: str
    slots: threading.Semaphore
    swing_min_mv: float
    schematic: str = f"cells/{CELL}.cdl"
    ngspice_name: str = "ngspice"
    report: object = print

    def simulate(self, deck):
        with self.slots:
            figures = ngspice.run(deck, self.work, ngspice=self.ngspice_name)
        wave = ngspice.run_folder(self.work, deck.name) / WAVE_FILE
        times, q, q_n = read_columns(str(wave))
        if figures["points"] != len(times):
            raise ToggleError(f"{deck.name}: ngspice reports {figures['points']:.0f} points, "
                              f"{WAVE_FILE} holds {len(times)}")
        return figures, times, q, q_n


def judge_run(name, times, values, edges, threshold):
    try:
        return judge_cycles(times, values, edges, threshold)
    except ToggleError as error:
        raise ToggleError(f"{name}: {error}") from None


def measure_point(bench, name, corner, frequency, threshold, step_max=None):
    deck, edges = point_deck(name, corner, frequency, bench.netlist, bench.bias, step_max)
    figures, times, q, q_n = bench.simulate(deck)
    cycles = tuple(judge_run(name, times, difference_mv(q, q_n), edges, threshold))
    if len(cycles) != CYCLES:
        raise ToggleError(f"{name}: judged {len(cycles)} cycles, expected {CYCLES}")
    supply = -figures["supply"] * 1e3
    if supply <= 0:
        raise ToggleError(f"{name}: cell current {supply:.4f} mA is not positive")
    return Point(corner, frequency, name, cycles, supply, (times, q, q_n), tuple(edges))


def search(bench, corner, logic=False):
    points = {}
    folder = f"toggle/{corner}/logic" if logic else f"toggle/{corner}"
    threshold = HYSTERESIS_MV if logic else bench.swing_min_mv

    # judge one frequency
    def passes(frequency, label):
        step_max = REFERENCE_STEP_S if label == "low" else None
        point = measure_point(bench, f"{folder}/{label}", corner, frequency, threshold, step_max)
        points[label] = point
        bench.report(f"toggle: {folder} {frequency / 1e9:7.3f} GHz ({label}) {point.summary()}")
        return point.passes

    low, high = bisect(passes, LOW_HZ, LOGIC_HIGH_HZ if logic else HIGH_HZ)
    passing = next(point for point in points.values() if point.frequency == low)
    failing = next(point for point in points.values() if point.frequency == high)
    reference = points["low"]
    check_rising_edge(reference)
    return {"reference": reference, "passing": passing, "failing": failing}


def check_rising_edge(point):
    """Fail when Q follows the clock by more than half a period, so it toggles on the falling edge."""
    if point.clock_to_q_ps * 1e-12 >= 0.5 / point.frequency:
        raise ToggleError(f"{point.run}: Q follows the clock by {point.clock_to_q_ps:.1f} ps, "
                          f"more than half a period, so it toggles on the falling edge")


def sweep_rate(name, cycles, edges):
    """Frequency of the last cycle that passes before the first that fails."""
    failed = next((cycle for cycle in cycles if not cycle.ok), None)
    if failed is None:
        raise ToggleError(f"{name}: passes up to {SWEEP_STOP_HZ / 1e9:g} GHz; raise the sweep's end")
    if failed.index == 0:
        raise ToggleError(f"{name}: fails from the first judged cycle: {failed.reason}")
    last = failed.index - 1
    return 1.0 / (edges[last + 1] - edges[last]), failed


def sweep(bench):
    name = "toggle/tt/sweep"
    deck, edges = sweep_deck(name, bench.netlist, bench.bias)
    _, times, q, q_n = bench.simulate(deck)
    cycles = judge_run(name, times, difference_mv(q, q_n), edges, bench.swing_min_mv)
    frequency, failed = sweep_rate(name, cycles, edges)
    bench.report(f"toggle: {name} passes up to {frequency / 1e9:.3f} GHz, "
                 f"fails at cycle {failed.index + SETTLE}: {failed.reason}")
    return frequency, name


# second methods

def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def dc_tail(bench, corner="tt"):
    """Least and greatest tree current in mA from the swing bench of the cell at the corner."""
    vdd, temp = CORNERS[corner]
    header = "\n".join(ngspice.model_lines(corner) + [f".temp {temp}", f".param vdd={vdd}",
                                                       ".param vee_offset=0"])
    schematic = cdl.read(bench.schematic, CELL)
    results = []
    for deck in benches.decks("swing", CELL, schematic, header, [bench.netlist, bench.bias]):
        deck = replace(deck, name=f"toggle/{corner}/dc/{deck.name}", timeout=ngspice.HUNG_SECONDS)
        with bench.slots:
            results.append(ngspice.run(deck, bench.work, ngspice=bench.ngspice_name))
    combined = benches.combine("swing", results)
    bench.report(f"toggle: toggle/{corner}/dc swing bench, tree current {combined['tail_min']:.1f} "
                 f"to {combined['tail_max']:.1f} uA")
    return combined["tail_min"] / 1e3, combined["tail_max"] / 1e3


def check_tail(tail_ma, bench_ma, tolerance=TAIL_TOLERANCE):
    """Hold the toggle run's tree current against each bound of the swing bench's; return the worst error."""
    if not finite(tail_ma) or tail_ma <= 0:
        raise ToggleError(f"tree current {tail_ma!r} mA from the toggle run is not a positive number")
    worst = 0.0
    for bound in bench_ma:
        if not finite(bound) or bound <= 0:
            raise ToggleError(f"tree current {bound!r} mA from the swing bench is not a positive number")
        error = abs(tail_ma - bound) / bound
        if not error <= tolerance:
            raise ToggleError(f"tree current {tail_ma:.4f} mA (cell current over {TAIL_UNITS:g}) is "
                              f"{error:.1%} from the swing bench's {bound:.4f} mA (limit {tolerance:.0%})")
        worst = max(worst, error)
    return worst


def lobe_swing_mv(times, q, q_n, start, end, hysteresis=HYSTERESIS_MV):
    """Least peak of Q - Q_N over the whole half-periods of Q between START and END."""
    lobes, peak, side = [], 0.0, 0
    for moment, high, low in zip(times, q, q_n):
        if not start <= moment <= end:
            continue
        difference = (high - low) * 1e3
        here = 1 if difference >= hysteresis else -1 if difference <= -hysteresis else 0
        if here and here != side:
            if side:
                lobes.append(peak)
            peak, side = 0.0, here
        if side:
            peak = max(peak, side * difference)

    # the first half-period began before START, and the last runs past END
    whole = lobes[1:]
    if not whole:
        raise ToggleError(f"Q does not toggle between {start:.3e} and {end:.3e} s")
    return min(whole), len(whole)


def check_swing(point, tolerance=LOBE_TOLERANCE_MV):
    """Hold the judge's least swing against the waveform's own half-periods; return the second figure."""
    if not point.wave or len(point.edges) < 3:
        raise ToggleError(f"{point.run}: no waveform kept for the swing check")
    times, q, q_n = point.wave
    second, count = lobe_swing_mv(times, q, q_n, point.edges[0], point.edges[-1])
    if count != len(point.cycles):
        raise ToggleError(f"{point.run}: {count} half-periods of Q against {len(point.cycles)} judged cycles")
    first = point.least_swing_mv
    if not (finite(first) and finite(second) and abs(first - second) <= tolerance):
        raise ToggleError(f"{point.run}: least swing {first:.2f} mV from the judge, {second:.2f} mV from the "
                          f"half-periods of Q (limit {tolerance:g} mV)")
    return second


def crossing_after(times, values, level, start, end, rising):
    """First time in START to END at which the signal passes LEVEL in the given sense."""
    for index in range(max(bisect_left(times, start), 1), len(times)):
        if times[index - 1] > end:
            break
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            return times[index - 1] + (level - before) / (after - before) * (times[index] - times[index - 1])
    return None


def q_transitions(times, q, edges):
    """Mean 20-80 % transition of the single-ended Q, rising and falling, between its settled levels.

    A level is read just before the falling clock edge that follows, as the Liberty's own
    swing is read from a settled output. At the next rising edge Q has already been lifted by
    the falling edge, when the masters it feeds turn transparent and draw base current.
    """
    if len(edges) < 4:
        raise ToggleError("the Q transitions need at least four clock edges")
    period = edges[1] - edges[0]
    settle = period * (0.5 - EDGE)
    found = {True: [], False: []}
    for index in range(1, len(edges) - 2):
        start = edges[index]
        before = value_at(times, q, start - period + settle)
        after = value_at(times, q, start + settle)
        rising = after > before
        low, high = (crossing_after(times, q, before + share * (after - before), start, start + settle, rising)
                     for share in (0.2, 0.8))
        if low is None or high is None or abs(after - before) < HYSTERESIS_MV * 1e-3:
            raise ToggleError(f"cycle {index}: Q does not pass from {before:.3f} to {after:.3f} V "
                              "before the falling clock edge")
        found[rising].append(high - low)
    if not found[True] or not found[False]:
        raise ToggleError("the Q transitions need Q to rise and to fall")
    return {rising: sum(values) / len(values) for rising, values in found.items()}


def liberty_q(path=LIBERTY, slew_ps=LIBERTY_SLEW_PS, load_ff=LIBERTY_LOAD_FF):
    """Clock-to-Q delays and Q transitions in ps of the cell's CLK to Q arc at one table entry."""
    try:
        library = read_liberty(path)
        cells = library.find("cell", CELL)
        pins = cells[0].find("pin", "Q") if len(cells) == 1 else []
        timings = [timing for timing in (pins[0].find("timing") if len(pins) == 1 else [])
                   if timing.attributes.get("related_pin") == "CLK"
                   and timing.attributes.get("timing_type") == "rising_edge"]
        if len(timings) != 1:
            raise ToggleError(f"{path}: no single rising_edge arc from CLK to Q of {CELL}")
        figures = {}
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tables = timings[0].find(name)
            if len(tables) != 1:
                raise ToggleError(f"{path}: {CELL} CLK to Q has {len(tables)} {name} tables")
            figures[name] = table_entry(library, tables[0], slew_ps, load_ff, f"{path} {CELL} Q {name}")
    except LibertyError as error:
        raise ToggleError(str(error)) from None
    return figures


def check_liberty(clock_to_q_ps, transitions_ps, library, ratio=LIBERTY_RATIO):
    """Hold clock-to-Q and each Q transition against the Liberty entry; return (label, toggle, Liberty) rows."""
    # The rising and falling delays of the entry lie within 10 % of each other, so a swapped
    # sense would not show in them; the transitions differ by more than the ratio and show it.
    pairs = [("clock-to-Q", clock_to_q_ps, max(library["cell_rise"], library["cell_fall"])),
             ("Q rising transition", transitions_ps[True], library["rise_transition"]),
             ("Q falling transition", transitions_ps[False], library["fall_transition"])]
    for label, measured, expected in pairs:
        if not (finite(measured) and finite(expected) and measured > 0 and expected > 0):
            raise ToggleError(f"{label}: {measured!r} ps from the toggle run or {expected!r} ps from "
                              "the Liberty file is not a positive number")
        if not 1 / ratio <= measured / expected <= ratio:
            raise ToggleError(f"{label}: {measured:.2f} ps in the toggle run, {expected:.2f} ps in the "
                              f"Liberty file, a ratio of {measured / expected:.3f} (limit {ratio:g})")
    return pairs


def second_methods(point, tail_range, library):
    """Every second-method check of the reference point; return (figure, run, second method, limit) rows."""
    tail = point.supply_ma / TAIL_UNITS
    check_tail(tail, tail_range)
    lobe = check_swing(point)
    times, q, _ = point.wave
    transitions = {rising: value * 1e12 for rising, value in q_transitions(times, q, point.edges).items()}
    pairs = check_liberty(point.clock_to_q_ps, transitions, library)
    found = [("tree current", f"{tail:.3f} mA", f"{tail_range[0]:.3f} to {tail_range[1]:.3f} mA, swing bench",
              f"{TAIL_TOLERANCE:.0%} of each"),
             ("least swing", f"{point.least_swing_mv:.2f} mV", f"{lobe:.2f} mV, half-periods of Q - Q_N",
              f"{LOBE_TOLERANCE_MV:g} mV")]
    found += [(label, f"{measured:.1f} ps", f"{expected:.1f} ps, Liberty", f"ratio {LIBERTY_RATIO:g}")
              for label, measured, expected in pairs]
    return found


# table

COLUMNS = ["corner", "figure", "value", "unit", "run", "netlist"]
FIGURES = {
    "toggle_rate": ("toggle rate (clock)", "GHz"),
    "first_fail": ("lowest failing clock", "GHz"),
    "logic_rate": (f"toggle rate, swing over {HYSTERESIS_MV:.0f} mV", "GHz"),
    "swing_at_rate": ("swing at the toggle rate", "mV"),
    "swing": ("swing", "mV"),
    "sampled_swing": ("swing at the next rising edge", "mV"),
    "supply": ("cell current", "mA"),
    "tail": ("tail current per tree", "mA"),
    "clock_to_q": ("clock-to-Q", "ps"),
    "sweep_rate": ("toggle rate, sine sweep", "GHz"),
}


def rows(results, sweep_result, netlist):
    table = []

    # add one figure with its run
    def add(corner, figure, value, run):
        table.append({"corner": corner, "figure": figure, "value": value,
                      "unit": FIGURES[figure][1], "run": run, "netlist": netlist})

    for corner, found in results.items():
        reference, passing, failing = found["reference"], found["passing"], found["failing"]
        add(corner, "toggle_rate", passing.frequency / 1e9, passing.run)
        add(corner, "first_fail", failing.frequency / 1e9, failing.run)
        add(corner, "logic_rate", found["logic"].frequency / 1e9, found["logic"].run)
        add(corner, "swing_at_rate", passing.least_swing_mv, passing.run)
        add(corner, "swing", reference.least_swing_mv, reference.run)
        add(corner, "sampled_swing", reference.least_sampled_mv, reference.run)
        add(corner, "supply", reference.supply_ma, reference.run)
        add(corner, "tail", reference.supply_ma / TAIL_UNITS, reference.run)
        add(corner, "clock_to_q", reference.clock_to_q_ps, reference.run)
        if corner == "tt" and sweep_result:
            add(corner, "sweep_rate", sweep_result[0] / 1e9, sweep_result[1])
    return table


def write_csv(table, path):
    with open(path, "w", newline="") as handle:
        handle.write("# Generated by characterize/toggle.py; do not edit by hand.\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in table:
            writer.writerow({key: (f"{value:.3f}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def write_rst(table, path, netlist, check, swing_min_mv, methods):
    lines = [".. Generated by characterize/toggle.py; do not edit by hand.", "",
             "Toggle rate", "===========", "",
             f"The toggle rate is measured on {CELL} wired as a divide-by-two, with Q_N fed back to D and Q to "
             f"D_N. Q and Q_N also drive the D input of a second {CELL}, and one sf_bias supplies VBIAS and VCAS "
             f"to both. The clock is an ideal differential CML pulse from VCC - {SWING:.2f} V to VCC whose edges "
             f"each take {EDGE:g} of the period. The netlist is {netlist}, simulated at tt (2.5 V, 27 C) and ss "
             "(2.375 V, 125 C).", "",
             f"Every run lets the divider settle for {SETTLE} clock cycles and then judges the next {CYCLES} one "
             "by one. A cycle passes when Q - Q_N crosses zero exactly once in it, so that Q runs at half the "
             f"clock rate, and when Q - Q_N then reaches at least {swing_min_mv:.0f} mV, the lower bound of the "
             "swing band. For a settled pair this difference equals the single-ended swing. A crossing counts "
             f"only when the difference passes from beyond -{HYSTERESIS_MV:.0f} mV to beyond "
             f"{HYSTERESIS_MV:.0f} mV or back, so that small disturbances near zero are not taken for toggles.", "",
             f"The search starts from {LOW_HZ / 1e9:g} GHz, which must pass, and {HIGH_HZ / 1e9:g} GHz, which "
             f"must fail, and halves the range {STEPS} times on a logarithmic scale. The toggle rate is the "
             "highest clock frequency that passed, so Q runs at half of it. A second search, up to "
             f"{LOGIC_HIGH_HZ / 1e9:g} GHz, asks only for a clean toggle and shows how far the divider still "
             "works with a reduced swing.", "",
             "Results", "-------", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - corner", "     - figure", "     - value", "     - run"]
    for row in table:
        title, unit = FIGURES[row["figure"]]
        lines += [f"   * - {row['corner']}", f"     - {title}", f"     - {row['value']:.2f} {unit}",
                  f"     - {row['run']}"]
    lines += ["",
              "Each figure names the run it comes from, and you find that run's deck, log and waveform in the "
              "folder of the same name under build/toggle/. Swing, current and clock-to-Q come from the low end "
              f"of the search at {LOW_HZ / 1e9:g} GHz. The swing is the least peak of Q - Q_N over the judged "
              "cycles. The swing at the next rising edge is the least value of Q - Q_N at the middle of the "
              "following rising clock edge, which is what a master latch fed by Q takes in. It can be lower "
              "than the peak, because the falling clock edge disturbs the held output and the master inputs "
              "of both flops draw base current from it.", "",
              "The cell current is the mean VCC current of the divider over its judged cycles. The tail "
              f"current per tree is the cell current over {TAIL_UNITS:g}, because the two clock followers' "
              "mirrors are drawn at 0.4 of a tree's. Clock-to-Q runs from the zero crossing of CLK - CLK_N to "
              "that of Q - Q_N and is the larger of the rising and falling means.", "",
              "Note that the pass mark sits close to the settled swing, so a few millivolts of swing move the "
              "toggle rate a long way. Compare the swing with the pass mark before you rely on the toggle rate "
              "of a corner.", "",
              "Second estimate", "---------------", "", check, "",
              "Second methods", "--------------", "",
              "The figures that sign-off does not simulate again are each held against a second method at tt "
              "on every run, and the run fails when one is outside its limit. The tree current comes from the "
              f"swing bench of {CELL} (a DC run of every logic state), the least swing from the half-periods "
              "of Q - Q_N in the waveform, found without the clock edges, and clock-to-Q from the committed "
              f"typical Liberty file ({LIBERTY}). The Liberty entry is taken at {LIBERTY_SLEW_PS} ps and "
              f"{LIBERTY_LOAD_FF} fF, while the divider's clock edges take {0.6 * EDGE / LOW_HZ * 1e12:.0f} ps "
              "from 20 to 80% and Q carries two D inputs, so the limit is a ratio either way. The 20-80% "
              "transitions of Q are held as well, because they differ between the two senses by more than "
              "that ratio and so show a swapped rising and falling edge, which the delays alone cannot. "
              "The swing check also runs on the run at the toggle rate of each corner.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - figure", "     - toggle run", "     - second method", "     - limit",
              ] + [line for figure, measured, second, limit in methods
                   for line in (f"   * - {figure}", f"     - {measured}", f"     - {second}", f"     - {limit}")] + ["",
              "Regenerating", "------------", "",
              "``make toggle`` repeats the runs and fails when any figure is more than "
              f"{RECORD_TOLERANCE:.0%} from doc/toggle.csv or comes from another netlist. ``make toggle-commit`` "
              "renews this page and doc/toggle.csv after a design change.", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def compare_record(table, record_path, tolerance=RECORD_TOLERANCE):
    """Check every fresh figure against the committed table; return the count compared."""
    if not os.path.isfile(record_path):
        raise ToggleError(f"{record_path}: no committed table to compare with")

    # read the record, refusing a figure that appears twice
    with open(record_path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    recorded = {}
    for row in csv.DictReader(lines):
        key = (row.get("corner"), row.get("figure"))
        if key in recorded:
            raise ToggleError(f"{record_path}: {key} appears twice")
        recorded[key] = row

    compared = 0
    for row in table:
        key = (row["corner"], row["figure"])
        if key not in recorded:
            raise ToggleError(f"{record_path}: no row for {key}")
        if recorded[key].get("netlist") != row["netlist"]:
            raise ToggleError(f"{record_path}: {key} comes from {recorded[key].get('netlist')}, "
                              f"this run from {row['netlist']}; rerun make toggle-commit")
        try:
            old = float(recorded[key]["value"])
        except (KeyError, TypeError, ValueError):
            raise ToggleError(f"{record_path}: value of {key} is missing or not a number") from None
        if not finite(old):
            raise ToggleError(f"{record_path}: value of {key} is {old}, not a finite number")
        if not finite(row["value"]):
            raise ToggleError(f"{key}: this run gave {row['value']!r}, not a finite number")
        if not abs(row["value"] - old) <= tolerance * abs(old):
            raise ToggleError(f"{key}: {row['value']:.3f} now, {old:.3f} committed (more than "
                              f"{tolerance:.0%} apart); rerun make toggle-commit")
        compared += 1
    return compared


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"divide-by-two toggle rate of {CELL}")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--bias", default="build/extracted/sf_bias.spice")
    parser.add_argument("--corners", default="tt ss")
    parser.add_argument("--work", default="build/toggle")
    parser.add_argument("--record", default="doc/toggle.csv")
    parser.add_argument("--liberty", default=LIBERTY)
    parser.add_argument("--limits", default=limits.LIMITS_FILE)
    parser.add_argument("--schematic", default=f"cells/{CELL}.cdl")
    parser.add_argument("--workers", type=int, default=MAX_RUNS)
    args = parser.parse_args(argv)

    corners = args.corners.split()
    unknown = [corner for corner in corners if corner not in CORNERS]
    if not corners or unknown or "tt" not in corners:
        print(f"toggle: corners {corners} must include tt and be among {sorted(CORNERS)}", file=sys.stderr)
        return 1
    if args.workers < 1:
        print(f"toggle: {args.workers} workers", file=sys.stderr)
        return 1
    workers = min(args.workers, MAX_RUNS)

    started = time.monotonic()
    try:
        for path in (args.netlist, args.bias):
            if not os.path.isfile(path):
                raise ToggleError(f"{path} is missing; run make extract first")
        swing_min_mv = limits.band(args.limits)[0] * 1e3
        library = liberty_q(args.liberty)
        print(f"toggle: {CELL} from {args.netlist}, corners {corners}, {STEPS} steps from "
              f"{LOW_HZ / 1e9:g} to {HIGH_HZ / 1e9:g} GHz, pass mark {swing_min_mv:g} mV, {workers} runs at once")

        # search each corner, sweep tt and run the swing bench, each a chain of runs sharing the ngspice slots
        bench = Bench(args.netlist, args.bias, args.work, threading.BoundedSemaphore(workers), swing_min_mv,
                      schematic=args.schematic)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2 + 2 * len(corners)) as pool:
            swept = pool.submit(sweep, bench)
            direct = pool.submit(dc_tail, bench)
            searches = {(corner, logic): pool.submit(search, bench, corner, logic)
                        for logic in (False, True) for corner in corners}
            results = {corner: searches[corner, False].result() for corner in corners}
            for corner in corners:
                results[corner]["logic"] = searches[corner, True].result()["passing"]
            sweep_result = swept.result()
            tail_range = direct.result()

        # compare the search with the sweep at tt
        found = results["tt"]["passing"]
        ratio = agreement(found.frequency, sweep_result[0])
        check = (f"The search is checked at tt by one run of a different kind. Its clock is a sine of the same "
                 f"levels whose frequency rises from {SWEEP_START_HZ / 1e9:g} to {SWEEP_STOP_HZ / 1e9:g} GHz by "
                 f"{SWEEP_RISE_HZ / 1e9:g} GHz a cycle, simulated with time steps of at most "
                 f"{SWEEP_STEP_S * 1e12:.2f} ps, and its cycles are judged as above. It passes every cycle up to "
                 f"{sweep_result[0] / 1e9:.2f} GHz ({sweep_result[1]}), against {found.frequency / 1e9:.2f} GHz "
                 f"from the search ({found.run}), a ratio of {ratio:.3f}. The check fails when the ratio is "
                 f"beyond {SWEEP_TOLERANCE:g} either way, which a factor of two in the search cannot pass.")
        print(f"toggle: {check}")

        # hold the figures that sign-off does not simulate against their second methods
        methods = second_methods(results["tt"]["reference"], tail_range, library)
        for corner in corners:
            check_swing(results[corner]["passing"])
        for figure, measured, second, limit in methods:
            print(f"toggle: {figure} {measured} against {second} (limit {limit})")

        table = rows(results, sweep_result, args.netlist)
        os.makedirs(args.work, exist_ok=True)
        write_csv(table, os.path.join(args.work, "toggle.csv"))
        write_rst(table, os.path.join(args.work, "toggle.rst"), args.netlist, check, swing_min_mv, methods)
        print(f"toggle: wrote {args.work}/toggle.csv and toggle.rst")
        if args.record != "none":
            compared = compare_record(table, args.record)
            print(f"toggle: {compared} figures agree with {args.record} within {RECORD_TOLERANCE:.0%}")
    except (ToggleError, ngspice.NgspiceError, limits.LimitsError, cdl.CdlError, benches.BenchError) as error:
        print(f"toggle: {error}", file=sys.stderr)
        return 1
    print(f"toggle: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
