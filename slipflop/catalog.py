# Cell catalogue

import functools
import keyword
import re
import sys
from dataclasses import dataclass

# Every cell of the library, in library order. The generator is a function of a module in
# slipflop/cells, given as module.function, and params are the generator's parameters with
# their defaults.
#
# Inputs and outputs are true and complement pairs. A stored bit names the node pair that
# holds it and the value it settles to; benches hold it with .ic and run a short transient,
# so every state settles on the bit meant. Functions read the settled values. A latch stores
# its data pin while the clock is high, a flop on the clock's rising edge. The one cell with
# the bias role is the reference that drives VBIAS and VCAS of every other cell. Cells with the
# physical role (fill or tap) carry the rails and hold no logic; the characteriser leaves them out.
#
# Selects are true and complement pairs of CMOS-level gates (0 and 1.2 V) that pick a half of a
# split tree; functions read the true select as they read an input. A tree is the clock
# transistors whose collector currents add up to its current, two for a plain tree and four for
# a split one, so a split tree's current is the same whichever half is on.
ENTRIES = [
    {
        "name": "sf_buf_1",
        "generator": "buf.draw",
        "params": {"nx": 1},
        "roles": {
            "inputs": [("A", "A_N")],
            "outputs": [("Z", "Z_N")],
            "enable": ("EN", "EN_N"),
            "function": {"Z": lambda state: state["A"]},
            "trees": [("XQ1", "XQ2")],
        },
    },
    {
        "name": "sf_lat_1",
        "generator": "latch.draw_lat",
        "params": {"nx": 1},
        "roles": {
            "inputs": [("D", "D_N"), ("CLK", "CLK_N")],
            "outputs": [("Q", "Q_N")],
            "stored": {"S": (("Q", "Q_N"), lambda state: state["D"] if state["CLK"] else state["S"])},
            "enable": ("EN", "EN_N"),
            "function": {"Q": lambda state: state["S"]},
            "trees": [("XQC", "XQC_N")],
            "clock": "CLK",
            "data": "D",
            "storage": "latch",
        },
    },
    {
        "name": "sf_dff_1",
        "generator": "latch.draw_dff",
        "params": {"nx": 1},
        "roles": {
            "inputs": [("D", "D_N"), ("CLK", "CLK_N")],
            "outputs": [("Q", "Q_N")],
            "stored": {"M": (("M", "M_N"), lambda state: state["M"] if state["CLK"] else state["D"]),
                       "S": (("Q", "Q_N"), lambda state: state["M"] if state["CLK"] else state["S"])},
            "enable": ("EN", "EN_N"),
            "function": {"Q": lambda state: state["S"]},
            "trees": [("XQMC", "XQMC_N"), ("XQSC", "XQSC_N")],
            "clock": "CLK",
            "data": "D",
            "storage": "flop",
        },
    },
    {
        "name": "sf_sdff_1",
        "generator": "latch.draw_sdff",
        "params": {"nx": 1},
        "roles": {
            "inputs": [("D", "D_N"), ("SI", "SI_N"), ("CLK", "CLK_N")],
            "selects": [("SE", "SE_N")],
            "outputs": [("Q", "Q_N")],
            "stored": {"M": (("M", "M_N"), lambda state: state["M"] if state["CLK"]
                             else state["SI"] if state["SE"] else state["D"]),
                       "S": (("Q", "Q_N"), lambda state: state["M"] if state["CLK"] else state["S"])},
            "enable": ("EN", "EN_N"),
            "function": {"Q": lambda state: state["S"]},
            "trees": [("XQMCD", "XQMCD_N", "XQMCS", "XQMCS_N"), ("XQSC", "XQSC_N")],
            "clock": "CLK",
            "data": "D",
            "storage": "flop",
        },
    },
    {
        "name": "sf_bias",
        "generator": "bias.draw",
        "params": {},
        "roles": {"bias": True},
    },
    {
        "name": "sf_tap",
        "generator": "fill.draw_tap",
        "params": {},
        "roles": {"physical": "tap"},
    },
    {
        "name": "sf_fill_1",
        "generator": "fill.draw_fill_1",
        "params": {},
        "roles": {"physical": "fill"},
    },
    {
        "name": "sf_fill_2",
        "generator": "fill.draw_fill_2",
        "params": {},
        "roles": {"physical": "fill"},
    },
]

FIELDS = ("name", "generator", "params", "roles")
LOGIC_ROLES = ("inputs", "outputs", "enable", "function", "trees")
CLOCK_ROLES = ("clock", "data", "storage", "stored")
OPTIONAL_ROLES = ("selects",)
PHYSICAL = ("fill", "tap")
STORAGE = ("latch", "flop")
NAME = re.compile(r"sf_[a-z0-9]+(_[a-z0-9]+)*")


class CatalogError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    module: str
    function: str
    params: dict
    roles: dict


# entries

def load(entries):
    """Checked cells of a list of catalogue entries, in the list's order."""
    if not isinstance(entries, (list, tuple)) or not entries:
        raise CatalogError("the catalogue holds no cell entries")
    cells = []
    for number, entry in enumerate(entries, 1):
        cell = check_entry(entry, number)
        if cell.name in [other.name for other in cells]:
            raise CatalogError(f"{cell.name} is in the catalogue twice")
        cells.append(cell)
    references = [cell.name for cell in cells if cell.roles.get("bias")]
    if len(references) != 1:
        raise CatalogError(f"the catalogue needs exactly one cell with the bias role, not {references or 'none'}")
    return tuple(cells)


def check_entry(entry, number):
    if not isinstance(entry, dict):
        raise CatalogError(f"entry {number} is {entry!r}, not a table of {', '.join(FIELDS)}")
    name = entry.get("name")
    if not isinstance(name, str) or not NAME.fullmatch(name):
        raise CatalogError(f"entry {number} has the name {name!r}, not one of the form sf_word_word")
    unknown = sorted(set(entry) - set(FIELDS))
    if unknown:
        raise CatalogError(f"{name} has the unknown field(s) {', '.join(unknown)}")
    missing = [field for field in FIELDS if field not in entry]
    if "generator" in missing or not entry.get("generator"):
        raise CatalogError(f"{name} has no generator; give it as module.function of slipflop/cells")
    if missing:
        raise CatalogError(f"{name} has no {', '.join(missing)}")

    # generator
    generator = entry["generator"]
    parts = generator.split(".") if isinstance(generator, str) else []
    if len(parts) != 2 or not all(part.isidentifier() and not keyword.iskeyword(part) for part in parts):
        raise CatalogError(f"{name}: generator {generator!r} is not module.function")

    # parameters
    params = entry["params"]
    if not isinstance(params, dict):
        raise CatalogError(f"{name}: params {params!r} is not a table of defaults")
    for key, default in params.items():
        if not isinstance(key, str) or not key.isidentifier():
            raise CatalogError(f"{name}: parameter name {key!r} is not a word")
        if not isinstance(default, int) or isinstance(default, bool):
            raise CatalogError(f"{name}: parameter {key} has the default {default!r}, not a whole number")

    check_roles(name, entry["roles"])
    return Cell(name, parts[0], parts[1], dict(params), entry["roles"])


def pair(name, role, value):
    if not (isinstance(value, tuple) and len(value) == 2 and all(isinstance(pin, str) and pin for pin in value)):
        raise CatalogError(f"{name}: {role} {value!r} is not a pair of names, true then complement")
    return value


def pairs(name, role, value):
    if not isinstance(value, list) or not value:
        raise CatalogError(f"{name}: {role} {value!r} is not a list of pairs")
    return [pair(name, role, item) for item in value]


def trees(name, value):
    """Trees as tuples of clock-transistor names: a pair, or two pairs for a split tree."""
    if not isinstance(value, list) or not value:
        raise CatalogError(f"{name}: trees {value!r} is not a list of trees")
    for tree in value:
        if not (isinstance(tree, tuple) and len(tree) in (2, 4)
                and all(isinstance(device, str) and device for device in tree)):
            raise CatalogError(f"{name}: tree {tree!r} is not two or four clock-transistor names")
    return value


def check_roles(name, roles):
    """Raise CatalogError unless ROLES are the pin roles of a logic cell or of the reference."""
    if not isinstance(roles, dict):
        raise CatalogError(f"{name}: roles {roles!r} is not a table")
    unknown = sorted(set(roles) - set(LOGIC_ROLES + CLOCK_ROLES + OPTIONAL_ROLES + ("bias", "physical")))
    if unknown:
        raise CatalogError(f"{name} has the unknown role(s) {', '.join(unknown)}")
    if "physical" in roles:
        if roles["physical"] not in PHYSICAL or len(roles) != 1:
            raise CatalogError(f"{name}: a physical cell has no other role, and is one of {', '.join(PHYSICAL)}")
        return
    if "bias" in roles:
        if roles["bias"] is not True or len(roles) != 1:
            raise CatalogError(f"{name}: a cell with the bias role has no other role, and bias is true")
        return
    missing = [role for role in LOGIC_ROLES if role not in roles]
    if missing:
        raise CatalogError(f"{name}: a logic cell needs the role(s) {', '.join(missing)}")

    # pins
    inputs = pairs(name, "inputs", roles["inputs"])
    outputs = pairs(name, "outputs", roles["outputs"])
    enable = pair(name, "enable", roles["enable"])
    selects = pairs(name, "selects", roles["selects"]) if "selects" in roles else []
    trees(name, roles["trees"])
    pins = [pin for item in inputs + selects + outputs + [enable] for pin in item]
    twice = sorted({pin for pin in pins if pins.count(pin) > 1})
    if twice:
        raise CatalogError(f"{name}: pin(s) {', '.join(twice)} have more than one role")

    # functions of the true outputs
    function = roles["function"]
    trues = [true for true, _ in outputs]
    if not isinstance(function, dict) or sorted(function) != sorted(trues):
        raise CatalogError(f"{name}: function must give exactly the true outputs {', '.join(trues)}")
    if not all(callable(value) for value in function.values()):
        raise CatalogError(f"{name}: every function must be a function of the state")

    # stored bits and clocking
    given = [role for role in CLOCK_ROLES if role in roles]
    if given and len(given) != len(CLOCK_ROLES):
        absent = [role for role in CLOCK_ROLES if role not in roles]
        raise CatalogError(f"{name}: {', '.join(given)} without {', '.join(absent)}")
    if not given:
        return
    stored = roles["stored"]
    if not isinstance(stored, dict) or not stored:
        raise CatalogError(f"{name}: stored {stored!r} is not a table of bits")
    for bit, value in stored.items():
        if not (isinstance(value, tuple) and len(value) == 2 and callable(value[1])):
            raise CatalogError(f"{name}: stored bit {bit} is not (node pair, settling function)")
        pair(name, f"stored bit {bit}", value[0])
        if bit in [true for true, _ in inputs + selects]:
            raise CatalogError(f"{name}: stored bit {bit} has the name of an input")
    for role in ("clock", "data"):
        if roles[role] not in [true for true, _ in inputs]:
            raise CatalogError(f"{name}: {role} {roles[role]!r} is not a true input")
    if roles["storage"] not in STORAGE:
        raise CatalogError(f"{name}: storage {roles['storage']!r} is not one of {', '.join(STORAGE)}")


# the library's catalogue

@functools.cache
def cells():
    return load(ENTRIES)


def names():
    return [cell.name for cell in cells()]


def cell(name):
    for entry in cells():
        if entry.name == name:
            return entry
    raise CatalogError(f"no cell named {name!r}; the catalogue has {', '.join(names())}")


def roles():
    """Pin roles of every cell, by name, in library order."""
    return {entry.name: entry.roles for entry in cells()}


def electrical():
    """Pin roles of the logic cells and the reference, without fill and tap cells."""
    return {name: found for name, found in roles().items() if "physical" not in found}


def reference():
    """The cell with the bias role."""
    return next(entry.name for entry in cells() if entry.roles.get("bias"))


def main(entries=None):
    try:
        found = cells() if entries is None else load(entries)
    except CatalogError as error:
        print(f"catalog: {error}", file=sys.stderr)
        return 1
    for entry in found:
        print(entry.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
