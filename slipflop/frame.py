# Cell frame: boundary, rails and substrate tap

from . import devices
from .template import (BIAS_RAIL_WIDTH, HEIGHT, PTAP_INSET, PTAP_WIDTH, RAIL_WIDTH,
                       VBIAS_Y, VCAS_Y, columns, COLUMN)


def draw(builder, width, bias_rails=True):
    """Draw the parts every row cell shares, and return the cell width in um."""
    columns(width)
    builder.rect("prBoundary", 0, 0, width, HEIGHT)

    # supply rails, centred on the top and bottom edges
    half = RAIL_WIDTH / 2
    builder.pin("Metal1", "VEE", 0, -half, width, half)
    builder.pin("Metal1", "VCC", 0, HEIGHT - half, width, HEIGHT + half)

    # substrate tap under VEE, with pSD to both edges so abutted cells merge
    devices.ptap(builder, "tap", PTAP_INSET, -PTAP_WIDTH / 2, width - 2 * PTAP_INSET, PTAP_WIDTH)
    builder.rect("pSD", 0, -PTAP_WIDTH / 2 - 0.03, width, PTAP_WIDTH / 2 + 0.03)

    # bias rails on Metal3
    if bias_rails:
        half = BIAS_RAIL_WIDTH / 2
        builder.pin("Metal3", "VBIAS", 0, VBIAS_Y - half, width, VBIAS_Y + half)
        builder.pin("Metal3", "VCAS", 0, VCAS_Y - half, width, VCAS_Y + half)
    return width


def track(index):
    return round(index * COLUMN, 4)
