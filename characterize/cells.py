# Pin roles of the cells, for benches and characterisation

# Inputs and outputs are true and complement pairs. A stored bit names the node pair that
# holds it and the value it settles to; benches hold it with .ic and run a short transient,
# so every state settles on the bit meant. Functions read the settled values. A latch stores its data pin while the
# clock is high, a flop on the clock's rising edge.
CELLS = {
    "sf_buf_1": {
        "inputs": [("A", "A_N")],
        "outputs": [("Z", "Z_N")],
        "enable": ("EN", "EN_N"),
        "function": {"Z": lambda state: state["A"]},
        "trees": [("XQ1", "XQ2")],
    },
    "sf_lat_1": {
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
    "sf_dff_1": {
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
    "sf_bias": {"bias": True},
}

SWING = 0.30
CMOS_HIGH = 1.2


def states(cell, stored=True):
    """Every distinct combination of inputs and settled stored bits, as dicts of 0 and 1."""
    roles = CELLS[cell]
    names = [pair[0] for pair in roles.get("inputs", [])]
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
