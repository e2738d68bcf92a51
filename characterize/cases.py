# Review cases that need a quick run of their own

import argparse
import os
import sys

from . import ngspice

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


def s1_decks(netlists, temperatures=(-40, 27, 125), corner="tt", vdd=2.5):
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
                                  control=S1_CONTROL, figures=("vce_on", "vce_off"), timeout=120))
    return decks


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the review cases")
    parser.add_argument("--netlists", default="build/extracted/{cell}.spice")
    parser.add_argument("--work", default="build/cases")
    args = parser.parse_args(argv)
    try:
        results = ngspice.run_many(s1_decks(args.netlists), args.work, report=print)
    except ngspice.NgspiceError as error:
        print(f"cases: {error}", file=sys.stderr)
        return 1
    for name, figures in results.items():
        print(f"cases: {name}: VCE {figures['vce_off']:.3f} V off side, {figures['vce_on']:.3f} V on side")
    return 0


if __name__ == "__main__":
    sys.exit(main())
