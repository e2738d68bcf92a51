# Select-skew bench of sf_sdff_1

import argparse
import csv
import math
import os
import re
import sys
import time
from dataclasses import dataclass

from . import limits, ngspice
from .benches import BIAS_GUESS, CASCODE_GUESS, CONVERGENCE
from .cells import CMOS_HIGH, REFERENCE, SWING

CELL = "sf_sdff_1"
POINTS = {"ss": (2.375, 125), "tt": (2.5, 27)}

# Selects come from sf_cmos2cml, which is not drawn yet. Its edges are taken as 100 ps from
# rail to rail and its skew between SE and SE_N as at most 200 ps, as in the design review's
# case R4.
EDGE_PS = 100
LARGEST_SKEW_PS = 200
SKEW_STEP_PS = 10

# the select change, with the leaving half's select falling first (gap) or the arriving
# half's rising first (overlap)
TRANSITIONS = {"rise": ("SE", "SE_N"), "fall": ("SE_N", "SE")}
ORDERS = ("gap", "overlap")
BITS = (1, 0)

# timeline in ps: CLK rises, the selects change while it is high, CLK falls and rises again
CLOCK_EDGE_PS = 20
FIRST_RISE_PS = 300
SELECT_START_PS = 600
ONCE_PS = 1300
FALL_PS = 1350
AFTER_FALL_PS = 1650
SECOND_RISE_PS = 1950
AFTER_RISE_PS = 2250
STOP_PS = 2300
STEP_PS = 1

# A bit that decays to a few mV is held in simulation, where the two sides of the hold pair are
# equal, and lost in silicon, where their mismatch decides it. The master's difference must
# therefore stay above three standard deviations of the hold pair's VBE difference, from the
# kit's area mismatch of one npn13G2 (agauss(1, sigma, 1) on its area): 3 sqrt(2) VT sigma.
MISMATCH_LIBRARY = "sg13g2_hbt_mod_mismatch.lib"
AREA_SIGMA = re.compile(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,\s*\(mm_ok")
SIGMAS = 3
BOLTZMANN_OVER_CHARGE = 8.617333e-5

# second method: the time the master tree spends starved (below half its current) or doubled
# (above 1.5 times) grows by exactly the added skew, because the select edges only move
SLOPE_SKEWS_PS = (100, 200)
SLOPE_TOLERANCE = 0.10

COLUMNS = ["corner", "vdd", "temp", "transition", "order", "first", "bit", "skew_ps",
           "q_once_mv", "q_after_fall_mv", "q_after_rise_mv", "master_least_mv",
           "master_most_mv", "floor_mv", "starved_ps", "doubled_ps", "verdict", "reason"]


class SkewError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    corner: str
    transition: str
    order: str
    bit: int
    skew_ps: int

    @property
    def name(self):
        return f"select_skew/{self.corner}/{self.transition}/{self.order}/bit{self.bit}/skew{self.skew_ps:03d}"

    def first(self):
        """The select whose edge starts first."""
        arriving, leaving = TRANSITIONS[self.transition]
        return leaving if self.order == "gap" else arriving


# stimulus

def select_edges(transition, order, skew_ps):
    """Start times in ps of the arriving select's rise and the leaving select's fall."""
    if transition not in TRANSITIONS or order not in ORDERS:
        raise SkewError(f"no transition {transition!r} or order {order!r}")
    if isinstance(skew_ps, bool) or not isinstance(skew_ps, int) or not 0 <= skew_ps <= LARGEST_SKEW_PS:
        raise SkewError(f"skew {skew_ps!r} ps is not a whole number from 0 to {LARGEST_SKEW_PS}")
    if order == "gap":
        return SELECT_START_PS + skew_ps, SELECT_START_PS
    return SELECT_START_PS, SELECT_START_PS + skew_ps


def pwl(points):
    return "pwl(" + " ".join(f"{moment}p {level:g}" for moment, level in points) + ")"


def ramp(start_ps, low, high):
    return [(0, low), (start_ps, low), (start_ps + EDGE_PS, high)]


def clock_points(vdd):
    low, high = vdd - SWING, vdd
    points = [(0, low)]
    for start, level in ((FIRST_RISE_PS, high), (FALL_PS, low), (SECOND_RISE_PS, high)):
        points += [(start, points[-1][1]), (start + CLOCK_EDGE_PS, level)]
    return points


def subckt_ports(path, cell):
    if not os.path.isfile(path):
        raise SkewError(f"{path} is missing; run make extract first")
    lines = []
    with open(path, errors="replace") as handle:
        for raw in handle:
            if raw.startswith("+") and lines:
                lines[-1] += " " + raw[1:].rstrip("\n")
            else:
                lines.append(raw.rstrip("\n"))
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise SkewError(f"{path}: no .subckt {cell}")


def instance(name, cell, ports, nodes):
    wanted = {port.upper(): node for port, node in nodes.items()}
    unknown = [port for port in ports if port.upper() not in wanted]
    missing = sorted(set(wanted) - {port.upper() for port in ports})
    if unknown or missing:
        raise SkewError(f"{cell}: ports {ports} do not match the bench (unconnected {unknown}, absent {missing})")
    return f"{name} " + " ".join(wanted[port.upper()] for port in ports) + f" {cell}"


def deck(case, netlist, bias):
    """The cell holding BIT with CLK high while its selects change; Q read at once and after two edges."""
    vdd, temperature = POINTS[case.corner]
    arriving, leaving = TRANSITIONS[case.transition]
    rise_ps, fall_ps = select_edges(case.transition, case.order, case.skew_ps)

    # the leaving half's input holds the bit, the arriving half's its complement
    old, new = ("D", "SI") if case.transition == "rise" else ("SI", "D")
    levels = {old: case.bit, new: 1 - case.bit}
    high, low = vdd, vdd - SWING
    sources = []
    for pin, value in levels.items():
        sources.append(f"v{pin.lower()} {pin.lower()} 0 {high if value else low:g}")
        sources.append(f"v{pin.lower()}_n {pin.lower()}_n 0 {low if value else high:g}")
    sources.append(f"v{arriving.lower()} {arriving.lower()} 0 {pwl(ramp(rise_ps, 0, CMOS_HIGH))}")
    sources.append(f"v{leaving.lower()} {leaving.lower()} 0 {pwl(ramp(fall_ps, CMOS_HIGH, 0))}")
    clock = clock_points(vdd)
    sources.append(f"vclk clk 0 {pwl(clock)}")
    sources.append(f"vclk_n clk_n 0 {pwl([(moment, 2 * vdd - SWING - level) for moment, level in clock])}")

    nodes = {"D": "d", "D_N": "d_n", "SI": "si", "SI_N": "si_n", "SE": "se", "SE_N": "se_n",
             "CLK": "clk", "CLK_N": "clk_n", "EN": "en", "EN_N": "en_n", "VBIAS": "vbias",
             "VCAS": "vcas", "Q": "q", "Q_N": "q_n", "VCC": "vcc_dut", "VEE": "0"}
    held = (high, low) if case.bit else (low, high)
    circuit = ngspice.model_lines(case.corner) + [
        CONVERGENCE,
        f".include {os.path.abspath(netlist)}",
        f".include {os.path.abspath(bias)}",
        f".temp {temperature}",
        f"vcc vcc 0 {vdd}",
        f"vcc_dut vcc_dut 0 {vdd}",
        f"ven en 0 {CMOS_HIGH}",
        "ven_n en_n 0 0",
        instance("xbias", REFERENCE, subckt_ports(bias, REFERENCE),
                 {"VBIAS": "vbias", "VCAS": "vcas", "VCC": "vcc", "VEE": "0"}),
        f".nodeset v(vbias)={BIAS_GUESS} v(vcas)={CASCODE_GUESS}",
    ] + sources + [
        instance("xdut", CELL, subckt_ports(netlist, CELL), nodes),
        f".ic v(xdut.m)={held[0]:g} v(xdut.m_n)={held[1]:g} v(q)={held[0]:g} v(q_n)={held[1]:g}",
    ]

    # read Q and the master in the bit's sense, and the master tree's current
    tree = "+".join(f"@q.xdut.{name}.qnpn13g2[ic]" for name in ("xqmcd", "xqmcd_n", "xqmcs", "xqmcs_n"))
    sense = 1 if case.bit else -1
    window = f"from={SELECT_START_PS}p to={ONCE_PS}p"
    control = [
        f"save v(q) v(q_n) v(xdut.m) v(xdut.m_n) " + " ".join(
            f"@q.xdut.{name}.qnpn13g2[ic]" for name in ("xqmcd", "xqmcd_n", "xqmcs", "xqmcs_n")),
        f"tran {STEP_PS}p {STOP_PS}p 0 {STEP_PS}p",
        f"let q_bit = (v(q)-v(q_n))*{sense}*1e3",
        f"let m_bit = (v(xdut.m)-v(xdut.m_n))*{sense}*1e3",
        f"let tree = ({tree})*1e6",
        f"meas tran found_once find q_bit at={ONCE_PS}p",
        f"meas tran found_after_fall find q_bit at={AFTER_FALL_PS}p",
        f"meas tran found_after_rise find q_bit at={AFTER_RISE_PS}p",
        f"meas tran found_least min m_bit {window}",
        f"meas tran found_most max m_bit {window}",
        f"meas tran found_before find tree at={SELECT_START_PS - 10}p",
        "let starved = tree lt (0.5*found_before)",
        "let doubled = tree gt (1.5*found_before)",
        f"meas tran found_starved integ starved {window}",
        f"meas tran found_doubled integ doubled {window}",
    ]
    figures = ("q_once", "q_after_fall", "q_after_rise", "master_least", "master_most",
               "tree_before", "starved_s", "doubled_s")

    # print each measure once more under its own name, alone on its line
    for name, found in zip(figures, ("once", "after_fall", "after_rise", "least", "most", "before",
                                     "starved", "doubled")):
        control.append(f"let {name} = found_{found}")
    control.append("print " + " ".join(figures))
    return ngspice.Deck(name=case.name, circuit="\n".join(circuit), control="\n".join(control),
                        figures=figures, points=20 * STOP_PS // STEP_PS)


# judgement

def area_sigma(models=None):
    """The relative area deviation of one npn13G2 in the kit's mismatch model."""
    folder = models or ngspice.model_folder()
    path = os.path.join(folder, MISMATCH_LIBRARY)
    if not os.path.isfile(path):
        raise SkewError(f"{path} is missing, so there is no mismatch to set the decision floor")
    found = set(AREA_SIGMA.findall(open(path, errors="replace").read()))
    if len(found) != 1:
        raise SkewError(f"{path}: the npn13G2 area deviation is {sorted(found) or 'not found'}, not one value")
    sigma = float(found.pop())
    if not 0 < sigma < 1:
        raise SkewError(f"{path}: area deviation {sigma} is not between 0 and 1")
    return sigma


def decision_floor_mv(temperature, sigma):
    """Least master difference in mV that the bit, and not mismatch, decides at TEMPERATURE."""
    thermal = BOLTZMANN_OVER_CHARGE * (temperature + 273.15)
    return SIGMAS * math.sqrt(2) * thermal * math.log(1 + sigma) * 1e3


def judge(figures, threshold_mv, floor_mv):
    """Verdict on one run: kept, lost or undecided, with the reason."""
    for name in ("q_once", "q_after_fall", "q_after_rise", "master_least"):
        value = figures.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SkewError(f"figure {name} is {value!r}, not a number")
    expected = [("Q at once", figures["q_once"], 1), ("Q after CLK falls", figures["q_after_fall"], 1),
                ("Q after CLK rises again", figures["q_after_rise"], -1)]
    for label, value, sign in expected:
        if sign * value <= -threshold_mv:
            return "lost", f"{label} reads {value:.1f} mV in the bit's sense"
    for label, value, sign in expected:
        if sign * value < threshold_mv:
            return "undecided", f"{label} is {value:.1f} mV in the bit's sense, inside +-{threshold_mv:.0f} mV"
    if figures["master_least"] < floor_mv:
        return "undecided", (f"the master's difference fell to {figures['master_least']:.1f} mV, "
                             f"under the {floor_mv:.1f} mV that mismatch can decide")
    return "kept", ""


def largest_kept(rows):
    """Largest skew up to which every run of each point, transition and order keeps its bit.

    Returns {(corner, transition, order): (largest kept skew or None, first skew not kept or None)}."""
    grouped = {}
    for row in rows:
        grouped.setdefault((row["corner"], row["transition"], row["order"]), []).append(row)
    result = {}
    for key, group in grouped.items():
        skews = sorted({row["skew_ps"] for row in group})
        if skews[0] != 0:
            raise SkewError(f"{key}: the skews start at {skews[0]} ps, not 0")
        kept, failed = None, None
        for skew in skews:
            verdicts = [row["verdict"] for row in group if row["skew_ps"] == skew]
            if len(verdicts) != len(BITS) or any(verdict != "kept" for verdict in verdicts):
                failed = skew
                break
            kept = skew
        result[key] = (kept, failed)
    return result


def slope(rows, corner, transition, order, column, skews=SLOPE_SKEWS_PS):
    """Growth of COLUMN (ps) per ps of added skew between two skews, over both bits."""
    found = {}
    for row in rows:
        if (row["corner"], row["transition"], row["order"]) == (corner, transition, order) \
                and row["skew_ps"] in skews:
            found.setdefault(row["skew_ps"], []).append(row[column])
    if sorted(found) != sorted(skews) or any(len(values) != len(BITS) for values in found.values()):
        raise SkewError(f"{corner} {transition} {order}: no {column} at both skews {skews} for both bits")
    low, high = (sum(found[skew]) / len(found[skew]) for skew in sorted(skews))
    return (high - low) / (max(skews) - min(skews))


def check_slopes(rows, tolerance=SLOPE_TOLERANCE):
    """The starved time of the gap order and the doubled time of the overlap order grow one for one with skew."""
    lines = []
    for corner, transition in sorted({(row["corner"], row["transition"]) for row in rows}):
        for order, column in (("gap", "starved_ps"), ("overlap", "doubled_ps")):
            found = slope(rows, corner, transition, order, column)
            text = (f"{corner}, SE {'rising' if transition == 'rise' else 'falling'}, {order}: "
                    f"{column.removesuffix('_ps')} time grows {found:.3f} ps per ps of skew")
            if not abs(found - 1) <= tolerance:
                raise SkewError(f"{text}, not 1 within {tolerance:.0%}")
            lines.append(text)
    return lines


def row_of(case, figures, threshold_mv, floor_mv):
    verdict, reason = judge(figures, threshold_mv, floor_mv)
    vdd, temperature = POINTS[case.corner]
    return {"corner": case.corner, "vdd": vdd, "temp": temperature, "transition": case.transition,
            "order": case.order, "first": case.first(), "bit": case.bit, "skew_ps": case.skew_ps,
            "q_once_mv": figures["q_once"], "q_after_fall_mv": figures["q_after_fall"],
            "q_after_rise_mv": figures["q_after_rise"], "master_least_mv": figures["master_least"],
            "master_most_mv": figures["master_most"], "floor_mv": floor_mv,
            "starved_ps": figures["starved_s"] * 1e12, "doubled_ps": figures["doubled_s"] * 1e12,
            "verdict": verdict, "reason": reason}


# report

def summary_lines(rows, found):
    lines = []
    for (corner, transition, order), (kept, failed) in sorted(found.items()):
        arriving, leaving = TRANSITIONS[transition]
        first = leaving if order == "gap" else arriving
        where = f"{corner}, {transition} of SE, {first} first ({order})"
        if kept is None:
            lines.append(f"{where}: the bit is not kept even at 0 ps")
        elif failed is None:
            lines.append(f"{where}: kept up to {kept} ps, the largest skew run")
        else:
            reason = next(row["reason"] for row in rows if (row["corner"], row["transition"], row["order"],
                                                             row["skew_ps"]) == (corner, transition, order, failed)
                          and row["verdict"] != "kept")
            lines.append(f"{where}: kept up to {kept} ps, not at {failed} ps ({reason})")
    return lines


def write_csv(rows, path, command):
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by characterize/select_skew.py ({command}); do not edit by hand.\n")
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.2f}" if isinstance(value, float) and key not in ("vdd",) else value)
                             for key, value in row.items()})


def write_rst(rows, found, checks, path, command, seconds, netlist, step=SKEW_STEP_PS):
    title = "Select skew of sf_sdff_1"
    lines = [f".. Generated by characterize/select_skew.py ({command}); do not edit by hand.", "",
             title, "=" * len(title), "",
             f"The figures below were made by ``{command}`` on {time.strftime('%Y-%m-%d')}, from "
             f"``{netlist}``, in {seconds:.0f} s.", "",
             "The cell holds a bit with CLK high, so the master holds it on its hold pair and the slave passes it "
             "to Q. SE and SE_N then change with 100 ps edges from rail to rail, the second edge starting a skew "
             "after the first. In the gap order the leaving half's select falls first, so neither half carries "
             "current for a while. In the overlap order the arriving half's select rises first, so both do. "
             f"Skews run from 0 to {LARGEST_SKEW_PS} ps in {step} ps steps, up to what is taken as the most that "
             "sf_cmos2cml can produce until it is drawn. The input of the leaving half holds the bit and the input "
             "of the arriving half its complement.", "",
             "A run keeps its bit when Q reads the bit at once (the slave is transparent) and after CLK falls, "
             "reads the new input after CLK rises again, and the master's own difference never falls below the "
             "decision floor during the change. The floor is three standard deviations of the hold pair's VBE "
             "difference from the kit's npn13G2 area mismatch, because below it mismatch and not the bit decides "
             "which way the hold pair restarts. A reading within half the swing band's lower bound of zero is "
             "undecided, which is not kept.", "",
             ".. list-table:: Largest skew at which the bit is kept, for both bits", "   :header-rows: 1", "",
             "   * - corner", "     - change", "     - first edge", "     - kept up to (ps)",
             "     - first skew not kept (ps)"]
    for (corner, transition, order), (kept, failed) in sorted(found.items()):
        arriving, leaving = TRANSITIONS[transition]
        first = leaving if order == "gap" else arriving
        vdd, temperature = POINTS[corner]
        lines += [f"   * - {corner}, {vdd} V, {temperature} C", f"     - SE {'rises' if transition == 'rise' else 'falls'}",
                  f"     - {first} ({order})", f"     - {'none' if kept is None else kept}",
                  f"     - {'none' if failed is None else failed}"]
    lines += ["", "For each change and order:", ""]
    lines += [f"- {line}" for line in summary_lines(rows, found)]
    overlap = [row for row in rows if row["order"] == "overlap"]
    if overlap:
        most = max(overlap, key=lambda row: row["master_most_mv"])
        lines += ["", "With both halves on, the hold pair carries both tails, and the master's difference, which is "
                  f"the hold pair's forward VBC, reaches {most['master_most_mv']:.0f} mV ({most['corner']}, SE "
                  f"{'rising' if most['transition'] == 'rise' else 'falling'}, {most['skew_ps']} ps of overlap), "
                  "against the 0.4 V that the device-limit rows hold in every static state."]
    lines += ["", "Second method. The time for which the master tree carries less than half its current "
              "(gap order) or more than 1.5 times it (overlap order) must grow by exactly the added skew, "
              f"because only the edges move. Between {SLOPE_SKEWS_PS[0]} and {SLOPE_SKEWS_PS[1]} ps of skew:", ""]
    lines += [f"- {line}" for line in checks]
    lines += ["", f"The bench stops if any of these is more than {SLOPE_TOLERANCE:.0%} from 1, so a skew applied "
              "twice, halved or to the wrong select shows. Every run is a row of ``doc/select_skew.csv``.", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def cases(corners, skews):
    return [Case(corner, transition, order, bit, skew) for corner in corners for transition in TRANSITIONS
            for order in ORDERS for bit in BITS for skew in skews]


def main(argv=None):
    parser = argparse.ArgumentParser(description="select pair of sf_sdff_1 changing with skew while CLK is high")
    parser.add_argument("--netlist", default=f"build/extracted/{CELL}.spice")
    parser.add_argument("--bias", default=f"build/extracted/{REFERENCE}.spice")
    parser.add_argument("--corners", default=" ".join(POINTS))
    parser.add_argument("--step", type=int, default=SKEW_STEP_PS, help="skew step in ps")
    parser.add_argument("--work", default="build/select_skew")
    parser.add_argument("--out", default="doc/select_skew.csv")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args(argv)

    start = time.monotonic()
    command = "python -m characterize.select_skew " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        corners = args.corners.split()
        unknown = [corner for corner in corners if corner not in POINTS]
        if not corners or unknown:
            raise SkewError(f"corners {args.corners!r}: each must be one of {', '.join(POINTS)}")
        if args.step < 1 or LARGEST_SKEW_PS % args.step or any(skew % args.step for skew in SLOPE_SKEWS_PS):
            raise SkewError(f"a skew step of {args.step} ps does not reach {LARGEST_SKEW_PS} ps and the "
                            f"second method's {SLOPE_SKEWS_PS} ps")
        for path in (args.netlist, args.bias):
            if not os.path.isfile(path):
                raise SkewError(f"{path} is missing; run make extract first")
        threshold = limits.band()[0] * 1e3 / 2
        sigma = area_sigma()

        # run every case
        chosen = cases(corners, range(0, LARGEST_SKEW_PS + 1, args.step))
        print(f"select_skew: {len(chosen)} runs on {args.workers} workers", flush=True)
        results = ngspice.run_many([deck(case, args.netlist, args.bias) for case in chosen], args.work,
                                   workers=args.workers, report=lambda line: print(line, flush=True))

        # judge them and check the stimulus a second way
        rows = [row_of(case, results[case.name], threshold, decision_floor_mv(POINTS[case.corner][1], sigma))
                for case in chosen]
        found = largest_kept(rows)
        checks = check_slopes(rows)
        for line in summary_lines(rows, found) + checks:
            print(f"select_skew: {line}")

        seconds = time.monotonic() - start
        write_csv(rows, args.out, command)
        write_rst(rows, found, checks, os.path.splitext(args.out)[0] + ".rst", command, seconds, args.netlist,
                  args.step)
        print(f"select_skew: wrote {args.out} and its summary, {seconds:.0f} s")
    except (SkewError, ngspice.NgspiceError, limits.LimitsError, OSError) as error:
        print(f"select_skew: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
