# The slipflop cell library

from .geometry import Builder, db
from .template import TemplateError, check_nx, columns
from .devices import DeviceError
from .cells import buf, latch

try:
    from .cells import bias
except ImportError:
    bias = None


class CellError(ValueError):
    pass


DRAWN_NX = (1,)


def _buf(builder, params):
    return buf.draw(builder, nx=_drive(params))


def _drive(params):
    nx = check_nx(params.get("nx", 1))
    if nx not in DRAWN_NX:
        raise TemplateError(f"Nx {nx} is a later drive; this release draws Nx {', '.join(map(str, DRAWN_NX))}")
    return nx


def _bias(builder, params):
    return bias.draw(builder)


def _lat(builder, params):
    _drive(params)
    return latch.draw_lat(builder)


def _dff(builder, params):
    _drive(params)
    return latch.draw_dff(builder)


CELLS = {
    "sf_buf_1": (_buf, {"nx": 1}),
    "sf_lat_1": (_lat, {"nx": 1}),
    "sf_dff_1": (_dff, {"nx": 1}),
    "sf_bias": (_bias, {}),
}


def parse_params(text):
    """Parse 'name=value,name=value' into a dict of strings."""
    params = {}
    for item in filter(None, (part.strip() for part in (text or "").split(","))):
        if "=" not in item:
            raise CellError(f"parameter {item!r} is not of the form name=value")
        key, value = item.split("=", 1)
        params[key.strip()] = value.strip()
    return params


def check_params(name, params):
    """Raise CellError for an unknown cell, an unknown parameter or a bad value."""
    if name not in CELLS:
        raise CellError(f"no cell named {name!r}; the library has {', '.join(sorted(CELLS))}")
    unknown = set(params) - set(CELLS[name][1])
    if unknown:
        raise CellError(f"{name} has no parameter {', '.join(sorted(unknown))}")
    try:
        if "nx" in CELLS[name][1]:
            _drive(params)
    except TemplateError as error:
        raise CellError(f"{name}: {error}") from error


def build(name, params=None):
    """Build cell NAME into a new layout and return the layout."""
    params = dict(params or {})
    check_params(name, params)
    draw = CELLS[name][0]
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    try:
        width = draw(Builder(layout, cell), params)
        columns(width)
    except (TemplateError, DeviceError) as error:
        raise CellError(f"{name}: {error}") from error
    own_subcell_names(layout, cell)
    return layout


def own_subcell_names(layout, top):
    """Prefix every sub-cell with the top cell's name.

    The kit's PCell variants come out as ptap1, nmos, nmos$1 and so on in every
    cell, with contents that differ from cell to cell. A block that streams in
    several cells' GDS would merge the equal names into one, so each is renamed.
    """
    taken = {cell.name for cell in layout.each_cell()}
    for index in top.called_cells():
        sub = layout.cell(index)
        name = f"{top.name}_{sub.name.replace('$', '_')}"
        if name in taken:
            raise CellError(f"{top.name}: sub-cell name {name} is taken twice")
        taken.add(name)
        sub.name = name


def write(layout, path):
    """Write GDS with plain cells, so it reads without the kit's PCells."""
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
