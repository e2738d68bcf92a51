"""Run-time copy of the kit's technology LEF for the block flow."""

import argparse
import pathlib
import re
import sys

LINE = "USEMINSPACING OBS OFF ;"


class TechLefError(ValueError):
    pass


def with_min_spacing_off(text):
    """The technology LEF with obstructions spaced by their drawn width.

    Without the line, the router spaces every obstruction as if it had minimum width, and leaves
    Metal2 0.225 um from a wide obstruction, which the kit's deck flags (M2.e)."""
    if re.search(r"^\s*USEMINSPACING\b", text, re.MULTILINE):
        raise TechLefError("the technology LEF already sets USEMINSPACING; look at the kit before copying it")
    units = re.search(r"^\s*UNITS\b.*?^\s*END\s+UNITS[ \t]*\n", text, re.MULTILINE | re.DOTALL)
    if not units:
        raise TechLefError("the technology LEF has no UNITS section")
    if not re.search(r"^\s*LAYER\s+Metal2\b", text[units.end():], re.MULTILINE):
        raise TechLefError("the technology LEF has no Metal2 layer after its UNITS section")
    return text[:units.end()] + "\n" + LINE + "\n" + text[units.end():]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kit_lef", type=pathlib.Path)
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv)

    # copy with the spacing line
    try:
        text = with_min_spacing_off(args.kit_lef.read_text())
    except (OSError, TechLefError) as error:
        print(f"techlef: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"techlef: wrote {args.out} from {args.kit_lef} with '{LINE}'")
    return 0


if __name__ == "__main__":
    sys.exit(main())
