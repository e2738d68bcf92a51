# sf_fill_1, sf_fill_2 and sf_tap: row cells without logic

from .. import devices, frame, parts
from ..template import COLUMN

TAP_COLUMNS = 16

# each decoupling capacitor: two 12 um fingers, 1 um long
CAPACITOR = (24.0, 1.0, 2)
CAPACITOR_BOTTOM = 4.2


def draw_fill_1(b):
    # one column is too narrow for a contacted ptap1, so the neighbours' taps serve
    return frame.draw(b, COLUMN, tap=False)


def draw_fill_2(b):
    return frame.draw(b, 2 * COLUMN)


def draw_tap(b):
    width = frame.draw(b, TAP_COLUMNS * COLUMN)

    # one NMOS capacitor on each bias rail, sources and drains on VEE
    left = 0.70
    for name, rail in (("XCBIAS", "VBIAS"), ("XCCAS", "VCAS")):
        capacitor = devices.nmos(b, name, left, CAPACITOR_BOTTOM, *CAPACITOR)
        parts.to_vee(b, capacitor["S"] + capacitor["D"])
        gates = capacitor["G"]
        y = gates[0].top + 0.2
        b.rect("GatPoly", gates[0].left, gates[0].top - 0.01, gates[-1].right, y + 0.2)

        # contact over the first finger, clear of the drain column between the fingers
        x = gates[0].cx
        b.poly_contact(x, y)
        parts.to_bias_rail(b, x, y, rail)
        left = capacitor["bbox"][0].right + 0.6
    return width
