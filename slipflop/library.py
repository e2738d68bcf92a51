# The slipflop cell library

import importlib
import inspect

from . import catalog
from .geometry import Builder, db
from .template import TemplateError, check_nx, columns
from .devices import DeviceError


class CellError(ValueError):
    pass


DRAWN_NX = (1,)


def _drive(params):
    nx = check_nx(params.get("nx", 1))
    if nx not in DRAWN_NX:
        raise TemplateError(f"Nx {nx} is a later drive; this release draws Nx {', '.join(map(str, DRAWN_NX))}")
    return nx


# checks of each catalogue parameter, returning the value the generator gets
CHECKS = {"nx": _drive}


def entry(name):
    """The catalogue entry of cell NAME."""
    try:
        return catalog.cell(name)
    except catalog.CatalogError:
        raise CellError(f"no cell named {name!r}; the library has {', '.join(sorted(catalog.names()))}") from None


def generator(name):
    """The draw function of cell NAME, found from its catalogue entry."""
    found = entry(name)
    path = f"slipflop/cells/{found.module}.py"
    try:
        module = importlib.import_module(f"{__package__}.cells.{found.module}")
    except ModuleNotFoundError as error:
        if error.name != f"{__package__}.cells.{found.module}":
            raise
        raise CellError(f"{name}: its generator {path} is missing") from None
    function = getattr(module, found.function, None)
    if not callable(function):
        raise CellError(f"{name}: its generator {found.function} is missing from {path}")
    return function


def arguments(name, function, params):
    """Checked parameters of cell NAME, as keywords for its generator FUNCTION."""
    taken = inspect.signature(function).parameters
    keywords = {}
    for key in entry(name).params:
        if key not in CHECKS:
            raise CellError(f"{name}: the library has no check for parameter {key}")

        # A drive that the generator does not take is still checked, because only Nx 1 is drawn.
        value = CHECKS[key](params)
        if key in taken:
            keywords[key] = value
    return keywords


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
    defaults = entry(name).params
    unknown = set(params) - set(defaults)
    if unknown:
        raise CellError(f"{name} has no parameter {', '.join(sorted(unknown))}")
    try:
        if "nx" in defaults:
            _drive(params)
    except TemplateError as error:
        raise CellError(f"{name}: {error}") from error


def draw(builder, name, params):
    """Draw cell NAME with its generator into BUILDER's cell; return its width."""
    check_params(name, params)
    function = generator(name)
    return function(builder, **arguments(name, function, params))


def build(name, params=None):
    """Build cell NAME into a new layout and return the layout."""
    params = dict(params or {})
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(name)
    try:
        width = draw(Builder(layout, cell), name, params)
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
