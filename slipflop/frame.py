# Cell frame: boundary, rails and substrate tap

from . import devices
from .template import (BIAS_RAIL_WIDTH, HEIGHT, PTAP_HEIGHT, PTAP_INSET, RAIL_WIDTH,
                       VBIAS_Y, VCAS_Y, columns, COLUMN)


def draw(builder, width, bias_rails=True, tap=True):
    """Draw the parts every row cell shares, and return the cell width in um."""
    columns(width)
    builder.rect("prBoundary", 0, 0, width, HEIGHT)

    # supply rails, centred on the top and bottom edges
    half = RAIL_WIDTH / 2
    builder.pin("Metal1", "VEE", 0, -half, width, half)
    builder.pin("Metal1", "VCC", 0, HEIGHT - half, width, HEIGHT + half)

    # Substrate tap in the rail's inner half only. A flipped row below mirrors it about the
    # cell edge, so the two rows' Activ meet there but their contacts never overlap.
    if tap:
        devices.ptap(builder, "tap", PTAP_INSET, 0.0, width - 2 * PTAP_INSET, PTAP_HEIGHT)
    builder.rect("pSD", 0, -0.03, width, PTAP_HEIGHT + 0.03)

    # bias rails on Metal3
    if bias_rails:
        half = BIAS_RAIL_WIDTH / 2
        builder.pin("Metal3", "VBIAS", 0, VBIAS_Y - half, width, VBIAS_Y + half)
        builder.pin("Metal3", "VCAS", 0, VCAS_Y - half, width, VCAS_Y + half)
    return width


def track(index):
    return round(index * COLUMN, 4)
