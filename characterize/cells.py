# Pin roles of the cells, for benches and characterisation

from slipflop import catalog

# roles of the logic cells and the reference, in library order
CELLS = catalog.electrical()
REFERENCE = catalog.reference()

SWING = 0.30
CMOS_HIGH = 1.2


def states(cell, stored=True):
    """Every distinct combination of inputs and settled stored bits, as dicts of 0 and 1."""
    roles = CELLS[cell]
    names = [pair[0] for pair in roles.get("inputs", []) + roles.get("selects", [])]
    bits = list(roles.get("stored", {})) if stored else []
    result = []
    for code in range(2 ** (len(names) + len(bits))):
        state = {name: (code >> bit) & 1 for bit, name in enumerate(names + bits)}

        # settle the stored bits in order: a transparent stage takes its input
        for bit in bits:
            state[bit] = roles["stored"][bit][1](state)
        if state not in result:
            result.append(state)
    return result
