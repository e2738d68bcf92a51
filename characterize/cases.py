# Review cases that need a quick run of their own

import argparse
import math
import os
import sys

from . import limits, ngspice

# second review S1: sf_efdrv_1 levels (one VBE below the CML levels) into sf_buf_1
S1_CIRCUIT = """\
vcc vcc 0 {vdd}
xbias vbias vcas vcc 0 sf_bias
va a 0 {vdd-0.90}
van an 0 {vdd-1.20}
ven en 0 1.2
venn enn 0 0
xdut a an en enn vbias vcas z zn vcc 0 sf_buf_1"""
S1_CONTROL = """\
op
let vce_on = v(zn)-v(xdut.tail)
let vce_off = v(z)-v(xdut.tail)
print vce_on vce_off"""
S1_TEMPERATURES = (-40, 27, 125)

# the review states the case at -40 C, where the pair's VCE is largest
S1_JUDGED = -40


class CaseError(RuntimeError):
    pass


def s1_decks(netlists, temperatures=S1_TEMPERATURES, corner="tt", vdd=2.5):
    includes = []
    for cell in ("sf_buf_1", "sf_bias"):
        path = os.path.abspath(netlists.format(cell=cell))
        if not os.path.isfile(path):
            raise ngspice.NgspiceError(f"{path} is missing; run make extract first", kind="deck")
        includes.append(f".include {path}")
    decks = []
    for temperature in temperatures:
        header = ngspice.model_lines(corner) + includes + [f".temp {temperature}", f".param vdd={vdd}"]
        decks.append(ngspice.Deck(name=f"cases/s1/{corner}/{temperature}",
                                  circuit="\n".join(header) + "\n" + S1_CIRCUIT,
                                  control=S1_CONTROL, figures=("vce_on", "vce_off")))
    return decks


def s1_judge(results, limit, corner="tt", temperature=S1_JUDGED):
    """The largest VCE of the pair at the judged point; raise unless it is past the limit."""
    name = f"cases/s1/{corner}/{temperature}"
    if name not in results:
        raise CaseError(f"{name}: no result")
    vce = max(results[name]["vce_on"], results[name]["vce_off"])
    if not math.isfinite(vce) or not math.isfinite(limit):
        raise CaseError(f"{name}: VCE {vce} V or limit {limit} V is not finite")
    if not vce > limit:
        raise CaseError(f"{name}: the largest VCE is {vce:.3f} V, not above the {limit:.2f} V limit, "
                        "so the case of the second review (S1) no longer reproduces")
    return vce


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the review cases")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--work", default="build/cases")
    parser.add_argument("--limits", default=limits.LIMITS_FILE)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        limit = limits.devices(args.limits)["vce"]
        results = ngspice.run_many(s1_decks(args.netlists), args.work, workers=args.workers, report=print)
        for name, figures in results.items():
            print(f"cases: {name}: VCE {figures['vce_off']:.3f} V off side, {figures['vce_on']:.3f} V on side")
        vce = s1_judge(results, limit)
    except (ngspice.NgspiceError, limits.LimitsError, CaseError) as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1
    print(f"cases: S1 reproduces, {vce:.3f} V VCE at {S1_JUDGED} C against the {limit:.2f} V limit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
