# Headroom and swing study

import argparse
import csv
import hashlib
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from characterize import limits, ngspice
from characterize.benches import BIAS_GUESS, CASCODE_GUESS, CONVERGENCE
from characterize.ngspice import Deck, NgspiceError

ROOT = Path(__file__).resolve().parent.parent
LATCH_TREE = ROOT / "characterize" / "latch_tree.sp"
LATCH_CELL = ROOT / "cells" / "sf_lat_1.cdl"
SPLIT_TREE = ROOT / "characterize" / "split_tree.sp"
SCAN_CELL = ROOT / "cells" / "sf_sdff_1.cdl"
LIMITS = ROOT / limits.LIMITS_FILE
BIAS_SCHEMATIC = ROOT / "cells" / "sf_bias.cdl"
EXTRACTED_BUFFER = ROOT / "build" / "extracted" / "sf_buf_1.spice"
CONFIG = "signoff/slipflop.toml"

TEMPERATURES = (-40, 27, 125, 150)
BAND_TEMPERATURES = (-40, 27, 125)
SUPPLIES = (2.375, 2.625)
PLAN_SUPPLY = 2.5
CORNERS = ("tt", "ss")
PHASES = ("clk-high", "clk-low")
SPLIT_TEMPERATURES = (-40, 125)
HALVES = ("d-on", "si-on")

CML_SWING = 0.30
ENABLE_HIGH = 1.2
TAIL_CURRENT = 0.5e-3
HBT = "npn13G2 Nx=1 le=0.9u we=0.07u"

FULL_SWITCH_RATIO = 99
FULL_SWITCH_FACTOR = 1.4
SATURATION_DROP = 0.01

# tree devices that the cell has and the study leaves out: the EN switches, and the slave of
# sf_sdff_1 beside its split master
CELL_ONLY = {"xmen", "xmenn"}
SLAVE = {"xrq", "xrq_n", "xqsd", "xqsd_n", "xqsh", "xqsh_n", "xqsc", "xqsc_n", "xmsc", "xmsm"}
SIZES = ("w", "l", "ng", "nx", "le", "we")

SINGLE = "single device"
EXTRACTED = "extracted sf_buf_1"
SCHEMATIC = "schematic latch tree"
SPLIT = "schematic split tree"
DERIVED = "derived"


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Limits:
    """Swing band and device limits of the specification, in V."""
    band: tuple
    vce: float
    vbc: float
    nmos: float


def read_limits(path=LIMITS):
    try:
        band = limits.band(path)
        devices = limits.devices(path)
    except limits.LimitsError as error:
        raise StudyError(str(error)) from None
    return Limits(band, devices["vce"], devices["vbc"], devices["nmos"])


@dataclass
class Row:
    run: str
    quantity: str
    value: float
    unit: str
    source: str
    limit: str = ""
    margin: float = None
    status: str = ""
    based_on: str = ""


@dataclass
class Tree:
    """Devices of one current tree, named by their ngspice paths and nodes; IDLE holds the paths
    of devices that carry no current by design, judged apart."""
    instance: str
    hbts: list = field(default_factory=list)
    stacks: list = field(default_factory=list)
    nmos: list = field(default_factory=list)
    outputs: tuple = ()
    idle: set = field(default_factory=set)


@dataclass(frozen=True)
class Hbt:
    path: str
    level: str
    collector: str
    base: str
    emitter: str


@dataclass(frozen=True)
class Stack:
    """A cascode from TOP to MIDDLE over a mirror to VEE, with select switches from MIDDLE to
    LOWER between them in a split tree. An idle stack carries no current and has no margins."""
    name: str
    top: str
    middle: str
    cascodes: tuple
    mirrors: tuple
    switches: tuple = ()
    lower: str = ""
    idle: bool = False


@dataclass(frozen=True)
class Nmos:
    path: str
    drain: str
    source: str


# figure names and probes

def vector_name(prefix, text):
    return prefix + "_" + re.sub(r"[^a-z0-9]", "_", text.lower())


def voltage_figures(nodes):
    names = {}
    for node in sorted(set(nodes) - {"0"}):
        name = vector_name("v", node)
        if name in names.values():
            raise StudyError(f"two nodes map to the figure name {name}")
        names[node] = name
    return names


def device_parameter(path, parameter):
    return f"@n.{path}.nsg13_lv_nmos[{parameter}]"


def probe_control(expressions):
    lines = ["op"]
    for name, expression in expressions.items():
        lines.append(f"let {name} = {expression}")
    names = list(expressions)
    for start in range(0, len(names), 8):
        lines.append("print " + " ".join(names[start:start + 8]))
    return "\n".join(lines)


def tree_probes(tree):
    nodes = set(tree.outputs)
    for hbt in tree.hbts:
        nodes |= {hbt.collector, hbt.base, hbt.emitter}
    for stack in tree.stacks:
        nodes |= {stack.top, stack.middle} | ({stack.lower} if stack.switches else set())
    for device in tree.nmos:
        nodes |= {device.drain, device.source}
    voltages = voltage_figures(nodes)
    expressions = {name: f"v({node})" for node, name in voltages.items()}
    for stack in tree.stacks:
        if stack.idle:
            continue
        for path in stack.cascodes + stack.switches + stack.mirrors:
            expressions[vector_name("vdss", path)] = device_parameter(path, "vdss")
        for path in stack.cascodes:
            expressions[vector_name("ids", path)] = device_parameter(path, "ids")
    return voltages, expressions


# tree figures

def node_voltage(figures, voltages, node):
    if node == "0":
        return 0.0
    try:
        return figures[voltages[node]]
    except KeyError:
        raise StudyError(f"no figure for node {node}") from None


def figure(figures, name):
    if name not in figures:
        raise StudyError(f"figure {name} is missing from the run")
    return figures[name]


def greatest(items, key):
    items = list(items)
    if not items:
        raise StudyError("nothing to pick the greatest from")
    return max(items, key=key)


def least(items, key):
    items = list(items)
    if not items:
        raise StudyError("nothing to pick the least from")
    return min(items, key=key)


def stack_margin(top, cascode_vdss, mirror_vdss, switch_vds=0.0):
    """What the stack top has above the cascode's and the mirror's VDSsat and a switch's drop."""
    return top - (cascode_vdss + switch_vds + mirror_vdss)


def judge_at_most(value, limit):
    margin = limit - value
    return margin, "pass" if margin >= 0 else "miss"


def judge_at_least(value, limit):
    margin = value - limit
    return margin, "pass" if margin >= 0 else "miss"


def judge_band(value, band):
    low, high = band
    margin = min(value - low, high - value)
    return margin, "in band" if margin >= 0 else "out of band"


def tree_results(tree, figures, voltages):
    def volt(node):
        return node_voltage(figures, voltages, node)

    results = {}
    hbts = []
    for hbt in tree.hbts:
        vbe = volt(hbt.base) - volt(hbt.emitter)
        vbc = volt(hbt.base) - volt(hbt.collector)
        vce = volt(hbt.collector) - volt(hbt.emitter)
        hbts.append((hbt, vbe, vbc, vce))

    # find each level's nodes and forward VBC
    for level in sorted({hbt.level for hbt in tree.hbts}):
        members = [item for item in hbts if item[0].level == level]
        conducting = greatest(members, key=lambda item: item[1])
        results[f"{level} base"] = volt(conducting[0].base)
        results[f"{level} emitter"] = volt(conducting[0].emitter)
        results[f"{level} VBC"] = greatest(members, key=lambda item: item[2])[2]
        results[f"{level} largest VCE"] = greatest(members, key=lambda item: item[3])[3]

    # measure the tail and follower stacks
    for stack in tree.stacks:
        top = volt(stack.top)
        middle = volt(stack.middle)
        lower = volt(stack.lower) if stack.switches else middle
        results[f"{stack.name} top"] = top
        if stack.switches:
            results[f"{stack.name} switch VDS"] = middle - lower
        if stack.idle:
            results[f"{stack.name} middle"] = middle
            continue
        cascode_vdss = greatest((figure(figures, vector_name("vdss", path))
                                 for path in stack.cascodes), key=float)
        mirror_vdss = greatest((figure(figures, vector_name("vdss", path))
                                for path in stack.mirrors), key=float)
        results[f"{stack.name} cascode VDSsat"] = cascode_vdss
        results[f"{stack.name} mirror VDSsat"] = mirror_vdss
        results[f"{stack.name} mirror VDS"] = lower
        if stack.switches:
            results[f"{stack.name} switch VDSsat"] = least(
                (figure(figures, vector_name("vdss", path)) for path in stack.switches), key=float)
        results[f"{stack.name} margin"] = stack_margin(top, cascode_vdss, mirror_vdss,
                                                       middle - lower)
        results[f"{stack.name} cascode margin"] = top - middle - cascode_vdss
        results[f"{stack.name} mirror margin"] = lower - mirror_vdss
        results[f"{stack.name} current"] = sum(abs(figure(figures, vector_name("ids", path)))
                                               for path in stack.cascodes)

    # pick the largest device voltages, of the idle devices apart
    groups = [("", False)] + ([("idle ", True)] if tree.idle else [])
    for label, idle in groups:
        widest = greatest((item for item in hbts if (item[0].path in tree.idle) == idle),
                          key=lambda item: item[3])
        results[f"{label}largest HBT VCE"] = widest[3]
        results[f"{label}largest HBT VCE device"] = widest[0].path
        nmos = greatest((device for device in tree.nmos if (device.path in tree.idle) == idle),
                        key=lambda device: abs(volt(device.drain) - volt(device.source)))
        results[f"{label}largest NMOS VDS"] = abs(volt(nmos.drain) - volt(nmos.source))
        results[f"{label}largest NMOS VDS device"] = nmos.path
    if tree.outputs:
        true, complement = tree.outputs
        results["swing"] = abs(volt(true) - volt(complement))
    return results


# extracted sf_buf_1

def parse_subckt(text, name):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    ports = None
    devices = []
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            devices.append((plain[0].lower(), plain[-1].lower(),
                            [node.lower() for node in plain[1:-1]]))
    if ports is None:
        raise StudyError(f"no .subckt {name} in the netlist")
    return ports, devices


def buffer_tree(text, instance, connections):
    ports, devices = parse_subckt(text, "sf_buf_1")
    missing = [port for port in ports if port not in connections]
    if missing:
        raise StudyError(f"sf_buf_1 port(s) {', '.join(missing)} have no test connection")

    def net(node):
        if node in connections:
            return connections[node]
        if node == "0":
            return "0"
        return f"{instance}.{node}"

    tree = Tree(instance=instance, outputs=(connections["z"], connections["z_n"]))
    nmos = []
    for name, model, nodes in devices:
        if model == "npn13g2":
            collector, base, emitter = (net(node) for node in nodes[:3])
            tree.hbts.append(Hbt(f"{instance}.{name}", "level 1", collector, base, emitter))
        elif model == "sg13_lv_nmos":
            drain, gate, source = (net(node) for node in nodes[:3])
            nmos.append((f"{instance}.{name}", drain, gate, source))
            tree.nmos.append(Nmos(f"{instance}.{name}", drain, source))
    if len(tree.hbts) != 2:
        raise StudyError(f"expected the two HBTs of the input pair, found {len(tree.hbts)}")
    emitters = {hbt.emitter for hbt in tree.hbts}
    if len(emitters) != 1:
        raise StudyError(f"the input pair has emitters on {sorted(emitters)}")
    top = emitters.pop()

    # find the cascode fingers on VCAS and the mirror fingers below them
    vcas = connections["vcas"]
    cascodes = [item for item in nmos if item[2] == vcas and top in (item[1], item[3])]
    if not cascodes:
        raise StudyError("no cascode finger between the tail node and the mirror")
    middles = {item[3] if item[1] == top else item[1] for item in cascodes}
    if len(middles) != 1:
        raise StudyError(f"cascode fingers end on several nodes {sorted(middles)}")
    middle = middles.pop()
    mirrors = [item for item in nmos if {item[1], item[3]} == {middle, "0"}]
    if not mirrors:
        raise StudyError("no mirror finger between the cascode and VEE")
    tree.stacks.append(Stack("tail", top, middle, tuple(item[0] for item in cascodes),
                             tuple(item[0] for item in mirrors)))
    return tree


BUFFER_CONNECTIONS = {"a": "a", "a_n": "a_n", "en": "en", "en_n": "en_n", "vbias": "vbias",
                      "vcas": "vcas", "z": "z", "z_n": "z_n", "vcc": "vcc", "vee": "0"}


def buffer_deck(name, corner, temperature, supply, netlist):
    text = Path(netlist).read_text()
    tree = buffer_tree(text, "xbuf", BUFFER_CONNECTIONS)
    ports, _ = parse_subckt(text, "sf_buf_1")
    voltages, expressions = tree_probes(tree)
    expressions.update(v_vbias="v(vbias)", v_vcas="v(vcas)")
    circuit = "\n".join(ngspice.model_lines(corner) + [
        CONVERGENCE,
        f".include {Path(netlist).resolve()}",
        f".include {BIAS_SCHEMATIC}",
        f".temp {temperature}",
        f"vcc vcc 0 {supply}",
        f"va a 0 {supply}",
        f"va_n a_n 0 {supply - CML_SWING:.4f}",
        f"ven en 0 {ENABLE_HIGH}",
        "ven_n en_n 0 0",
        "xbias vbias vcas vcc 0 sf_bias",
        "xbuf " + " ".join(BUFFER_CONNECTIONS[port] for port in ports) + " sf_buf_1",
    ])
    deck = Deck(name=name, circuit=circuit, control=probe_control(expressions),
                figures=tuple(expressions))
    return deck, tree, voltages


# schematic latch tree

def latch_tree(instance="xlatch"):
    def node(name):
        return f"{instance}.{name}" if name in ("data_e", "hold_e", "tail", "mid", "clk_shift",
                                                 "clk_shift_n", "follower_mid",
                                                 "follower_mid_n") else name

    hbts = [
        ("xqd", "level 1", "q_n", "d", "data_e"),
        ("xqd_n", "level 1", "q", "d_n", "data_e"),
        ("xqh", "level 1", "q_n", "hold", "hold_e"),
        ("xqh_n", "level 1", "q", "hold_n", "hold_e"),
        ("xqc", "level 2", "data_e", "clk_shift", "tail"),
        ("xqc_n", "level 2", "hold_e", "clk_shift_n", "tail"),
        ("xqf", "follower", "vcc", "clk", "clk_shift"),
        ("xqf_n", "follower", "vcc", "clk_n", "clk_shift_n"),
    ]
    stacks = [
        ("tail", "tail", "mid", "xmc", "xmm"),
        ("follower sink", "clk_shift", "follower_mid", "xmfc", "xmfm"),
        ("follower sink complement", "clk_shift_n", "follower_mid_n", "xmfc_n", "xmfm_n"),
    ]
    tree = Tree(instance=instance, outputs=("q", "q_n"))
    for name, level, collector, base, emitter in hbts:
        tree.hbts.append(Hbt(f"{instance}.{name}", level, node(collector), node(base),
                             node(emitter)))
    for name, top, middle, cascode, mirror in stacks:
        tree.stacks.append(Stack(name, node(top), node(middle), (f"{instance}.{cascode}",),
                                 (f"{instance}.{mirror}",)))
        tree.nmos.append(Nmos(f"{instance}.{cascode}", node(top), node(middle)))
        tree.nmos.append(Nmos(f"{instance}.{mirror}", node(middle), "0"))
    return tree


def device_sizes(text, name):
    """Model and size parameters of every device in subcircuit NAME, by lower-case device name."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    devices, inside, found = {}, False, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = found = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x"):
            plain = [word for word in words if "=" not in word]
            if len(plain) < 3:
                raise StudyError(f"{name}: device line {line.strip()!r} has no model")
            sizes = {}
            for word in words:
                key, _, value = word.partition("=")
                if value and key.lower() in SIZES:
                    sizes[key.lower()] = value.lower()
            devices[keyword] = (plain[-1].lower(), sizes)
    if not found:
        raise StudyError(f"no .subckt {name}")
    if not devices:
        raise StudyError(f"{name}: no devices")
    return devices


def tree_differences(tree_text, cell_text, tree_name="latch_tree", cell_name="sf_lat_1",
                     cell_only=CELL_ONLY):
    """Where a schematic study tree leaves its cell's devices, by device name (its role)."""
    tree = device_sizes(tree_text, tree_name)
    cell = device_sizes(cell_text, cell_name)
    label = tree_name.replace("_", " ")
    differences = []
    for name in sorted(set(tree) | (set(cell) - cell_only)):
        if name not in cell:
            differences.append(f"{name} is in the {label}, not in {cell_name}")
        elif name not in tree:
            differences.append(f"{name} of {cell_name} is missing from the {label}")
        elif tree[name] != cell[name]:
            differences.append(f"{name} is {tree[name]} in the {label}, {cell[name]} in {cell_name}")
    return differences


def split_differences(tree_text, cell_text):
    """Where the schematic split tree leaves the master of sf_sdff_1."""
    return tree_differences(tree_text, cell_text, "split_tree", "sf_sdff_1", CELL_ONLY | SLAVE)


def latch_deck(name, corner, temperature, supply, phase):
    tree = latch_tree()
    voltages, expressions = tree_probes(tree)
    expressions.update(v_vbias="v(vbias)", v_vcas="v(vcas)")
    high, low = f"{supply}", f"{supply - CML_SWING:.4f}"
    clock, clock_n = (high, low) if phase == "clk-high" else (low, high)
    circuit = "\n".join(ngspice.model_lines(corner) + [
        CONVERGENCE,
        f".include {LATCH_TREE}",
        f".include {BIAS_SCHEMATIC}",
        f".temp {temperature}",
        f"vcc vcc 0 {supply}",
        f"vd d 0 {high}",
        f"vd_n d_n 0 {low}",
        f"vhold hold 0 {high}",
        f"vhold_n hold_n 0 {low}",
        f"vclk clk 0 {clock}",
        f"vclk_n clk_n 0 {clock_n}",
        "xbias vbias vcas vcc 0 sf_bias",
        "xlatch d d_n hold hold_n clk clk_n q q_n vbias vcas vcc 0 latch_tree",
    ])
    deck = Deck(name=name, circuit=circuit, control=probe_control(expressions),
                figures=tuple(expressions))
    return deck, tree, voltages


# schematic split tree

SPLIT_PINS = ("d", "d_n", "si", "si_n", "hold", "hold_n", "clk", "clk_n", "se", "se_n", "m", "m_n",
              "vbias", "vcas", "vcc", "vee")
SPLIT_HALVES = {
    "d": ("mtaild", "mseld", "mmidd", "xmmcd", "xmmsd", "xmmmd"),
    "si": ("mtails", "msels", "mmids", "xmmcs", "xmmss", "xmmms"),
}


def split_tree(on, instance="xsplit"):
    """The master tree of sf_sdff_1 with half ON ("d" or "si") conducting and the other idle."""
    if on not in SPLIT_HALVES:
        raise StudyError(f"no half {on!r} in the split tree; the halves are {', '.join(SPLIT_HALVES)}")

    def node(name):
        return name if name in SPLIT_PINS else f"{instance}.{name}"

    hbts = [
        ("xqmh", 1, "m_n", "hold", "mhold", None),
        ("xqmh_n", 1, "m", "hold_n", "mhold", None),
        ("xqmd", 1, "m_n", "d", "mdata", "d"),
        ("xqmd_n", 1, "m", "d_n", "mdata", "d"),
        ("xqms", 1, "m_n", "si", "mscan", "si"),
        ("xqms_n", 1, "m", "si_n", "mscan", "si"),
        ("xqmcd", 2, "mdata", "clks_n", "mtaild", "d"),
        ("xqmcd_n", 2, "mhold", "clks", "mtaild", "d"),
        ("xqmcs", 2, "mscan", "clks_n", "mtails", "si"),
        ("xqmcs_n", 2, "mhold", "clks", "mtails", "si"),
        ("xqf", None, "vcc", "clk", "clks", None),
        ("xqf_n", None, "vcc", "clk_n", "clks_n", None),
    ]
    tree = Tree(instance=instance, outputs=("m", "m_n"))
    for name, level, collector, base, emitter, half in hbts:
        idle = half is not None and half != on
        if level is None:
            group = "follower"
        else:
            group = f"{'idle ' if idle else ''}level {level}"
        path = f"{instance}.{name}"
        tree.hbts.append(Hbt(path, group, node(collector), node(base), node(emitter)))
        if idle:
            tree.idle.add(path)

    # tail stacks, the off half's idle
    for half, (top, middle, lower, cascode, switch, mirror) in SPLIT_HALVES.items():
        idle = half != on
        paths = [f"{instance}.{name}" for name in (cascode, switch, mirror)]
        tree.stacks.append(Stack("idle tail" if idle else "tail", node(top), node(middle),
                                 (paths[0],), (paths[2],), (paths[1],), node(lower), idle))
        tree.nmos += [Nmos(paths[0], node(top), node(middle)),
                      Nmos(paths[1], node(middle), node(lower)),
                      Nmos(paths[2], node(lower), "0")]
        if idle:
            tree.idle |= set(paths)
    for name, top, middle, cascode, mirror in (
            ("follower sink", "clks", "fmid", "xmfc", "xmfm"),
            ("follower sink complement", "clks_n", "fmid_n", "xmfc_n", "xmfm_n")):
        paths = (f"{instance}.{cascode}", f"{instance}.{mirror}")
        tree.stacks.append(Stack(name, node(top), node(middle), (paths[0],), (paths[1],)))
        tree.nmos += [Nmos(paths[0], node(top), node(middle)), Nmos(paths[1], node(middle), "0")]
    return tree


def split_deck(name, corner, temperature, supply, phase, half):
    """The split tree with CLK at PHASE and half HALF ("d-on" or "si-on") selected."""
    on = half.removesuffix("-on")
    tree = split_tree(on)
    voltages, expressions = tree_probes(tree)
    expressions.update(v_vbias="v(vbias)", v_vcas="v(vcas)")
    high, low = f"{supply}", f"{supply - CML_SWING:.4f}"
    clock, clock_n = (high, low) if phase == "clk-high" else (low, high)
    select, select_n = (ENABLE_HIGH, 0) if on == "si" else (0, ENABLE_HIGH)
    circuit = "\n".join(ngspice.model_lines(corner) + [
        CONVERGENCE,
        f".include {SPLIT_TREE}",
        f".include {BIAS_SCHEMATIC}",
        f".temp {temperature}",
        f"vcc vcc 0 {supply}",
        f"vd d 0 {high}",
        f"vd_n d_n 0 {low}",
        f"vsi si 0 {high}",
        f"vsi_n si_n 0 {low}",
        f"vhold hold 0 {high}",
        f"vhold_n hold_n 0 {low}",
        f"vclk clk 0 {clock}",
        f"vclk_n clk_n 0 {clock_n}",
        f"vse se 0 {select}",
        f"vse_n se_n 0 {select_n}",
        "xbias vbias vcas vcc 0 sf_bias",
        "xsplit d d_n si si_n hold hold_n clk clk_n se se_n m m_n vbias vcas vcc 0 split_tree",
        # guesses that the operating point was seen to need beside the idle half's floating nodes
        f".nodeset v(vbias)={BIAS_GUESS} v(vcas)={CASCODE_GUESS}",
    ])
    deck = Deck(name=name, circuit=circuit, control=probe_control(expressions),
                figures=tuple(expressions))
    return deck, tree, voltages


# The select switch's drop in the split tree is checked against the switch alone, driven at the
# tree's current with its source on the tree's mirror drain, at one point of the study.
SWITCH_CHECK_RUN = "headroom/split/ss/2.375/-40/clk-high/d-on"
SWITCH_TOLERANCE = 0.02


def switch_check_deck(name, corner, temperature, source, current, sizes):
    """One select switch, gate on the CMOS high level, CURRENT forced into its drain."""
    circuit = "\n".join(ngspice.model_lines(corner) + [
        f".temp {temperature}",
        f"vgate gate 0 {ENABLE_HIGH}",
        f"vsource source 0 {source:.6f}",
        f"idrain 0 drain {current:.6e}",
        f"xswitch drain gate source 0 sg13_lv_nmos {sizes}",
    ])
    control = "\n".join(["op", "let drop = v(drain) - v(source)", "print drop"])
    return Deck(name=name, circuit=circuit, control=control, figures=("drop",))


def switch_sizes(text, device="xmmsd"):
    model, sizes = device_sizes(text, "split_tree").get(device, (None, None))
    if model != "sg13_lv_nmos":
        raise StudyError(f"the split tree has no sg13_lv_nmos {device}")
    return " ".join(f"{key}={sizes[key]}" for key in ("w", "l", "ng") if key in sizes)


def check_switch(rows, run, second, tolerance=SWITCH_TOLERANCE):
    """Judge the study's switch drop at RUN against the separate run's; a disagreement stops the study."""
    found = {row.quantity: row.value for row in rows if row.run == run}
    if "tail switch VDS" not in found:
        raise StudyError(f"{run}: no switch drop to check")
    first = found["tail switch VDS"]
    if not (first > 0 and second > 0):
        raise StudyError(f"{run}: switch drops {first} and {second} V are not both positive")
    difference = abs(first - second) / max(first, second)
    text = (f"switch drop {first * 1e3:.2f} mV in the tree, {second * 1e3:.2f} mV alone, "
            f"{difference:.2%} apart")
    if difference > tolerance:
        raise StudyError(f"{run}: {text}, beyond {tolerance:.0%}")
    return Row(run, "tail switch VDS, switch alone", second, "V", SPLIT,
               limit=f"within {tolerance:.0%} of the tree's", margin=tolerance - difference,
               status="agrees", based_on=text)


# single devices

def vbe_deck(name, corner, temperature):
    circuit = "\n".join(ngspice.model_lines(corner) + [
        f".temp {temperature}",
        f"iin 0 b {TAIL_CURRENT}",
        "vcb b c 0",
        f"xq c b 0 0 {HBT}",
    ])
    control = "\n".join([
        "op",
        "let vbe = v(b)",
        "let ic = i(vcb)",
        "let heating = v(xq.t)",
        "print vbe ic heating",
    ])
    return Deck(name=name, circuit=circuit, control=control,
                figures=("vbe", "ic", "heating"))


def switch_deck(name, corner, temperature):
    supply = PLAN_SUPPLY
    circuit = "\n".join(ngspice.model_lines(corner) + [
        f".temp {temperature}",
        f"vcc vcc 0 {supply}",
        "xr1 vcc l1 0 rppd w=1u l=2u",
        "xr2 vcc l2 0 rppd w=1u l=2u",
        "vc1 l1 c1 0",
        "vc2 l2 c2 0",
        f"vcm cm 0 {supply - CML_SWING / 2}",
        "vd d 0 0",
        "eb1 b1 cm d 0 0.5",
        "eb2 b2 cm d 0 -0.5",
        f"xq1 c1 b1 e 0 {HBT}",
        f"xq2 c2 b2 e 0 {HBT}",
        f"it e 0 {TAIL_CURRENT}",
    ])
    control = "\n".join([
        "dc vd 0 0.4 0.0005",
        "let ratio = i(vc1)/i(vc2)",
        f"meas dc full_switch when ratio={FULL_SWITCH_RATIO}",
        "let total = i(vc1) + i(vc2)",
        "meas dc total_current find total at=0.2",
    ])
    return Deck(name=name, circuit=circuit, control=control,
                figures=("full_switch", "total_current"))


def saturation_deck(name, corner, temperature, vbc_limit):
    # The base current of each device is trimmed by a fixed number of passes
    # so that IC is 0.5 mA at VBC = 0, then VBC is swept with that current held.
    devices = (("heated", ""), ("isothermal", " selft=0"))
    circuit = ngspice.model_lines(corner) + [f".temp {temperature}", "vx x 0 0"]
    control = ["let pass = 0", "while pass < 5", "op"]
    for label, extra in devices:
        circuit += [
            f"ib_{label} 0 b_{label} 0.8u",
            f"ec_{label} k_{label} 0 b_{label} x 1",
            f"vc_{label} k_{label} c_{label} 0",
            f"vs_{label} s_{label} 0 0",
            f"xq_{label} c_{label} b_{label} 0 s_{label} {HBT}{extra}",
        ]
        control += [f"let trim_{label} = @ib_{label}[dc] * {TAIL_CURRENT} / i(vc_{label})",
                    f"alter ib_{label} dc = trim_{label}"]
    control += ["let pass = pass + 1", "end", "op"]
    figures = []
    for label, _ in devices:
        control.append(f"let start_{label} = i(vc_{label})")
        figures.append(f"start_{label}")
    control.append("print " + " ".join(figures))
    control.append("dc vx 0 1.0 0.001")
    for label, _ in devices:
        control += [
            f"let ratio_{label} = i(vc_{label}) / i(vc_{label})[0]",
            f"meas dc vbc_{label} when ratio_{label}={1 - SATURATION_DROP}",
            f"meas dc vbe_{label} find v(b_{label}) when ratio_{label}={1 - SATURATION_DROP}",
            f"meas dc ratio_limit_{label} find ratio_{label} at={vbc_limit}",
            f"meas dc substrate_{label} find i(vs_{label}) at={vbc_limit}",
        ]
        figures += [f"vbc_{label}", f"vbe_{label}", f"ratio_limit_{label}",
                    f"substrate_{label}"]
    return Deck(name=name, circuit="\n".join(circuit), control="\n".join(control),
                figures=tuple(figures))


# derived figures

def saturation_limit(heated, isothermal):
    return min(heated, isothermal)


def swing_band(full_switch_hot, saturation_points):
    """Lower bound from the 99:1 voltages at 125 C, upper from saturation."""
    lower_run, lower_value = greatest(full_switch_hot.items(), key=lambda item: item[1])
    upper_run, upper_value = least(saturation_points.items(), key=lambda item: item[1])
    return (FULL_SWITCH_FACTOR * lower_value, lower_run), (upper_value, upper_run)


def worst(points, key=lambda item: item[1]):
    """Least (worst) margin over runs, as (run, value)."""
    return least(points.items(), key=key)


# the study

def check_current(value, expected, tolerance, what, run):
    if abs(value - expected) > tolerance * expected:
        raise StudyError(f"{run}: {what} is {value * 1e3:.4f} mA, not {expected * 1e3:.3f} mA")


def extract_buffer():
    print("headroom: signoff extract sf_buf_1", flush=True)
    result = subprocess.run(["signoff", "extract", CONFIG, "sf_buf_1"], cwd=ROOT,
                            capture_output=True, text=True)
    print(result.stdout.strip(), flush=True)
    if result.returncode != 0:
        raise StudyError(f"signoff extract failed ({result.returncode}): {result.stderr.strip()}")


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def build_decks(netlist, spec):
    decks = []
    studies = {}
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            decks.append(vbe_deck(f"headroom/vbe/{corner}/{temperature}", corner, temperature))
            decks.append(switch_deck(f"headroom/switch/{corner}/{temperature}", corner,
                                     temperature))
            decks.append(saturation_deck(f"headroom/saturation/{corner}/{temperature}", corner,
                                         temperature, spec.vbc))
    points = [(corner, supply) for corner in CORNERS for supply in SUPPLIES]
    for corner, supply in points:
        for temperature in TEMPERATURES:
            name = f"headroom/buffer/{corner}/{supply}/{temperature}"
            deck, tree, voltages = buffer_deck(name, corner, temperature, supply, netlist)
            decks.append(deck)
            studies[name] = (tree, voltages, EXTRACTED)
    for corner, supply in points + [("tt", PLAN_SUPPLY)]:
        for temperature in TEMPERATURES:
            for phase in PHASES:
                name = f"headroom/latch/{corner}/{supply}/{temperature}/{phase}"
                deck, tree, voltages = latch_deck(name, corner, temperature, supply, phase)
                decks.append(deck)
                studies[name] = (tree, voltages, SCHEMATIC)
    for corner, supply in points:
        for temperature in SPLIT_TEMPERATURES:
            for phase in PHASES:
                for half in HALVES:
                    name = f"headroom/split/{corner}/{supply}/{temperature}/{phase}/{half}"
                    deck, tree, voltages = split_deck(name, corner, temperature, supply, phase, half)
                    decks.append(deck)
                    studies[name] = (tree, voltages, SPLIT)
    return decks, studies


def tree_rows(name, results, source, figures, spec):
    rows = []
    volts = dict(unit="V", source=source)
    for quantity in ("level 1 emitter", "level 2 base", "level 2 emitter"):
        if quantity in results:
            rows.append(Row(name, quantity, results[quantity], **volts))
    rows.append(Row(name, "VBIAS", figure(figures, "v_vbias"), **volts))
    rows.append(Row(name, "VCAS", figure(figures, "v_vcas"), **volts))
    for level in ("level 1", "level 2", "idle level 1", "idle level 2"):
        key = f"{level} VBC"
        if key in results:
            margin, status = judge_at_most(results[key], spec.vbc)
            rows.append(Row(name, f"{level} forward VBC", results[key], limit=f"<= {spec.vbc}",
                            margin=margin, status=status, **volts))
    for part in ("top", "middle", "switch VDS"):
        if f"idle tail {part}" in results:
            rows.append(Row(name, f"idle tail {part}", results[f"idle tail {part}"], **volts))
    for stack in ("tail", "follower sink", "follower sink complement"):
        if f"{stack} top" not in results:
            continue
        for part in ("top", "cascode VDSsat", "mirror VDSsat", "mirror VDS", "switch VDS",
                     "switch VDSsat"):
            if f"{stack} {part}" in results:
                rows.append(Row(name, f"{stack} {part}", results[f"{stack} {part}"], **volts))
        for part in ("margin", "cascode margin", "mirror margin"):
            value = results[f"{stack} {part}"]
            rows.append(Row(name, f"{stack} {part}", value, limit=">= 0",
                            margin=value, status="pass" if value >= 0 else "miss", **volts))
        rows.append(Row(name, f"{stack} current", results[f"{stack} current"] * 1e3, "mA",
                        source))
    if "level 2 largest VCE" in results:
        rows.append(Row(name, "level 2 largest VCE", results["level 2 largest VCE"], **volts))
    margin, status = judge_at_most(results["largest HBT VCE"], spec.vce)
    rows.append(Row(name, "largest HBT VCE", results["largest HBT VCE"], limit=f"<= {spec.vce}",
                    margin=margin, status=status, based_on=results["largest HBT VCE device"],
                    **volts))
    margin, status = judge_at_most(results["largest NMOS VDS"], spec.nmos)
    rows.append(Row(name, "largest NMOS VDS", results["largest NMOS VDS"],
                    limit=f"<= {spec.nmos}", margin=margin, status=status,
                    based_on=results["largest NMOS VDS device"], **volts))
    if "idle largest HBT VCE" in results:
        for quantity, limit in (("idle largest HBT VCE", spec.vce), ("idle largest NMOS VDS", spec.nmos)):
            margin, status = judge_at_most(results[quantity], limit)
            rows.append(Row(name, quantity, results[quantity], limit=f"<= {limit}", margin=margin,
                            status=status, based_on=results[f"{quantity} device"], **volts))
    margin, status = judge_band(results["swing"], spec.band)
    rows.append(Row(name, "swing", results["swing"], limit=f"{spec.band[0]} to {spec.band[1]}",
                    margin=margin, status=status, **volts))
    return rows


def collect(decks, studies, results, spec):
    rows = []
    full_switch_hot = {}
    saturation_points = {}
    by_name = {deck.name: deck for deck in decks}
    for name, figures in results.items():
        for wanted in by_name[name].figures:
            if wanted not in figures:
                raise StudyError(f"{name}: figure {wanted} is missing")
        kind = name.split("/")[1]
        if kind == "vbe":
            check_current(figures["ic"], TAIL_CURRENT, 0.01, "collector current", name)
            rows.append(Row(name, "VBE", figures["vbe"], "V", SINGLE))
            rows.append(Row(name, "collector current", figures["ic"] * 1e3, "mA", SINGLE))
            rows.append(Row(name, "self-heating", figures["heating"], "K", SINGLE))
        elif kind == "switch":
            check_current(figures["total_current"], TAIL_CURRENT, 0.02, "pair current", name)
            rows.append(Row(name, "99:1 differential input", figures["full_switch"], "V",
                            SINGLE))
            temperature = int(name.split("/")[3])
            if temperature == 125:
                full_switch_hot[name] = figures["full_switch"]
        elif kind == "saturation":
            for label in ("heated", "isothermal"):
                check_current(figures[f"start_{label}"], TAIL_CURRENT, 0.001,
                              f"{label} collector current at VBC = 0", name)
                vbc = figures[f"vbc_{label}"]
                rows.append(Row(name, f"saturation VBC, {label}", vbc, "V", SINGLE))
                rows.append(Row(name, f"VCE at saturation VBC, {label}",
                                figures[f"vbe_{label}"] - vbc, "V", SINGLE))
                rows.append(Row(name, f"IC ratio at VBC {spec.vbc} V, {label}",
                                figures[f"ratio_limit_{label}"], "", SINGLE))
                rows.append(Row(name, f"substrate current at VBC {spec.vbc} V, {label}",
                                abs(figures[f"substrate_{label}"]) * 1e9, "nA", SINGLE))
            limit = saturation_limit(figures["vbc_heated"], figures["vbc_isothermal"])
            margin, status = judge_at_least(limit, spec.vbc)
            rows.append(Row(name, "saturation VBC", limit, "V", SINGLE,
                            limit=f">= {spec.vbc}", margin=margin,
                            status="supports" if status == "pass" else "below the VBC limit"))
            temperature = int(name.split("/")[3])
            if temperature in BAND_TEMPERATURES:
                saturation_points[name] = limit
        else:
            tree, voltages, source = studies[name]
            rows += tree_rows(name, tree_results(tree, figures, voltages), source, figures, spec)

    # bound the swing band
    (lower, lower_run), (upper, upper_run) = swing_band(full_switch_hot, saturation_points)
    margin, status = judge_at_most(lower, spec.band[0])
    rows.append(Row("headroom/band", "swing lower bound", lower, "V", DERIVED,
                    limit=f"<= spec {spec.band[0]}", margin=margin, status=status,
                    based_on=f"{FULL_SWITCH_FACTOR} x {lower_run}"))
    margin, status = judge_at_least(upper, spec.band[1])
    rows.append(Row("headroom/band", "swing upper bound", upper, "V", DERIVED,
                    limit=f">= spec {spec.band[1]}", margin=margin, status=status,
                    based_on=upper_run))
    margin, status = judge_at_least(min(upper, spec.vbc), spec.band[1])
    rows.append(Row("headroom/band", "swing upper bound with the device limit",
                    min(upper, spec.vbc), "V", DERIVED, limit=f">= spec {spec.band[1]}",
                    margin=margin, status=status, based_on=f"{upper_run} and {spec.vbc} V"))

    # pick the worst margins at the supply limits
    for source in (EXTRACTED, SCHEMATIC, SPLIT):
        judged = {}
        for row in rows:
            if (row.source == source and row.margin is not None and row.quantity != "swing"
                    and run_supply(row.run) in SUPPLIES):
                judged.setdefault(row.quantity, {})[row.run] = row.margin
        for quantity, points in judged.items():
            run, value = worst(points)
            label = quantity if quantity.endswith("margin") else f"{quantity} margin"
            rows.append(Row(run, f"worst {label}", value, "V", source,
                            status="pass" if value >= 0 else "miss",
                            based_on=f"least of {len(points)} runs"))
    return rows


def run_supply(name):
    return float(name.split("/")[3])


def run_switch_check(rows, studies, results, work):
    """Run the select switch alone at the check run's current and source, and judge the drop."""
    run = SWITCH_CHECK_RUN
    if run not in studies or run not in results:
        raise StudyError(f"{run}: the switch check needs this run of the study")
    tree, voltages, _ = studies[run]
    stack = next(stack for stack in tree.stacks if stack.name == "tail")
    source = node_voltage(results[run], voltages, stack.lower)
    current = abs(figure(results[run], vector_name("ids", stack.cascodes[0])))
    corner, temperature = run.split("/")[2], int(run.split("/")[4])
    deck = switch_check_deck("headroom/switch-check", corner, temperature, source, current,
                             switch_sizes(SPLIT_TREE.read_text()))
    second = ngspice.run(deck, work)["drop"]
    return check_switch(rows, run, second)


def write_rows(path, rows, inputs):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("# Generated by characterize/headroom.py; do not edit by hand.\n")
        for label, value in inputs.items():
            handle.write(f"# {label}: {value}\n")
        writer = csv.writer(handle)
        writer.writerow(["run", "quantity", "value", "unit", "source", "limit", "margin",
                         "status", "based_on"])
        for row in rows:
            margin = "" if row.margin is None else f"{row.margin:.4f}"
            writer.writerow([row.run, row.quantity, f"{row.value:.6g}", row.unit, row.source,
                             row.limit, margin, row.status, row.based_on])


def main(argv=None):
    parser = argparse.ArgumentParser(description="slipflop headroom and swing study")
    parser.add_argument("--out", default=str(ROOT / "doc" / "headroom_data.csv"))
    parser.add_argument("--work", default=str(ROOT / "build" / "headroom"))
    parser.add_argument("--workers", type=int, default=ngspice.default_workers())
    parser.add_argument("--netlist", default=str(EXTRACTED_BUFFER))
    parser.add_argument("--no-extract", action="store_true",
                        help="use the extracted netlist as it is")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        if not args.no_extract:
            extract_buffer()
        if not Path(args.netlist).is_file():
            raise StudyError(f"{args.netlist} is missing; run signoff extract first")
        spec = read_limits()

        # hold the schematic trees to their cells' devices
        differences = tree_differences(LATCH_TREE.read_text(), LATCH_CELL.read_text())
        if differences:
            raise StudyError("the latch tree has drifted from sf_lat_1: " + "; ".join(differences))
        differences = split_differences(SPLIT_TREE.read_text(), SCAN_CELL.read_text())
        if differences:
            raise StudyError("the split tree has drifted from sf_sdff_1: " + "; ".join(differences))

        inputs = {label: f"{shown(path)} sha256 {file_digest(path)}" for label, path in (
            ("extracted sf_buf_1", args.netlist),
            ("sf_bias schematic", BIAS_SCHEMATIC),
            ("latch tree", LATCH_TREE),
            ("sf_lat_1 schematic", LATCH_CELL),
            ("split tree", SPLIT_TREE),
            ("sf_sdff_1 schematic", SCAN_CELL),
            ("limits", LIMITS),
        )}
        inputs["band and device limits"] = (f"swing {spec.band[0]} to {spec.band[1]} V, "
                                            f"VCE {spec.vce} V, forward VBC {spec.vbc} V, "
                                            f"NMOS {spec.nmos} V")
        for label, value in inputs.items():
            print(f"headroom: {label}: {value}", flush=True)

        # run every deck
        decks, studies = build_decks(args.netlist, spec)
        print(f"headroom: {len(decks)} runs on {args.workers} workers", flush=True)
        results = ngspice.run_many(decks, args.work, workers=args.workers,
                                   report=lambda line: print(line, flush=True))

        # judge the figures, check the switch drop a second way, and write them
        rows = collect(decks, studies, results, spec)
        rows.append(run_switch_check(rows, studies, results, args.work))
        elapsed = time.monotonic() - start
        inputs["runs"] = f"{len(decks)} on {args.workers} workers, {elapsed:.0f} s"
        write_rows(args.out, rows, inputs)
    except (NgspiceError, StudyError, OSError) as error:
        print(f"headroom: failed: {error}", file=sys.stderr)
        return 1
    misses = [row for row in rows if row.status in ("miss", "out of band", "below the VBC limit")]
    print(f"headroom: wrote {len(rows)} figures to {args.out}, {len(misses)} outside a limit "
          f"or band, {elapsed:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
