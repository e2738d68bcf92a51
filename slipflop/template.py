# Row template

COLUMN = 0.48
TRACK = 0.42
TRACKS = 49
HEIGHT = round(TRACKS * TRACK, 4)

RAIL_WIDTH = 1.20
VBIAS_Y = 2.10
VCAS_Y = 2.94
BIAS_RAIL_WIDTH = 0.42

PTAP_HEIGHT = 0.60
PTAP_INSET = 0.12

# cells draw no Metal4, so every column is free for straps; the pitch is set by a row of sf_buf_1 at its
# highest tree current against the Metal1 limit at 125 C
STRAP_LAYER = "Metal4"
STRAP_PITCH_MAX = 21.0

NX_RANGE = (1, 10)

# HBT rows: level 2 (clock pairs, followers) and level 1 (data and hold pairs) above it.
# Neighbouring npn13G2 share one substrate-ring bar, so the pitches are the ring's outer
# size less one 0.50 um bar, across a row and between the rows.
LEVEL2_Y = 7.25
LEVEL1_Y = 13.46
SLOT_PITCH = 5.80
BASE_DX = 1.44
COLLECTOR_DX = 1.92

# middle tap, on the bar the two rows share
MIDDLE_TAP_Y = 10.33
MIDDLE_TAP_HEIGHT = 0.50

# load body, from the top edge
LOAD_TOP_OFFSET = 0.78


class TemplateError(ValueError):
    pass


def columns(width):
    """Return the number of 0.48 um columns in a cell width, or raise."""
    try:
        width = float(width)
    except (TypeError, ValueError):
        raise TemplateError(f"cell width {width!r} is not a number")
    count = width / COLUMN
    if width <= 0 or abs(count - round(count)) > 1e-6:
        raise TemplateError(
            f"cell width {width} um is not a whole number of {COLUMN} um columns")
    return int(round(count))


def check_nx(nx):
    """Return Nx as an int, or raise for a value the npn13G2 model does not cover."""
    if isinstance(nx, bool) or not isinstance(nx, (int, float, str)):
        raise TemplateError(f"Nx {nx!r} is not a number")
    try:
        value = float(nx)
    except ValueError:
        raise TemplateError(f"Nx {nx!r} is not a number")
    low, high = NX_RANGE
    if value != int(value) or not low <= value <= high:
        raise TemplateError(f"Nx {nx} is outside the whole numbers {low} to {high}")
    return int(value)


def slot_x(first, index):
    """Return the emitter x of HBT slot INDEX in a row whose slot 0 is at FIRST."""
    return round(first + SLOT_PITCH * index, 4)


def metal3_track(index):
    """Return the y of horizontal Metal3 track INDEX, counted from VEE."""
    return round(index * TRACK, 4)


def track_x(index):
    """Return the x of vertical Metal2 track INDEX inside a cell."""
    if index < 1:
        raise TemplateError(f"track {index} lies on or left of the cell edge")
    return round(index * COLUMN, 4)


def rails():
    """Return the rails as name -> (layer, y centre, width)."""
    return {
        "VEE": ("Metal1", 0.0, RAIL_WIDTH),
        "VCC": ("Metal1", HEIGHT, RAIL_WIDTH),
        "VBIAS": ("Metal3", VBIAS_Y, BIAS_RAIL_WIDTH),
        "VCAS": ("Metal3", VCAS_Y, BIAS_RAIL_WIDTH),
    }
