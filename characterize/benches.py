# Benches run by signoff, one small deck a cell copy

import argparse
import os
import sys

from slipflop import cdl

from . import ngspice
from .cells import CELLS, CMOS_HIGH, SWING, states

SUPPLY_PORTS = {"VCC": "vcc", "VEE": "0", "VBIAS": "vbias", "VCAS": "vcas"}

# held only while the transient starts, so one pair of values serves every supply
HELD_HIGH = 2.5
HELD_LOW = 2.2

# A copy with a stored bit runs a short transient from its held bits (.ic), because a DC
# operating point of a latch in hold can land on its unstable balance point.
SETTLE = ["tran 2p 300p", "let last = length(time) - 1"]

BIAS_NETLIST = "build/extracted/sf_bias.spice"

# A disabled tree leaves its emitter and tail nodes on leakage alone, and the default 100
# operating-point iterations were seen to run out on one such copy at ff; allow more.
CONVERGENCE = ".option itl1=1000"


class BenchError(ValueError):
    pass


def _copy(cell, schematic, index, state, enabled, vee="0"):
    """Lines for one copy of the cell in one state; return lines, its port map and whether it holds bits."""
    roles = CELLS[cell]
    nodes = {}
    lines = [f"* copy {index}: " + ", ".join(f"{k}={v}" for k, v in state.items())
             + (", enabled" if enabled else ", disabled")]
    for true, complement in roles["inputs"]:
        high = f"{true.lower()}_{index}"
        low = f"{complement.lower()}_{index}"
        nodes[true], nodes[complement] = high, low
        level = "{vdd}" if state[true] else f"{{vdd-{SWING}}}"
        other = f"{{vdd-{SWING}}}" if state[true] else "{vdd}"
        lines.append(f"v{high} {high} 0 {level}")
        lines.append(f"v{low} {low} 0 {other}")
    for true, complement in roles["outputs"]:
        nodes[true] = f"{true.lower()}_{index}"
        nodes[complement] = f"{complement.lower()}_{index}"
    on, off = roles["enable"]
    nodes[on] = "en_on" if enabled else "en_off"
    nodes[off] = "en_n_on" if enabled else "en_n_off"
    for port, node in SUPPLY_PORTS.items():
        nodes[port] = node
    nodes["VCC"] = f"vcc_{index}"
    nodes["VEE"] = vee
    lines.append(f"vcc_{index} vcc_{index} 0 {{vdd}}")
    missing = [port for port in schematic.ports if port not in nodes]
    if missing:
        raise BenchError(f"{cell}: no role for ports {', '.join(missing)}")
    lines.append(f"xdut{index} " + " ".join(nodes[port] for port in schematic.ports) + f" {cell}")

    # a stored bit becomes an initial condition on the pair that holds it
    settings = []
    for bit, ((true, complement), _) in roles.get("stored", {}).items():
        if bit not in state:
            continue
        high, low = (true, complement) if state[bit] else (complement, true)
        for node, value in ((high, HELD_HIGH), (low, HELD_LOW)):
            target = nodes[node] if node in nodes else f"xdut{index}.{node.lower()}"
            settings.append(f"v({target})={value}")
    if settings:
        lines.append(".ic " + " ".join(settings))
    return lines, nodes, bool(settings)


def _net(nodes, prefix, net):
    if net in nodes:
        return "0" if nodes[net] == "0" else f"v({nodes[net]})"
    return f"v({prefix}.{net.lower()})"


def _sources():
    return [f"ven_on en_on 0 {CMOS_HIGH}", "ven_n_on en_n_on 0 0",
            "ven_off en_off 0 0", f"ven_n_off en_n_off 0 {CMOS_HIGH}",
            "vcc vcc 0 {vdd}", "xbias vbias vcas vcc 0 sf_bias"]


def _pick(name, expressions, pick, transient=True):
    """Control lines that gather each expression's final value into a vector and pick its extreme.

    Device currents (@...) and operating-point values are single numbers already; node
    expressions of a transient are vectors and give their last element.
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


# figure names of each kind, and how copies combine
FIGURES = {
    "limits": {"hbt_vce_max": max, "hbt_vbc_max": max, "hbt_ic_max": max,
               "nmos_vgs_max": max, "nmos_vgd_max": max, "nmos_vds_max": max},
    "swing": {"swing_min": min, "swing_max": max, "tail_min": min, "tail_max": max, "power": max},
    "disabled": {"disabled_current": max},
}


def copies(kind, cell):
    """The copies a bench of KIND runs for CELL: (state, enabled), or None for the bias alone."""
    roles = CELLS[cell]
    if roles.get("bias"):
        if kind != "limits":
            raise BenchError(f"{cell} has no {kind} bench")
        return [None]
    if kind == "limits":
        return [(state, True) for state in states(cell)] + [(state, False) for state in states(cell, stored=False)]
    if kind == "swing":
        return [(state, True) for state in states(cell)]
    if kind == "disabled":
        return [(state, False) for state in states(cell, stored=False)]
    raise BenchError(f"no bench kind {kind!r}; the kinds are {', '.join(FIGURES)}")


def copy_deck(kind, cell, schematic, copy):
    """Circuit and control text for one copy; the circuit lacks models and netlists."""
    body = []
    held = False
    vee = "vee_cell" if kind == "swing" else "0"
    if kind == "swing":
        body.append("vvee_cell vee_cell 0 {vee_offset}")
    if copy is None:
        nodes, prefix = dict(SUPPLY_PORTS), "xbias"
    else:
        lines, nodes, held = _copy(cell, schematic, 1, *copy, vee=vee)
        body += lines
        prefix = "xdut1"

    control = list(SETTLE if held else ["op"])

    def pick(name, expressions, extreme):
        return _pick(name, expressions, extreme, transient=held)

    if kind == "limits":
        terms = {name: [] for name in FIGURES["limits"]}
        for device in schematic.of_model("npn13G2"):
            c, b, e = (_net(nodes, prefix, net) for net in device.nets[:3])
            terms["hbt_vce_max"].append(f"{c}-{e}")
            terms["hbt_vbc_max"].append(f"{b}-{c}")
            terms["hbt_ic_max"].append(f"@q.{prefix}.{device.name.lower()}.qnpn13g2[ic]*1e3")
        for device in schematic.of_model("sg13_lv_nmos"):
            d, g, s = (_net(nodes, prefix, net) for net in device.nets[:3])
            terms["nmos_vgs_max"].append(f"abs({g}-{s})")
            terms["nmos_vgd_max"].append(f"abs({g}-{d})")
            terms["nmos_vds_max"].append(f"abs({d}-{s})")
        if not terms["hbt_vce_max"] or not terms["nmos_vgs_max"]:
            raise BenchError(f"{cell}: the schematic has no npn13G2 or no sg13_lv_nmos")
        for name, expressions in terms.items():
            control += pick(name, expressions, "vecmax")
    elif kind == "swing":
        state = copy[0]
        swings, currents = [], []
        for true, complement in CELLS[cell]["outputs"]:
            low = nodes[complement] if CELLS[cell]["function"][true](state) else nodes[true]
            swings.append(f"(v(vcc)-v({low}))*1e3")
        for left, right in CELLS[cell]["trees"]:
            currents.append(f"(@q.{prefix}.{left.lower()}.qnpn13g2[ic]"
                            f"+@q.{prefix}.{right.lower()}.qnpn13g2[ic])*1e6")
        control += pick("swing_min", swings, "vecmin") + pick("swing_max", swings, "vecmax")
        control += pick("tail_min", currents, "vecmin") + pick("tail_max", currents, "vecmax")
        control += pick("power", ["-v(vcc_1)*i(vcc_1)*1e3"], "vecmax")
    else:
        control += pick("disabled_current", ["-i(vcc_1)*1e6"], "vecmax")
    control.append("print " + " ".join(FIGURES[kind]))
    return "\n".join([CONVERGENCE] + _sources() + body), "\n".join(control)


def decks(kind, cell, schematic, header, netlists):
    """Runner decks for every copy of one bench, with the header's models and the netlists."""
    includes = [f".include {os.path.abspath(path)}" for path in netlists]
    result = []
    for index, copy in enumerate(copies(kind, cell), 1):
        circuit, control = copy_deck(kind, cell, schematic, copy)
        result.append(ngspice.Deck(name=f"{kind}_{cell}/copy{index}",
                                   circuit="\n".join([header.rstrip()] + includes) + "\n" + circuit,
                                   control=control, figures=tuple(FIGURES[kind])))
    return result


def combine(kind, results):
    """Combine the copies' figures into the bench's: the worst of each."""
    if not results:
        raise BenchError(f"{kind}: no copy gave figures")
    return {name: pick(figures[name] for figures in results) for name, pick in FIGURES[kind].items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="run one bench of one cell, as a signoff command")
    parser.add_argument("kind", choices=sorted(FIGURES))
    parser.add_argument("cell")
    parser.add_argument("--schematics", default="cells/{cell}.cdl")
    parser.add_argument("--bias", default=BIAS_NETLIST)
    args = parser.parse_args(argv)

    try:
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
        if args.cell not in CELLS:
            raise BenchError(f"{args.cell}: no pin roles in characterize/cells.py")
        header = open(os.environ["SIGNOFF_HEADER"]).read()
        netlists = [os.environ["SIGNOFF_NETLIST"]]
        if args.cell != "sf_bias":
            if not os.path.isfile(args.bias):
                raise BenchError(f"{args.bias} is missing; run make extract first")
            netlists.append(args.bias)
        schematic = cdl.read(args.schematics.format(cell=args.cell), args.cell)

        # copies one after another: signoff already runs its corners and points side by side
        results = []
        for deck in decks(args.kind, args.cell, schematic, header, netlists):
            figures = ngspice.run(deck, os.environ["SIGNOFF_DIR"])
            print(f"# {deck.name}: " + ", ".join(f"{k} {v:.6g}" for k, v in figures.items()))
            results.append(figures)
        for name, value in combine(args.kind, results).items():
            print(f"{name} = {value:.9g}")
    except (BenchError, cdl.CdlError, ngspice.NgspiceError, OSError) as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
