# Kit device placement

from .geometry import Box, db
from .tech import DBU
from .template import check_nx

KIT_LIBRARY = "SG13_dev"


class DeviceError(ValueError):
    pass


class Device:
    """A placed kit PCell with its terminals as boxes in the parent's um."""

    def __init__(self, name, kind, terminals):
        self.name = name
        self.kind = kind
        self.terminals = terminals

    def __getitem__(self, terminal):
        return self.terminals[terminal]


def _shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    boxes = []
    for polygon in region.each():
        b = polygon.bbox()
        boxes.append(Box(b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return boxes


def _variant(layout, name, params):
    cell = layout.create_cell(name, KIT_LIBRARY, params)
    if cell is None:
        raise DeviceError(f"the kit library {KIT_LIBRARY} has no PCell {name}; "
                          "run under klayout with KLAYOUT_PATH set to the kit's klayout folder")
    return cell


def _moved(boxes, x, y):
    return [Box(b.left + x, b.bottom + y, b.right + x, b.top + y) for b in boxes]


def bbox(layout, cell):
    b = cell.bbox()
    return Box(b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU)


def npn(builder, name, x, y, nx=1):
    """Place an npn13G2 with its emitter centre at x, y."""
    nx = check_nx(nx)
    cell = _variant(builder.layout, "npn13G2", {"Nx": nx})
    builder.place(cell.cell_index(), x, y)
    metal1 = sorted(_shapes(builder.layout, cell, (8, 2)), key=lambda b: b.bottom)
    metal2 = _shapes(builder.layout, cell, (10, 0))
    terminals = {"B": _moved(metal1[:1], x, y), "C": _moved(metal1[1:], x, y),
                 "E": _moved(metal2, x, y), "bbox": _moved([bbox(builder.layout, cell)], x, y),
                 "ring": _moved(_ring(builder.layout, cell), x, y)}
    return Device(name, "npn13G2", terminals)


def _ring(layout, cell):
    """Return the outer and inner box of the npn13G2 substrate ring Activ."""
    index = layout.find_layer(1, 0)
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    largest = max(region.each(), key=lambda p: p.bbox().area())
    outer = largest.bbox()
    holes = [db.Polygon(list(largest.each_point_hole(i))) for i in range(largest.holes())]
    inner = max(holes, key=lambda h: h.area()).bbox() if holes else outer
    return [Box(outer.left * DBU, outer.bottom * DBU, outer.right * DBU, outer.top * DBU),
            Box(inner.left * DBU, inner.bottom * DBU, inner.right * DBU, inner.top * DBU)]


def nmos(builder, name, x, y, width, length, fingers=1):
    """Place an sg13_lv_nmos with the lower left of its Activ at x, y."""
    if fingers < 1 or int(fingers) != fingers:
        raise DeviceError(f"{name}: finger count {fingers} is not a whole number of at least 1")
    params = {"w": f"{width}u", "l": f"{length}u", "ng": int(fingers)}
    if width / fingers < 0.15 or length < 0.13:
        raise DeviceError(f"{name}: w {width} um over {fingers} fingers or l {length} um is below the kit minimum")
    cell = _variant(builder.layout, "nmos", params)
    builder.place(cell.cell_index(), x, y)
    columns = sorted(_shapes(builder.layout, cell, (8, 0)), key=lambda b: b.left)
    gates = sorted(_shapes(builder.layout, cell, (5, 0)), key=lambda b: b.left)
    terminals = {"S": _moved(columns[0::2], x, y), "D": _moved(columns[1::2], x, y),
                 "G": _moved(gates, x, y), "bbox": _moved([bbox(builder.layout, cell)], x, y)}
    return Device(name, "sg13_lv_nmos", terminals)


def rppd(builder, name, x, y, width=1.0, length=2.0):
    """Place an rppd with the lower left of its body at x, y."""
    if width < 0.5 or length < 0.5:
        raise DeviceError(f"{name}: rppd w {width} um or l {length} um is below 0.5 um")
    cell = _variant(builder.layout, "rppd", {"w": f"{width}u", "l": f"{length}u"})
    builder.place(cell.cell_index(), x, y)
    ends = sorted(_shapes(builder.layout, cell, (8, 0)), key=lambda b: b.bottom)
    terminals = {"MINUS": _moved(ends[:1], x, y), "PLUS": _moved(ends[1:], x, y),
                 "bbox": _moved([bbox(builder.layout, cell)], x, y)}
    return Device(name, "rppd", terminals)


def ptap(builder, name, x, y, width, length=0.78):
    """Place a ptap1 with the lower left of its Activ at x, y."""
    cell = _variant(builder.layout, "ptap1", {"w": f"{width}u", "l": f"{length}u"})
    builder.place(cell.cell_index(), x, y)
    return Device(name, "ptap1", {"bbox": _moved([bbox(builder.layout, cell)], x, y)})
