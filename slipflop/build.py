# Write cell GDS under klayout -zz

import os
import sys
import traceback

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from slipflop import library  # noqa: E402


def main():
    names = [name for name in CELLS.split() if name]
    if not names:
        print("gds: no cells named; make takes them from python3 -m slipflop.catalog", file=sys.stderr)
        leave(1)
    os.makedirs(OUT, exist_ok=True)
    failed = []
    for name in names:
        print(f"gds: {name}")
        path = os.path.join(OUT, f"{name}.gds")

        # a failed cell must not leave an older GDS behind for the next step
        if os.path.exists(path):
            os.remove(path)
        try:
            layout = library.build(name, library.parse_params(PARAMS))
        except library.CellError as error:
            print(f"gds: {error}", file=sys.stderr)
            failed.append(name)
            continue
        library.write(layout, path)
        print(f"gds: wrote {path}")
    if failed:
        print(f"gds: no GDS written for {' '.join(failed)}", file=sys.stderr)
        leave(1)


def leave(status):
    # klayout -zz swallows SystemExit, so leave with a status make can see
    sys.stdout.flush()
    sys.stderr.flush()
    os._exit(status)


CELLS = globals().get("cells", os.environ.get("CELLS", ""))
OUT = globals().get("out", os.environ.get("OUT", "build/gds"))
PARAMS = globals().get("params", os.environ.get("PARAMS", ""))
try:
    main()
except Exception:
    traceback.print_exc()
    leave(1)
leave(0)
