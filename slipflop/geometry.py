# Drawing helpers

try:
    import pya as db
except ImportError:
    import klayout.db as db

from .tech import DBU, LAYERS, RULES, snap


def um(value):
    return int(round(snap(value) / DBU))


class Box:
    """An axis-aligned box in um."""

    def __init__(self, left, bottom, right, top):
        self.left, self.bottom = min(left, right), min(bottom, top)
        self.right, self.top = max(left, right), max(bottom, top)

    @property
    def cx(self):
        return (self.left + self.right) / 2

    @property
    def cy(self):
        return (self.bottom + self.top) / 2

    def __repr__(self):
        return f"Box({self.left:.3f}, {self.bottom:.3f}, {self.right:.3f}, {self.top:.3f})"


class Builder:
    """Draws shapes into one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def rect(self, layer, left, bottom, right, top):
        box = db.Box(um(left), um(bottom), um(right), um(top))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty {layer} box {left},{bottom},{right},{top}")
        self.cell.shapes(self.index[layer]).insert(box)
        return Box(left, bottom, right, top)

    def hwire(self, layer, x1, x2, y, width):
        return self.rect(layer, min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        return self.rect(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".text"]).insert(
            db.Text(text, db.Trans(um(x), um(y))))

    def pin(self, layer, name, left, bottom, right, top):
        box = self.rect(layer, left, bottom, right, top)
        self.rect(layer + ".pin", left, bottom, right, top)
        self.label(layer, name, box.cx, box.cy)
        return box

    # vias with the pads every metal needs around them
    def via(self, lower, x, y, pad_long=0.29, upper_long=0.29, upper_wide=False):
        """Place one cut from metal LOWER to the next metal up, centred at x, y.

        The lower pad takes its endcap left and right, the upper pad above and below,
        so a lower wire runs across and an upper wire runs along.
        """
        cuts = {"Metal1": ("Via1", "Metal2"), "Metal2": ("Via2", "Metal3"),
                "Metal3": ("Via3", "Metal4")}
        cut, upper = cuts[lower]
        x, y = snap(x), snap(y)
        half = RULES["V1.a"] / 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        lower_half_x = half + RULES["V1.c1"]
        lower_half_y = max(half + RULES["V1.c"], pad_long / 2)
        self.rect(lower, x - lower_half_x, y - lower_half_y, x + lower_half_x, y + lower_half_y)
        upper_half_x = half + (RULES["Mn.c1"] if upper_wide else RULES["Mn.c"])
        upper_half_y = max(half + RULES["Mn.c1"], upper_long / 2)
        self.rect(upper, x - upper_half_x, y - upper_half_y, x + upper_half_x, y + upper_half_y)

    def via_turn(self, lower, x, y):
        """Place one cut from a vertical wire on LOWER to a horizontal wire on the metal above."""
        cuts = {"Metal2": ("Via2", "Metal3"), "Metal3": ("Via3", "Metal4")}
        cut, upper = cuts[lower]
        x, y = snap(x), snap(y)
        half = RULES["Vn.a"] / 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        side, end = half + RULES["Mn.c"], half + RULES["Mn.c1"]
        self.rect(lower, x - side, y - end, x + side, y + end)
        self.rect(upper, x - end, y - side, x + end, y + side)

    def contact(self, x, y):
        """One Cont with its Metal1 pad; the caller provides the Activ or GatPoly under it."""
        half = RULES["Cnt.a"] / 2
        self.rect("Cont", x - half, y - half, x + half, y + half)
        self.rect("Metal1", x - half - RULES["M1.c1"], y - 0.18, x + half + RULES["M1.c1"], y + 0.18)

    def poly_contact(self, x, y):
        pad = RULES["Cnt.a"] / 2 + RULES["Cnt.d"]
        self.rect("GatPoly", x - pad, y - pad, x + pad, y + pad)
        self.contact(x, y)

    def place(self, cell_index, x, y, rotation=0, mirror=False):
        trans = db.Trans(rotation, mirror, um(x), um(y))
        self.cell.insert(db.CellInstArray(cell_index, trans))
        return trans
