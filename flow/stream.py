"""Stream the routed block's GDS from its DEF and the cells' GDS (klayout -zz)."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import merge  # noqa: E402


def main():
    import pya

    names = dict(def_file=globals().get("def_file"), out=globals().get("out"), gds=globals().get("gds"),
                 lefs=globals().get("lefs"), map_file=globals().get("map_file"), top=globals().get("top"))
    missing = [key for key, value in names.items() if not value]
    if missing:
        print(f"stream: give {', '.join(missing)} with -rd", file=sys.stderr)
        return 1

    # the cells' trees must not share a name
    trees = {}
    for path in sorted(names["gds"].split()):
        layout = pya.Layout()
        layout.read(path)
        tops = [cell.name for cell in layout.top_cells()]
        trees[path] = (tops, [cell.name for cell in layout.each_cell()])
    try:
        macros = merge.check_trees(trees)
    except merge.MergeError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1

    # the DEF with empty macro cells
    options = pya.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [os.path.abspath(path) for path in names["lefs"].split()]
    config.read_lef_with_def = False
    config.map_file = os.path.abspath(names["map_file"])
    config.macro_resolution_mode = 2
    block = pya.Layout()
    block.read(names["def_file"], options)
    top = block.cell(names["top"])
    if top is None:
        print(f"stream: the DEF has no cell {names['top']}", file=sys.stderr)
        return 1
    lef_macros = set()
    for path in names["lefs"].split():
        with open(path) as lef:
            lef_macros |= set(re.findall(r"^\s*MACRO\s+(\S+)\s*$", lef.read(), re.MULTILINE))
    children = {block.cell(instance.cell_index).name for instance in top.each_inst()}
    placed = sorted(children & lef_macros)
    own = sorted(cell.name for cell in block.each_cell() if cell.name != names["top"] and cell.name not in lef_macros)

    # each macro filled from its own GDS
    try:
        merge.check_own(own, trees)
        merge.check_macros(placed, macros)
    except merge.MergeError as error:
        print(f"stream: {error}", file=sys.stderr)
        return 1
    for name in placed:
        block.cell(name).clear()
    for path in sorted(names["gds"].split()):
        if set(trees[path][0]) & set(placed):
            block.read(path)
    empty = [name for name in placed if block.cell(name).is_empty()]
    if empty:
        print(f"stream: no GDS filled {', '.join(empty)}", file=sys.stderr)
        return 1

    # only the block's own tree
    result = pya.Layout()
    result.dbu = block.dbu
    result.create_cell(names["top"]).copy_tree(top)
    orphans = [cell.name for cell in result.top_cells() if cell.name != names["top"]]
    if orphans:
        print(f"stream: cells outside the block: {', '.join(orphans)}", file=sys.stderr)
        return 1
    result.write(names["out"])
    print(f"stream: wrote {names['out']}, {len(placed)} kinds of cell from {len(trees)} GDS files, "
          f"{result.cells()} cells in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
