"""Bias rails, bias straps and enable ties of the routed block."""

from dataclasses import dataclass

# spacing on each metal in DBU: least, and next to a shape wider than the width given (kit's deck,
# M1.b, M1.e, Mn.b and Mn.e, each taken regardless of the parallel run)
SPACING = {
    "Metal1": (180, 300, 220),
    "Metal2": (210, 390, 240),
    "Metal3": (210, 390, 240),
    "Metal4": (210, 390, 240),
    "Metal5": (210, 390, 240),
}
# cuts keep their spacing from every other cut, of any net (V1.b, V2.b, V3.b)
CUTS = {"Via1": 220, "Via2": 220, "Via3": 220}

# the cells' bias pins, and the nets and pins they join in the block
BIAS_PINS = {"VBIAS": "vbias", "VCAS": "vcas"}
TIES = {"EN": ("vcas", "VCAS"), "EN_N": ("VEE", "VEE")}

# vias of the technology LEF used for the bias straps and the ties
STRAP_VIA = "Via3_XY"
TIE_VIAS = {"Metal3": "Via2_YX", "Metal1": "Via1_YY"}


class RailError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    layer: str
    x1: int
    y1: int
    x2: int
    y2: int

    @property
    def width(self):
        return min(self.x2 - self.x1, self.y2 - self.y1)

    def inside(self, other):
        return (self.layer == other.layer and other.x1 <= self.x1 and self.x2 <= other.x2
                and other.y1 <= self.y1 and self.y2 <= other.y2)


@dataclass(frozen=True)
class Master:
    name: str
    width: int
    height: int
    pins: dict        # pin name: list of Box, in the cell's own coordinates
    obstructions: tuple


@dataclass(frozen=True)
class Instance:
    name: str
    master: Master
    x: int            # lower-left corner of the placed cell
    y: int
    orient: str
    nets: dict        # pin name: net name


@dataclass(frozen=True)
class Row:
    x1: int
    x2: int
    y: int
    height: int
    orient: str


@dataclass(frozen=True)
class Via:
    name: str
    x: int
    y: int


@dataclass(frozen=True)
class Wiring:
    net: str
    boxes: tuple
    vias: tuple


# placement

ORIENTS = ("R0", "MX", "MY", "R180")


def place(box, instance):
    """A box of a master moved to where the instance puts it."""
    if instance.orient not in ORIENTS:
        raise RailError(f"{instance.name} is placed {instance.orient}; the flow knows only {', '.join(ORIENTS)}")
    width, height = instance.master.width, instance.master.height
    x1, x2 = box.x1, box.x2
    y1, y2 = box.y1, box.y2
    if instance.orient in ("MY", "R180"):
        x1, x2 = width - box.x2, width - box.x1
    if instance.orient in ("MX", "R180"):
        y1, y2 = height - box.y2, height - box.y1
    return Box(box.layer, x1 + instance.x, y1 + instance.y, x2 + instance.x, y2 + instance.y)


def place_via(via, instance):
    moved = place(Box("", via.x, via.y, via.x, via.y), instance)
    return Via(via.name, moved.x1, moved.y1)


def via_boxes(via, vias):
    """The metal and cut boxes of a placed via, from the technology's via table."""
    if via.name not in vias:
        raise RailError(f"the technology has no via {via.name}")
    return [Box(box.layer, box.x1 + via.x, box.y1 + via.y, box.x2 + via.x, box.y2 + via.y) for box in vias[via.name]]


# bias rails

def rail_band(masters, pin):
    """The height band of a bias pin, which must be the same full-width Metal3 strip in every cell."""
    if not masters:
        raise RailError("there are no cells to take the bias rails from")
    bands = {}
    for master in masters:
        boxes = master.pins.get(pin)
        if not boxes:
            raise RailError(f"{master.name} has no {pin} pin, so its row would break the {pin} rail")
        if len(boxes) != 1 or boxes[0].layer != "Metal3":
            raise RailError(f"{master.name}'s {pin} pin is not one Metal3 strip")
        box = boxes[0]
        if box.x1 != 0 or box.x2 != master.width:
            raise RailError(f"{master.name}'s {pin} pin runs from {box.x1} to {box.x2}, not across the cell (0 to {master.width})")
        bands.setdefault((box.y1, box.y2), []).append(master.name)
    if len(bands) > 1:
        found = "; ".join(f"{', '.join(names)} at {band[0]} to {band[1]}" for band, names in sorted(bands.items()))
        raise RailError(f"the cells put {pin} at different heights: {found}")
    return next(iter(bands))


def row_band(row, band):
    """A cell's band in a row, flipped with the row."""
    if row.orient == "R0":
        return row.y + band[0], row.y + band[1]
    if row.orient == "MX":
        return row.y + row.height - band[1], row.y + row.height - band[0]
    raise RailError(f"a row is {row.orient}; rows must be R0 or MX")


def strips(rows, band):
    """One Metal3 strip a row at the band, across the whole row including the gaps."""
    if not rows:
        raise RailError("the block has no rows")
    return tuple(Box("Metal3", row.x1, y1, row.x2, y2) for row in rows for y1, y2 in [row_band(row, band)])


# power straps

def supply_rails(rows):
    """Heights of the VCC and VEE rails, which lie on the row edges and flip with the rows."""
    found = {"VCC": set(), "VEE": set()}
    for row in rows:
        if row.orient == "R0":
            found["VEE"].add(row.y)
            found["VCC"].add(row.y + row.height)
        elif row.orient == "MX":
            found["VCC"].add(row.y)
            found["VEE"].add(row.y + row.height)
        else:
            raise RailError(f"a row is {row.orient}; rows must be R0 or MX")
    if found["VCC"] & found["VEE"]:
        raise RailError("a VCC rail and a VEE rail fall on one row edge; the rows do not alternate")
    return {net: sorted(heights) for net, heights in found.items()}


def strap_offsets(instances, rows, pitch, width, spacing, grid, pad_height):
    """Offsets from the core's left edge of the first VEE and the first VCC strap.

    Every strap's via stack onto its rails must keep clear of the cells' Metal2 and Metal3 near the
    rails (risers to VCC, ties to VEE, enable pins), so the strap's width over the via pads' height
    is kept free at each crossing. The end straps of each net lie within half a pitch of the row
    ends, so no end of a rail carries more than a segment between two straps does. Each VCC strap
    keeps at least the spacing from the VEE straps; of the pairs that do, the one with VCC nearest
    to the right of VEE is taken, then the VEE offset nearest a quarter pitch."""
    if not rows:
        raise RailError("the block has no rows")
    x1 = min(row.x1 for row in rows)
    x2 = max(row.x2 for row in rows)
    rails = supply_rails(rows)
    shapes = [box for instance in instances for box, _ in cell_shapes(instance) if box.layer in ("Metal2", "Metal3")]
    keep = SPACING["Metal2"][2]

    def usable(net, offset):
        placed = [x1 + offset + step * pitch for step in range((x2 - x1) // pitch + 2)
                  if x1 + offset + step * pitch + width // 2 <= x2]
        if not placed or placed[0] - width // 2 < x1:
            return False
        if placed[0] - x1 > pitch // 2 or x2 - placed[-1] > pitch // 2:
            return False
        for centre in placed:
            for height in rails[net]:
                crossing = Box("Metal2", centre - width // 2, height - pad_height // 2,
                               centre + width // 2, height + pad_height // 2)
                if any(gap(crossing, shape) < keep for shape in shapes):
                    return False
        return True

    valid = {net: [offset for offset in range(0, pitch, grid) if usable(net, offset)] for net in ("VEE", "VCC")}
    pairs = []
    for vee in valid["VEE"]:
        for vcc in valid["VCC"]:
            apart = (vcc - vee) % pitch
            if apart >= width + spacing and pitch - apart >= width + spacing:
                pairs.append((apart, abs(vee - pitch // 4), vee, vcc))
    if not pairs:
        raise RailError(f"no pair of strap offsets on the {grid} DBU grid keeps every via stack clear of the "
                        f"cells, the end straps within half of the {pitch} DBU pitch and VCC off VEE "
                        f"({len(valid['VEE'])} VEE and {len(valid['VCC'])} VCC offsets clear alone)")
    _, _, vee, vcc = min(pairs)
    return vee, vcc


# bias straps

def strap_columns(power, core_x1, core_x2, grid, width, clear=lambda net, x: True, every=2):
    """Centres of a VBIAS and a VCAS strap, three columns apart, in every other gap between the power straps.

    In each gap the pair nearest the middle whose vias clear the cells (clear(net, x)) is taken."""
    if not power:
        raise RailError("there are no power straps to place the bias straps between")
    edges = sorted((box.x1, box.x2) for box in power)
    room = SPACING["Metal4"][2] + width // 2
    pairs = []
    for (_, left), (right, _) in zip(edges, edges[1:]):
        middle = (left + right) // 2 - 3 * grid // 2
        candidates = [x for x in range(left + room + (-(left + room)) % grid, right - room - 3 * grid + 1, grid)]
        for vbias in sorted(candidates, key=lambda x: (abs(x - middle), x)):
            if clear("vbias", vbias) and clear("vcas", vbias + 3 * grid):
                pairs.append((vbias, vbias + 3 * grid))
                break
    columns = tuple(pairs[::every])
    if not columns:
        raise RailError(f"no gap between the {len(edges)} power straps holds a pair of bias straps clear of the cells")
    for vbias, vcas in columns:
        if not (core_x1 <= vbias - width // 2 and vcas + width // 2 <= core_x2):
            raise RailError(f"a bias strap at {vbias} or {vcas} leaves the core ({core_x1} to {core_x2})")
    return columns


def via_clear(x, rails, vias, shapes, name=STRAP_VIA):
    """Whether a strap's vias at x on every rail of its net keep the spacing from the cells' shapes."""
    for rail in rails:
        for box in via_boxes(Via(name, x, (rail.y1 + rail.y2) // 2), vias):
            if box.layer not in SPACING:
                continue
            for other in shapes:
                if other.layer == box.layer and gap(box, other) < needed(box, other):
                    return False
    return True


def straps(net, columns, rails, width):
    """Metal4 straps over every row's rail of one net, with a Via3 on each of its own rails."""
    if not rails:
        raise RailError(f"{net} has no rails to strap")
    bottom = min(rail.y1 for rail in rails)
    top = max(rail.y2 for rail in rails)
    boxes = []
    vias = []
    for x in columns:
        boxes.append(Box("Metal4", x - width // 2, bottom, x + width // 2, top))
        for rail in rails:
            if not rail.x1 <= x <= rail.x2:
                raise RailError(f"the {net} strap at {x} misses a rail ({rail.x1} to {rail.x2})")
            vias.append(Via(STRAP_VIA, x, (rail.y1 + rail.y2) // 2))
    return Wiring(net, tuple(boxes), tuple(vias))


# enable ties

def tie(instance, pin, vias, width=200):
    """Metal2 from an enable pin to the rail of the net it is tied to, and the via onto that rail.

    Both are drawn in the cell's own coordinates and then placed with it. The via sits in the
    rail's half next to the pin, so the Metal2 stays short."""
    master = instance.master
    net, rail_pin = TIES[pin]
    pins = master.pins.get(pin)
    rails = master.pins.get(rail_pin)
    if not pins or len(pins) != 1 or pins[0].layer != "Metal2":
        raise RailError(f"{master.name}'s {pin} pin is not one Metal2 shape")
    if not rails:
        raise RailError(f"{master.name} has no {rail_pin} pin to tie {pin} to")
    if instance.nets.get(pin) != net:
        raise RailError(f"{instance.name}/{pin} is on {instance.nets.get(pin)}, not on {net}")
    shape = pins[0]
    x = (shape.x1 + shape.x2) // 2
    rail = [box for box in rails if box.x1 <= x <= box.x2 and box.layer in TIE_VIAS]
    if len(rail) != 1:
        raise RailError(f"{master.name}'s {rail_pin} has no single rail on Metal1 or Metal3 under {pin}")
    rail = rail[0]
    via_name = TIE_VIAS[rail.layer]
    pad = [box for box in vias[via_name] if box.layer == "Metal2"][0]
    if rail.y1 >= shape.y2:
        y = rail.y1 + (rail.y2 - rail.y1) // 4
        metal = Box("Metal2", x - width // 2, shape.y1, x + width // 2, y + pad.y2)
    elif rail.y2 <= shape.y1:
        y = rail.y2 - (rail.y2 - rail.y1) // 4
        metal = Box("Metal2", x - width // 2, y + pad.y1, x + width // 2, shape.y2)
    else:
        raise RailError(f"{master.name}'s {pin} pin overlaps its {rail_pin} rail in height")
    via = Via(via_name, x, y)
    for box in via_boxes(via, vias):
        if box.layer == rail.layer and not box.inside(rail):
            raise RailError(f"the via tying {master.name}/{pin} sticks out of its {rail_pin} rail")
    return Wiring(net, (place(metal, instance),), (place_via(via, instance),))


def ties(instances, vias):
    """Every enable pin of every cell tied to its rail."""
    wiring = []
    for instance in instances:
        for pin in TIES:
            if pin in instance.master.pins:
                wiring.append(tie(instance, pin, vias))
    return tuple(wiring)


def merge_ties(wiring, power, vias):
    """Ties whose via lands in a power strap's via stack of the same net, joined through the stack instead.

    Such a tie's cut would overlap the stack's cuts, so it is left out, and the tie's Metal2 must
    then overlap the stack's Metal2 pad. power holds the grid's boxes with their nets."""
    merged = []
    for item in wiring:
        kept = []
        for via in item.vias:
            cuts = [box for box in via_boxes(via, vias) if box.layer in CUTS]
            clash = [(box, net) for box, net in power for cut in cuts
                     if box.layer == cut.layer and gap(box, cut) < CUTS[cut.layer]]
            if not clash:
                kept.append(via)
                continue
            if any(net != item.net for _, net in clash):
                raise RailError(f"the {item.net} tie's via at ({via.x}, {via.y}) lands on a cut of another net")
            pads = [box for box, net in power if net == item.net and box.layer == "Metal2"]
            if not any(gap(metal, pad) <= 0 for metal in item.boxes if metal.layer == "Metal2" for pad in pads):
                raise RailError(f"the {item.net} tie at ({via.x}, {via.y}) loses its via to a strap's stack "
                                "but does not reach the stack's Metal2")
        merged.append(Wiring(item.net, item.boxes, tuple(kept)))
    return tuple(merged)


# clearance

def gap(a, b):
    """Distance between two boxes on one layer, or a negative number where they overlap."""
    dx = max(a.x1 - b.x2, b.x1 - a.x2)
    dy = max(a.y1 - b.y2, b.y1 - a.y2)
    if dx < 0 and dy < 0:
        return max(dx, dy)
    if dx < 0:
        return dy
    if dy < 0:
        return dx
    return (dx * dx + dy * dy) ** 0.5


def needed(a, b):
    least, wide, wide_space = SPACING[a.layer]
    return wide_space if max(a.width, b.width) > wide else least


def cell_shapes(instance):
    """Every metal shape of a placed cell with its net, None for obstructions."""
    shapes = []
    for pin, boxes in instance.master.pins.items():
        for box in boxes:
            shapes.append((place(box, instance), instance.nets.get(pin)))
    for box in instance.master.obstructions:
        shapes.append((place(box, instance), None))
    return [(box, net) for box, net in shapes if box.layer in SPACING]


def clearance(wiring, instances, vias, others=(), containers=()):
    """Problems where the drawn wiring comes too near other metal on its layer.

    Metal of the same net may touch or overlap a drawn shape, or keep the spacing; obstructions
    have no net. others are shapes drawn by another step (the power grid), checked the same way.
    Two shapes of one net that lie inside one of its containers (a rail) merge into it."""
    drawn = []
    for item in wiring:
        for box in item.boxes:
            drawn.append((box, item.net))
        for via in item.vias:
            for box in via_boxes(via, vias):
                if box.layer in SPACING or box.layer in CUTS:
                    drawn.append((box, item.net))
    drawn = list(dict.fromkeys(drawn))
    shapes = [shape for instance in instances for shape in cell_shapes(instance)]
    shapes += [(box, net) for box, net in others if box.layer in SPACING or box.layer in CUTS]
    problems = []
    for number, (box, net) in enumerate(drawn):
        for other, other_net in shapes + drawn[number + 1:]:
            if other.layer != box.layer:
                continue
            distance = gap(box, other)
            if box.layer in CUTS:
                if distance < CUTS[box.layer] and box != other:
                    problems.append(f"{net} {box.layer} cut at ({box.x1}, {box.y1}) is {distance:.0f} from a cut "
                                    f"of {other_net} at ({other.x1}, {other.y1}), not {CUTS[box.layer]}")
                continue
            if other_net == net and (distance <= 0 or any(
                    box.inside(outer) and other.inside(outer) for outer, outer_net in containers if outer_net == net)):
                continue
            least = needed(box, other)
            if distance < least:
                what = other_net if other_net else "an obstruction"
                problems.append(f"{net} {box.layer} ({box.x1}, {box.y1}) to ({box.x2}, {box.y2}) is "
                                f"{distance:.0f} from {what} at ({other.x1}, {other.y1}) to ({other.x2}, {other.y2}), "
                                f"not {least}")
    return problems
