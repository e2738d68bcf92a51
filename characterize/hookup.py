# Hook-up study of sf_bias

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import liberty, limits, ngspice
from .cells import CELLS, CMOS_HIGH, SWING

GENERATOR = "characterize/hookup.py"
CELL = "sf_dff_1"
BIAS = "sf_bias"
CORNERS = ("tt", "ss")

# group sizes tried
FANOUT = (1, 8, 32)
WAKE = (1, 2, 4, 8, 32)
RUNNING = 4
SEQUENCE_CELLS = 4

# enable stimulus
EVENT = 20e-9
EDGE = 100e-12
SKEW = 1e-9

# The mirror gates of a woken flip-flop charge through its weakly-on EN switch, which takes
# tens of nanoseconds at ss, so the runs last well beyond that and still bound the time step.
LENGTH = {"tt": 200e-9, "ss": 300e-9}
PRINT_STEP = 0.1e-9
MAX_STEP = 0.5e-9
FANOUT_LENGTH = 3e-9
FANOUT_STEP = 10e-12
FANOUT_SPAN = 1e-9

# measurement
WAKE_SHARE = 0.02
SETTLE_SPAN = 20e-9
BEFORE_SPAN = 8e-9
SETTLED_SHARE = 0.002
SETTLED_VOLTS = 0.5e-3
AWAKE_SHARE = 0.1
MIN_POINTS = 50
MAX_WORKERS = 3
DEFAULT_WORKERS = 2

# A disabled tree leaves its emitter node on leakage alone; allow the operating point more iterations.
OPTIONS = [".option itl1=1000", ".option method=gear"]

# A run whose time step collapses (seen at ss, in sf_bias's loop about a nanosecond after an EN
# edge) is repeated with a five times shorter greatest step, and if that collapses too (seen on the
# two-row cells, where sf_bias's error pair failed at the same moment), with a fifty times shorter
# one. Each repeat has a run name of its own, so the table shows which runs needed it.
RETRIES = ((0.1e-9, "_fine"), (0.01e-9, "_finer"))
RETRY_STEP, RETRY_SUFFIX = RETRIES[0]

ORDERS = {
    "together": ("wake", 0.0, 0.0),
    "wake_en_n_first": ("wake", SKEW, 0.0),
    "wake_en_first": ("wake", 0.0, SKEW),
    "sleep_en_first": ("sleep", 0.0, SKEW),
    "sleep_en_n_first": ("sleep", SKEW, 0.0),
}

COLUMNS = ["case", "corner", "vcc_v", "temp_c", "cells", "running", "order", "both_high_ns",
           "vbias_v", "vcas_v", "vbias_dip_mv", "vbias_rise_mv", "vcas_dip_mv", "tree_ua",
           "tree_shift_pct", "wake_ns", "swing_min_mv", "swing_max_mv", "in_band", "bit_kept", "run"]


class HookupError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


# corners and ports

def read_corners(names=CORNERS, path=limits.LIMITS_FILE):
    """Process, VCC and temperature of each named corner, as the limits file states them."""
    if not os.path.isfile(path):
        raise HookupError(f"{path}: no limits file")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise HookupError(f"{path}: {error}") from None
    stated = {entry.get("name"): entry for entry in data.get("corner", [])}
    corners = []
    for name in names:
        entry = stated.get(name)
        if entry is None:
            raise HookupError(f"{path}: no corner {name}")
        try:
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError):
            raise HookupError(f"{path}: corner {name} has no numeric vdd and temp") from None
        corners.append(Corner(name, entry.get("process", name), vdd, temp))
    return corners


def subckt_ports(path, cell):
    """Port names of CELL's .subckt line in a netlist, continuation lines included."""
    if not os.path.isfile(path):
        raise HookupError(f"{path} is missing; run make extract first")
    lines = Path(path).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            ports = [port for port in ports if "=" not in port]
            if not ports:
                raise HookupError(f"{path}: {cell} has no ports")
            return [port.upper() for port in ports]
    raise HookupError(f"{path}: no .subckt {cell}")


def instance(name, cell, ports, nodes):
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise HookupError(f"{cell}: no node for ports {', '.join(missing)}")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {cell}"


# decks

def step(start, end, when):
    """PWL text of one EDGE-long step from START to END at WHEN."""
    return f"pwl(0 {start:g} {when:.6e} {start:g} {when + EDGE:.6e} {end:g})"


def enable_sources(order):
    """EN and EN_N sources of the switching group, and how long both are high."""
    kind, en_delay, en_n_delay = ORDERS[order]
    if kind == "wake":
        lines = [f"ven_switch en_switch 0 {step(0.0, CMOS_HIGH, EVENT + en_delay)}",
                 f"ven_n_switch en_n_switch 0 {step(CMOS_HIGH, 0.0, EVENT + en_n_delay)}"]
        overlap = max(0.0, en_n_delay - en_delay)
    else:
        lines = [f"ven_switch en_switch 0 {step(CMOS_HIGH, 0.0, EVENT + en_delay)}",
                 f"ven_n_switch en_n_switch 0 {step(0.0, CMOS_HIGH, EVENT + en_n_delay)}"]
        overlap = max(0.0, en_delay - en_n_delay)
    return lines, overlap


def cell_lines(group, count, enable, cell_ports, vdd, held):
    """COUNT flip-flops named GROUP0 and up on shared inputs; HELD starts their masters at Q = 1."""
    lines, settings = [], []
    for index in range(count):
        name = f"{group}{index}"
        nodes = {"D": "d", "D_N": "d_n", "CLK": "clk", "CLK_N": "clk_n", "EN": enable[0], "EN_N": enable[1],
                 "VBIAS": "vbias", "VCAS": "vcas", "Q": f"q_{name}", "Q_N": f"q_n_{name}", "VCC": "vcc", "VEE": "0"}
        lines.append(instance(f"x{name}", CELL, cell_ports, nodes))
        settings += [f"v(x{name}.m)={vdd:g}", f"v(x{name}.m_n)={vdd - SWING:g}"]
    if settings and held:
        lines.append(f"{held} " + " ".join(settings))
    return lines


def circuit(corner, netlists, ports):
    """Models, netlists, supply, sf_bias and the shared CML inputs (D = 1, CLK = 1)."""
    bias_nodes = {"VBIAS": "vbias", "VCAS": "vcas", "VCC": "vcc", "VEE": "0"}
    return (ngspice.model_lines(corner.process)
            + [f".include {os.path.abspath(netlists[BIAS])}", f".include {os.path.abspath(netlists[CELL])}",
               f".temp {corner.temp:g}", f"vvcc vcc 0 {corner.vdd:g}",
               instance("xbias", BIAS, ports[BIAS], bias_nodes),
               f"vd d 0 {corner.vdd:g}", f"vd_n d_n 0 {corner.vdd - SWING:g}",
               f"vclk clk 0 {corner.vdd:g}", f"vclk_n clk_n 0 {corner.vdd - SWING:g}",
               f"ven_run en_run 0 {CMOS_HIGH:g}", "ven_n_run en_n_run 0 0"]
            + OPTIONS)


def tree_current(prefix, tree):
    left, right = tree
    return (f"(@q.{prefix}.{left.lower()}.qnpn13g2[ic]+@q.{prefix}.{right.lower()}.qnpn13g2[ic])*1e6")


FANOUT_VECTORS = ["v(vbias)", "v(vcas)", "v(vcc)", "v(q_on0)", "v(q_n_on0)", "tree_master", "tree_slave"]


def fanout_deck(corner, count, netlists, ports):
    """COUNT enabled flip-flops on one sf_bias, settled from held bits.

    A short transient from .ic stands in for the operating point, because an operating point
    can land the held master on its balanced state.
    """
    lines = circuit(corner, netlists, ports) + cell_lines("on", count, ("en_run", "en_n_run"), ports[CELL],
                                                         corner.vdd, ".ic")
    trees = CELLS[CELL]["trees"]
    saved = [f"@q.xon0.{device.lower()}.qnpn13g2[ic]" for tree in trees for device in tree]
    control = ["save " + " ".join(FANOUT_VECTORS[:5] + saved),
               f"tran {FANOUT_STEP:.3e} {FANOUT_LENGTH:.6e} 0 {FANOUT_STEP:.3e}",
               f"let tree_master = {tree_current('xon0', trees[0])}",
               f"let tree_slave = {tree_current('xon0', trees[1])}",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata wave.txt " + " ".join(FANOUT_VECTORS),
               "let points = length(time)", "print points"]
    return ngspice.Deck(name=f"hookup/{corner.name}/fanout{count}", circuit="\n".join(lines),
                        control="\n".join(control), figures=("points",))


def measure_fanout(wave, label):
    """Settled VBIAS, VCAS, least tree current and swing of the observed cell over the run's last span."""
    times = wave["time"]
    end = times[-1]
    start = end - FANOUT_SPAN
    figures = {}
    for name, limit in (("v(vbias)", SETTLED_VOLTS), ("v(vcas)", SETTLED_VOLTS), ("v(vcc)", SETTLED_VOLTS),
                        ("v(q_on0)", SETTLED_VOLTS), ("v(q_n_on0)", SETTLED_VOLTS)):
        figures[name] = settled(times, wave[name], start, end, limit, f"{label}: {name}")
    for name in ("tree_master", "tree_slave"):
        last = inside(times, wave[name], start, end)
        if not last:
            raise HookupError(f"{label}: no points in the last {FANOUT_SPAN * 1e9:g} ns")
        figures[name] = settled(times, wave[name], start, end, SETTLED_SHARE * abs(last[-1]), f"{label}: {name}")
    apart = figures["v(q_on0)"] - figures["v(q_n_on0)"]
    if abs(apart) < SWING / 2:
        raise HookupError(f"{label}: the outputs are {abs(apart) * 1e3:.1f} mV apart, so the cell holds no bit")
    figures["swing"] = (figures["v(vcc)"] - min(figures["v(q_on0)"], figures["v(q_n_on0)"])) * 1e3
    figures["tree"] = min(figures["tree_master"], figures["tree_slave"])
    return figures


WAVE_VECTORS = ["v(vbias)", "v(vcas)", "v(vcc)", "v(en_switch)", "v(en_n_switch)", "v(q_run0)", "v(q_n_run0)",
                "tree_master", "tree_slave"]


def event_deck(corner, order, count, running, netlists, ports):
    """Transient of COUNT flip-flops switched in ORDER while RUNNING others stay on."""
    kind = ORDERS[order][0]
    sources, overlap = enable_sources(order)
    lines = circuit(corner, netlists, ports) + sources
    lines += cell_lines("run", running, ("en_run", "en_n_run"), ports[CELL], corner.vdd, ".ic")
    lines += cell_lines("switch", count, ("en_switch", "en_n_switch"), ports[CELL], corner.vdd,
                        ".nodeset" if kind == "sleep" else None)
    trees = CELLS[CELL]["trees"]
    saved = [f"@q.xswitch0.{device.lower()}.qnpn13g2[ic]" for tree in trees for device in tree]
    control = ["save " + " ".join(WAVE_VECTORS[:7] + saved),
               f"tran {PRINT_STEP:.3e} {LENGTH[corner.name]:.6e} 0 {MAX_STEP:.3e}",
               f"let tree_master = {tree_current('xswitch0', trees[0])}",
               f"let tree_slave = {tree_current('xswitch0', trees[1])}",
               "set wr_singlescale", "set wr_vecnames",
               "wrdata wave.txt " + " ".join(WAVE_VECTORS),
               "let points = length(time)", "print points"]
    name = f"hookup/{corner.name}/{order}{count}"
    return ngspice.Deck(name=name, circuit="\n".join(lines), control="\n".join(control),
                        figures=("points",)), overlap


# waveforms

def read_wave(path, names=WAVE_VECTORS):
    """Columns of a wrdata file by vector name; a missing, short, ragged or garbled file fails."""
    try:
        wave = liberty.read_wave(path)
    except liberty.CharacterisationError as error:
        raise HookupError(str(error)) from None
    missing = [name for name in names if name not in wave.columns]
    if missing:
        raise HookupError(f"{path}: no vector {', '.join(missing)}")
    times = wave.time
    if len(times) < MIN_POINTS:
        raise HookupError(f"{path}: {len(times)} points, fewer than {MIN_POINTS}")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise HookupError(f"{path}: time does not rise")
    return wave.columns


def load_wave(work, name, figures, names=WAVE_VECTORS):
    """The waveform of run NAME, which must hold exactly the points that ngspice printed."""
    wave = read_wave(Path(work) / name / "wave.txt", names)
    printed = figures.get("points")
    if printed != len(wave["time"]):
        raise HookupError(f"{name}: ngspice printed {printed} points but the waveform holds {len(wave['time'])}")
    return wave


def saved_figures(work, deck):
    """Figures of an earlier run of DECK, judged again from the output it left in its run folder."""
    folder = ngspice.run_folder(work, deck.name)
    try:
        text = (folder / "deck.sp").read_text()
        output = (folder / "ngspice.out").read_text(errors="replace")
        errors = (folder / "ngspice.err").read_text(errors="replace")
    except OSError as error:
        raise HookupError(f"{deck.name}: no earlier run to measure ({error})") from None
    if text != ngspice.deck_text(deck):
        raise HookupError(f"{deck.name}: the earlier run used another deck")
    ngspice.check_output(errors + "\n" + output, run=deck.name)
    return ngspice.parse_figures(output, deck.figures, run=deck.name)


def retried(deck, level=0):
    """DECK with the shorter greatest step of repeat LEVEL, under a run name of its own."""
    step = f" 0 {MAX_STEP:.3e}"
    if deck.control.count(step) != 1:
        raise HookupError(f"{deck.name}: no single transient with a {MAX_STEP:.3e} s greatest step to repeat")
    shorter, suffix = RETRIES[level]
    return ngspice.Deck(name=f"{deck.name}{suffix}", circuit=deck.circuit,
                        control=deck.control.replace(step, f" 0 {shorter:.3e}"), figures=deck.figures,
                        points=deck.points, timeout=deck.timeout)


def stopped_short(work, name):
    folder = ngspice.run_folder(work, name)
    try:
        text = (folder / "ngspice.err").read_text(errors="replace") + (folder / "ngspice.out").read_text(errors="replace")
    except OSError:
        return False
    return "timestep too small" in text.lower()


def run_one(deck, work):
    """Figures and run name of DECK, repeated with each finer step while its time step collapses."""
    attempt = deck
    for level in range(len(RETRIES) + 1):
        try:
            return ngspice.run(attempt, work), attempt.name
        except ngspice.NgspiceError:
            if level == len(RETRIES) or not stopped_short(work, attempt.name):
                raise
        attempt = retried(deck, level)


def earlier_run(work, deck):
    """Figures and run name of an earlier run of DECK, or of the repeat that ran after it stopped short."""
    attempt = deck
    for level in range(len(RETRIES) + 1):
        try:
            return saved_figures(work, attempt), attempt.name
        except ngspice.NgspiceError:
            if level == len(RETRIES) or not stopped_short(work, attempt.name):
                raise
        attempt = retried(deck, level)


def run_all(decks, work, workers):
    """Run DECKS, WORKERS at a time with one ngspice thread each; figures and run name by deck name."""
    results = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(run_one, deck, work): deck.name for deck in decks}
        try:
            for future in concurrent.futures.as_completed(pending):
                figures, name = future.result()
                results[pending[future]] = (figures, name)
                print(f"hookup: {name} done ({len(results)} of {len(decks)})", flush=True)
        except BaseException:
            for future in pending:
                future.cancel()
            raise
    return results


def inside(times, values, start, end):
    return [value for when, value in zip(times, values) if start <= when <= end]


def settled(times, values, start, end, limit, label):
    """Mean over START to END of a level that moves by at most LIMIT."""
    samples = inside(times, values, start, end)
    if len(samples) < 2:
        raise HookupError(f"{label}: fewer than two points from {start * 1e9:g} to {end * 1e9:g} ns")
    spread = max(samples) - min(samples)
    if not spread <= limit:
        raise HookupError(f"{label}: still moving by {spread:.4g} from {start * 1e9:g} to {end * 1e9:g} ns "
                          f"(limit {limit:.4g})")
    return sum(samples) / len(samples)


def crossing(times, values, level, start, label):
    """First time after START that VALUES crosses LEVEL."""
    for index in range(1, len(times)):
        if times[index] < start:
            continue
        first, second = values[index - 1] - level, values[index] - level
        if first == 0:
            return times[index - 1]
        if first * second < 0 or second == 0:
            return times[index - 1] + (times[index] - times[index - 1]) * first / (first - second)
    raise HookupError(f"{label}: never crosses {level:g} after {start * 1e9:g} ns")


def wake_time(times, current, edge, label, share=WAKE_SHARE, floor=None):
    """Time from EDGE until CURRENT stays within SHARE of its settled final value."""
    end = times[-1]
    last = inside(times, current, end - SETTLE_SPAN, end)
    if not last:
        raise HookupError(f"{label}: no points in the last {SETTLE_SPAN * 1e9:g} ns")
    final = settled(times, current, end - SETTLE_SPAN, end, SETTLED_SHARE * abs(last[-1]), f"{label}: final level")
    if floor is not None and not final >= floor:
        raise HookupError(f"{label}: settles at {final:.4g} uA, below {floor:.4g} uA, so the cell did not wake")
    outside = None
    for when, value in zip(times, current):
        if when >= edge and abs(value - final) > share * abs(final):
            outside = when
    if outside is None:
        raise HookupError(f"{label}: never outside {share:.0%} of {final:.4g} after the edge, so no wake was seen")
    return outside - edge, final


def later(values, label):
    """The greater of two or more measured times."""
    values = list(values)
    if not values or any(not isinstance(value, float) or not math.isfinite(value) for value in values):
        raise HookupError(f"{label}: {values} are not all numbers")
    return max(values)


def in_band(least, greatest, band):
    return band[0] <= least and greatest <= band[1]


@dataclass
class Event:
    vbias: float
    vcas: float
    vbias_dip: float
    vbias_rise: float
    vcas_dip: float
    swing_min: float
    swing_max: float
    kept: bool = True
    wake: float = None
    tree: float = None


def measure_event(wave, kind, label, tail_floor):
    """Figures of one switching event: levels before it, bias excursions, running swing and wake time."""
    times = wave["time"]
    before = (EVENT - BEFORE_SPAN, EVENT)
    after = (EVENT, times[-1])

    # take the levels before the event
    vbias = settled(times, wave["v(vbias)"], *before, SETTLED_VOLTS, f"{label}: VBIAS before the event")
    vcas = settled(times, wave["v(vcas)"], *before, SETTLED_VOLTS, f"{label}: VCAS before the event")
    true = settled(times, wave["v(q_run0)"], *before, SETTLED_VOLTS, f"{label}: running Q before the event")
    complement = settled(times, wave["v(q_n_run0)"], *before, SETTLED_VOLTS,
                         f"{label}: running Q_N before the event")
    if abs(true - complement) < SWING / 2:
        raise HookupError(f"{label}: the running cell's outputs are {abs(true - complement) * 1e3:.1f} mV apart "
                          "before the event, so it holds no bit")
    low = "v(q_n_run0)" if complement < true else "v(q_run0)"

    # measure the excursions after it
    swing = [(supply - output) * 1e3 for supply, output in zip(wave["v(vcc)"], wave[low])]
    swings = inside(times, swing, *after)
    vbias_after = inside(times, wave["v(vbias)"], *after)
    vcas_after = inside(times, wave["v(vcas)"], *after)
    if len(swings) < 2:
        raise HookupError(f"{label}: no points after the event")

    # check the running cell's bit at the end
    end = (times[-1] - SETTLE_SPAN, times[-1])
    true_end = settled(times, wave["v(q_run0)"], *end, SETTLED_VOLTS, f"{label}: running Q at the end")
    complement_end = settled(times, wave["v(q_n_run0)"], *end, SETTLED_VOLTS, f"{label}: running Q_N at the end")
    kept = abs(true_end - complement_end) >= SWING / 2 and (complement_end < true_end) == (complement < true)

    event = Event(vbias=vbias, vcas=vcas, vbias_dip=(vbias - min(vbias_after)) * 1e3,
                  vbias_rise=(max(vbias_after) - vbias) * 1e3, vcas_dip=(vcas - min(vcas_after)) * 1e3,
                  swing_min=min(swings), swing_max=max(swings), kept=kept)
    if kind != "wake":
        return event

    # time the wake from the EN edge, the later of the two trees
    edge = crossing(times, wave["v(en_switch)"], CMOS_HIGH / 2, EVENT - EDGE, f"{label}: EN")
    found = [wake_time(times, wave[name], edge, f"{label}: {name}", floor=AWAKE_SHARE * tail_floor)
             for name in ("tree_master", "tree_slave")]
    event.wake = later([found[0][0], found[1][0]], f"{label}: wake times")
    event.tree = found[0][1]
    return event


# judging

def largest_group(passed):
    """Largest group size whose run and every smaller run tried kept the running cells in band; 0 if none."""
    if not passed:
        raise HookupError("no wake runs to judge")
    largest = 0
    for count in sorted(passed):
        if not passed[count]:
            break
        largest = count
    return largest


def worse_order(first, second):
    """Of two (name, Event) orders, the one with the lower least swing, or the deeper VBIAS dip on a tie."""
    (first_name, first_event), (second_name, second_event) = first, second
    if first_event.swing_min != second_event.swing_min:
        return first_name if first_event.swing_min < second_event.swing_min else second_name
    if first_event.vbias_dip != second_event.vbias_dip:
        return first_name if first_event.vbias_dip > second_event.vbias_dip else second_name
    raise HookupError(f"{first_name} and {second_name} give the same figures, so neither order is worse")


def fanout_rows(corner, found, band, tails):
    """Rows of the fan-out case, each against the one-cell run."""
    if 1 not in found:
        raise HookupError(f"{corner.name}: the fan-out needs the one-cell run")
    reference = found[1]["tree"]
    rows = []
    for count in sorted(found):
        figures = found[count]
        tree = figures["tree"]
        swing = figures["swing"]
        passed = band[0] * 1e3 <= swing <= band[1] * 1e3 and tails[0] <= tree <= tails[1]
        # leave the one-cell run's shifts empty, since it is their reference
        shifts = {"vbias_dip_mv": (found[1]["v(vbias)"] - figures["v(vbias)"]) * 1e3,
                  "vcas_dip_mv": (found[1]["v(vcas)"] - figures["v(vcas)"]) * 1e3,
                  "tree_shift_pct": (tree / reference - 1) * 100}
        if count == 1:
            shifts = dict.fromkeys(shifts, "")
        rows.append({"case": "fanout", "cells": count, "vbias_v": figures["v(vbias)"],
                     "vcas_v": figures["v(vcas)"], "tree_ua": tree, **shifts,
                     "swing_min_mv": swing, "swing_max_mv": swing, "in_band": "yes" if passed else "no",
                     "run": figures.get("run", f"hookup/{corner.name}/fanout{count}")})
    return rows


def event_row(case, order, count, running, overlap, event, band, run):
    return {"case": case, "cells": count, "running": running, "order": order, "both_high_ns": overlap * 1e9,
            "vbias_v": event.vbias, "vcas_v": event.vcas, "vbias_dip_mv": event.vbias_dip,
            "vbias_rise_mv": event.vbias_rise, "vcas_dip_mv": event.vcas_dip,
            "tree_ua": event.tree if event.tree is not None else "",
            "wake_ns": event.wake * 1e9 if event.wake is not None else "",
            "swing_min_mv": event.swing_min, "swing_max_mv": event.swing_max,
            "in_band": "yes" if in_band(event.swing_min, event.swing_max, (band[0] * 1e3, band[1] * 1e3)) else "no",
            "bit_kept": "yes" if event.kept else "no", "run": run}


# output

def write_csv(rows, path, netlists):
    today = datetime.date.today().isoformat()
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {GENERATOR} (make hookup) on {today} from {netlists[BIAS]} and "
                     f"{netlists[CELL]}; do not edit by hand.\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.4f}" if isinstance(value, float) else value)
                             for key, value in row.items()})


def summary_rows(rows, worse):
    """A row for the largest wake group of each corner and one for each worse order."""
    result = []
    for corner in dict.fromkeys(row["corner"] for row in rows):
        passed = {row["cells"]: row["in_band"] == "yes" for row in rows
                  if row["corner"] == corner and row["case"] == "wake"}
        result.append({"case": "wake_limit", "corner": corner, "cells": largest_group(passed), "running": RUNNING})
        for order in worse.get(corner, []):
            result.append({"case": "worse_order", "corner": corner, "cells": "", "order": order})
    return result


def summary_line(row):
    """The progress line of a summary row; a wake limit may be 0 cells."""
    if row["case"] == "wake_limit":
        return f"hookup: {row['corner']} wake_limit: {row['cells']} cells"
    return f"hookup: {row['corner']} worse_order: {row['order']}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"{BIAS} feeding {CELL}: fan-out, wake-up and EN sequencing")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--corners", default=" ".join(CORNERS))
    parser.add_argument("--work", default="build/hookup")
    parser.add_argument("--out", default="doc/hookup.csv")
    parser.add_argument("--limits", default=limits.LIMITS_FILE)
    parser.add_argument("--workers", type=int, default=DEFAULT_WORKERS)
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the runs already in --work without running ngspice")
    parser.add_argument("--reuse", action="store_true",
                        help="take the runs in --work whose deck is unchanged and run only the others")
    args = parser.parse_args(argv)

    if not 1 <= args.workers <= MAX_WORKERS:
        print(f"hookup: {args.workers} workers, allowed 1 to {MAX_WORKERS}", file=sys.stderr)
        return 1
    started = time.monotonic()
    try:
        corners = read_corners(args.corners.split(), args.limits)
        band = limits.band(args.limits)
        tails = (limits.bound("tail_min", args.limits), limits.bound("tail_max", args.limits))
        netlists = {cell: args.netlists.format(cell=cell) for cell in (BIAS, CELL)}
        ports = {cell: subckt_ports(path, cell) for cell, path in netlists.items()}

        # build every run
        decks, plans = [], []
        for corner in corners:
            for count in FANOUT:
                decks.append(fanout_deck(corner, count, netlists, ports))
            for count in WAKE:
                deck, overlap = event_deck(corner, "together", count, RUNNING, netlists, ports)
                decks.append(deck)
                plans.append((corner, "wake", "together", count, overlap, deck.name))
            for order in ORDERS:
                if order == "together":
                    continue
                deck, overlap = event_deck(corner, order, SEQUENCE_CELLS, RUNNING, netlists, ports)
                decks.append(deck)
                plans.append((corner, "sequence", order, SEQUENCE_CELLS, overlap, deck.name))
        print(f"hookup: {len(decks)} runs of {BIAS} feeding {CELL} at {', '.join(c.name for c in corners)}, "
              f"{args.workers} at a time; band {band[0] * 1e3:g} to {band[1] * 1e3:g} mV")
        # start the largest circuits first, so that no long run is left alone at the end
        sizes = {deck.name: sum(line.endswith(f" {CELL}") for line in deck.circuit.splitlines()) for deck in decks}
        decks.sort(key=lambda deck: (-sizes[deck.name], "/ss/" not in deck.name))
        results = {}
        if args.measure_only or args.reuse:
            for deck in decks:
                try:
                    results[deck.name] = earlier_run(args.work, deck)
                except (HookupError, ngspice.NgspiceError):
                    if args.measure_only:
                        raise
            print(f"hookup: {len(results)} runs taken from {args.work} unchanged")
        fresh = [deck for deck in decks if deck.name not in results]
        results.update(run_all(fresh, args.work, args.workers))

        # measure and judge
        rows, worse = [], {}
        for corner in corners:
            found = {}
            for count in FANOUT:
                name = f"hookup/{corner.name}/fanout{count}"
                figures, folder = results[name]
                found[count] = measure_fanout(load_wave(args.work, folder, figures, FANOUT_VECTORS), folder)
                found[count]["run"] = folder
            corner_rows = fanout_rows(corner, found, band, tails)
            events = {}
            for plan_corner, case, order, count, overlap, name in plans:
                if plan_corner != corner:
                    continue
                figures, folder = results[name]
                event = measure_event(load_wave(args.work, folder, figures), ORDERS[order][0], folder, tails[0])
                events[order, count] = event
                corner_rows.append(event_row(case, order, count, RUNNING, overlap, event, band, folder))
            for kind in ("wake", "sleep"):
                pair = [(order, events[order, SEQUENCE_CELLS]) for order in ORDERS
                        if order != "together" and ORDERS[order][0] == kind]
                worse.setdefault(corner.name, []).append(worse_order(*pair))
            for row in corner_rows:
                row.update(corner=corner.name, vcc_v=corner.vdd, temp_c=corner.temp)
                print(f"hookup: {row['run']}: " + ", ".join(f"{key} {row[key]:.4g}" if isinstance(row[key], float)
                                                           else f"{key} {row[key]}" for key in COLUMNS[4:20]
                                                           if row.get(key) not in (None, "")))
            rows += corner_rows
        rows += summary_rows(rows, worse)
        for row in rows:
            if row["case"] in ("wake_limit", "worse_order"):
                print(summary_line(row))
        write_csv(rows, args.out, netlists)
        print(f"hookup: wrote {args.out}")
    except (HookupError, ngspice.NgspiceError, limits.LimitsError, OSError) as error:
        print(f"hookup: {error}", file=sys.stderr)
        return 1
    print(f"hookup: done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
