# Write cell GDS under klayout -zz

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from slipflop import library  # noqa: E402


def main():
    names = [name for name in CELLS.split() if name]
    os.makedirs(OUT, exist_ok=True)
    failed = []
    for name in names:
        print(f"gds: {name}")
        try:
            layout = library.build(name, library.parse_params(PARAMS))
        except library.CellError as error:
            print(f"gds: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        path = os.path.join(OUT, f"{name}.gds")
        library.write(layout, path)
        print(f"gds: wrote {path}")
    if failed:
        sys.exit(f"gds: no GDS written for {' '.join(failed)}")


CELLS = globals().get("cells", os.environ.get("CELLS", ""))
OUT = globals().get("out", os.environ.get("OUT", "build/gds"))
PARAMS = globals().get("params", os.environ.get("PARAMS", ""))
main()
