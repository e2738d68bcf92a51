# Pin roles of the cells, for benches and characterisation

# inputs and outputs are true and complement pairs; states list the true inputs
CELLS = {
    "sf_buf_1": {
        "inputs": [("A", "A_N")],
        "outputs": [("Z", "Z_N")],
        "enable": ("EN", "EN_N"),
        "function": {"Z": lambda state: state["A"]},
        "trees": 1,
    },
    "sf_bias": {"bias": True},
}

SWING = 0.30
CMOS_HIGH = 1.2


def states(cell):
    """Every combination of the cell's true inputs, as dicts of 0 and 1."""
    names = [pair[0] for pair in CELLS[cell].get("inputs", [])]
    result = []
    for code in range(2 ** len(names)):
        result.append({name: (code >> bit) & 1 for bit, name in enumerate(names)})
    return result
