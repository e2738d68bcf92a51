"""Checks on the cells' GDS before the block's stream-out merges them."""


class MergeError(ValueError):
    pass


def check_trees(trees):
    """The macros the GDS files hold, after checking that no cell name is in two files.

    trees maps a file to its top cell names and every cell name in it. A file must hold one top
    cell, and a name in two files would make the merge add two cells' shapes into one."""
    if not trees:
        raise MergeError("no cell GDS files were given")
    owners = {}
    macros = {}
    for path, (tops, cells) in sorted(trees.items()):
        if len(tops) != 1:
            raise MergeError(f"{path} has {len(tops)} top cells ({', '.join(tops) or 'none'}), not one")
        if tops[0] not in cells:
            raise MergeError(f"{path} lists its top cell {tops[0]} outside its cells")
        macros[tops[0]] = path
        for name in cells:
            owners.setdefault(name, []).append(path)
    clashes = {name: paths for name, paths in owners.items() if len(paths) > 1}
    if clashes:
        found = "; ".join(f"{name} in {', '.join(paths)}" for name, paths in sorted(clashes.items()))
        raise MergeError(f"cell names clash between GDS files: {found}")
    return macros


def check_macros(placed, macros):
    """Every cell placed in the block has a GDS file of its own."""
    if not placed:
        raise MergeError("the block places no cells")
    missing = [name for name in placed if name not in macros]
    if missing:
        raise MergeError(f"no GDS file holds {', '.join(missing)}")


def check_own(own, trees):
    """No cell that the DEF reader made for the block (its vias) shares a name with a cell in the GDS files."""
    names = {name for _, cells in trees.values() for name in cells}
    shared = sorted(set(own) & names)
    if shared:
        raise MergeError(f"the block's own cells {', '.join(shared)} share their names with cells of the GDS files")
