# Pieces shared by the cell generators

from .template import COLUMN, VBIAS_Y, VCAS_Y, track_x

RAIL_REACH = 0.3


def gate_bar(b, device, top=True, height=0.40):
    """Join a device's gate fingers with a poly bar and contact it; return the contact point."""
    gates = device["G"]
    if top:
        bottom = gates[0].top - 0.01
        y = bottom + 0.01 + height / 2
        b.rect("GatPoly", gates[0].left, bottom, gates[-1].right, bottom + 0.01 + height)
    else:
        top_edge = gates[0].bottom + 0.01
        y = top_edge - 0.01 - height / 2
        b.rect("GatPoly", gates[0].left, top_edge - 0.01 - height, gates[-1].right, top_edge)
    x = (gates[0].cx + gates[-1].cx) / 2 if len(gates) > 1 else gates[0].cx
    b.poly_contact(x, y)
    return x, y


def to_vee(b, columns):
    """Run Metal1 columns straight down into the VEE rail."""
    for column in columns:
        b.rect("Metal1", column.left, RAIL_REACH, column.right, column.bottom + 0.1)


def to_bias_rail(b, x, y, rail):
    """Drop from a Metal1 point at x, y to the VBIAS or VCAS Metal3 rail with Metal2."""
    rail_y = {"VBIAS": VBIAS_Y, "VCAS": VCAS_Y}[rail]
    b.via("Metal1", x, y, pad_long=0.29, upper_long=0.5)
    if abs(y - rail_y) > 0.01:
        b.vwire("Metal2", x, rail_y, y, 0.2)
    b.via("Metal2", x, rail_y, pad_long=0.5)


def ring_tie(b, npn, edge):
    """Contact an npn13G2 substrate ring along its bottom side and run Metal1 to VEE at one edge."""
    outer, inner = npn["ring"]
    ring_y = (outer.bottom + inner.bottom) / 2
    x = outer.left + 0.25
    last = x
    while x < outer.right - 0.2:
        b.rect("Cont", x - 0.08, ring_y - 0.08, x + 0.08, ring_y + 0.08)
        last = x
        x += 0.36
    b.hwire("Metal1", outer.left + 0.12, last + 0.13, ring_y, 0.26)
    left = outer.left + 0.12 if edge == "left" else outer.right - 0.38
    b.rect("Metal1", left, RAIL_REACH, left + 0.26, ring_y + 0.13)
    return ring_y


def side_access(b, strip, x):
    """Extend a Metal1 terminal strip sideways to x and put a Via1 there."""
    b.hwire("Metal1", min(strip.left, x - 0.145), max(strip.right, x + 0.145), strip.cy, 0.24)
    b.via("Metal1", x, strip.cy, pad_long=0.29, upper_long=0.29)


def stack(b, left, name, mirror=(8.0, 0.5, 4), cascode=(8.0, 0.13, 4), bottom=0.95):
    """Cascode over mirror from x = left; return drains, their via height, gate points and right edge."""
    from . import devices

    mirror_device = devices.nmos(b, name + "M", left, bottom, *mirror)
    cascode_left = mirror_device["bbox"][0].right + 0.55
    cascode_device = devices.nmos(b, name + "C", cascode_left, bottom, *cascode)
    to_vee(b, mirror_device["S"])

    # mirror drains and cascode sources on one Metal2 bar
    mid_y = bottom + 0.55
    middle = mirror_device["D"] + cascode_device["S"]
    for column in middle:
        b.via("Metal1", column.cx, mid_y, pad_long=0.29, upper_long=0.29)
    b.hwire("Metal2", middle[0].cx - 0.145, middle[-1].cx + 0.145, mid_y, 0.29)

    # cascode drains get a via each near their top
    drain_y = cascode_device["D"][0].top - 0.45
    for column in cascode_device["D"]:
        b.via("Metal1", column.cx, drain_y, pad_long=0.29, upper_long=0.29)

    # gate bars at one height above the taller device
    top = max(mirror_device["G"][0].top, cascode_device["G"][0].top)
    gate_y = top + 0.19
    for device in (mirror_device, cascode_device):
        gates = device["G"]
        b.rect("GatPoly", gates[0].left, gates[0].top - 0.01, gates[-1].right, gate_y + 0.2)
    mirror_gate = (mirror_device["G"][0].cx, gate_y)
    cascode_gate = ((cascode_device["G"][0].cx + cascode_device["G"][-1].cx) / 2, gate_y)
    b.poly_contact(*mirror_gate)
    b.poly_contact(*cascode_gate)

    # cascode gate down to the VCAS rail
    b.via("Metal1", cascode_gate[0], gate_y, pad_long=0.29, upper_long=0.5)
    b.via("Metal2", cascode_gate[0], gate_y, pad_long=0.5)
    b.rect("Metal3", cascode_gate[0] - 0.145, VCAS_Y, cascode_gate[0] + 0.145, gate_y + 0.145)
    return {"drains": cascode_device["D"], "drain_y": drain_y, "gate": mirror_gate,
            "right": cascode_device["bbox"][0].right}


def ring_row_tie(b, npns, right_edge):
    """Contact every ring along its bottom side, join them in one Metal1 strip, tie it to VEE at both ends."""
    ring_y = None
    for npn in npns:
        outer, inner = npn["ring"]
        ring_y = (outer.bottom + inner.bottom) / 2
        x = outer.left + 0.25
        while x < outer.right - 0.2:
            b.rect("Cont", x - 0.08, ring_y - 0.08, x + 0.08, ring_y + 0.08)
            x += 0.36
    first = npns[0]["ring"][0]
    last = npns[-1]["ring"][0]
    b.hwire("Metal1", first.left + 0.12, last.right - 0.12, ring_y, 0.26)
    for left in (first.left + 0.12, last.right - 0.38):
        b.rect("Metal1", left, RAIL_REACH, left + 0.26, ring_y + 0.13)
    return ring_y


def channel(b, y, points, width=0.2):
    """Join points on a horizontal Metal3 track at y; each point rises or falls to it on Metal2."""
    xs = []
    for x, start in points:
        if abs(start - y) > 0.01:
            b.vwire("Metal2", x, min(start, y), max(start, y), 0.2)
        b.via_turn("Metal2", x, y)
        xs.append(x)
    b.hwire("Metal3", min(xs) - 0.145, max(xs) + 0.145, y, width)


def enable_switches(b, left, en_track=None):
    """Draw the EN pass switch and the EN_N pull-down; return the VG landing point.

    Without en_track the EN_N pin takes the first column right of the pull-down's gate.
    """
    from . import devices

    bottom = 1.6
    pulldown = devices.nmos(b, "MENN", left, bottom, 1.0, 0.5, 1)
    if en_track is None:
        en_track = int(pulldown["G"][0].cx / COLUMN + 0.2) + 1
    passgate = devices.nmos(b, "MEN", pulldown["bbox"][0].right + 0.6, bottom, 1.0, 0.5, 1)

    # pull-down source to VEE
    source = pulldown["S"][0]
    b.rect("Metal1", source.left, 0.3, source.right, source.bottom + 0.1)

    # pass-gate drain to the VBIAS rail
    drain = passgate["D"][0]
    b.via("Metal1", drain.cx, VBIAS_Y, pad_long=0.29, upper_long=0.5)
    b.via("Metal2", drain.cx, VBIAS_Y, pad_long=0.5)

    # VG joins pull-down drain and pass-gate source above the Activ
    vg_y = bottom + 1.0 + 0.35
    join = [pulldown["D"][0], passgate["S"][0]]
    for column in join:
        b.rect("Metal1", column.left, column.top - 0.1, column.right, vg_y + 0.08)
    b.hwire("Metal1", join[0].left, join[1].right, vg_y, 0.16)

    # gates down to contacts, then to their pins
    contact_y = 1.15
    pins = {}
    for name, device, index in (("EN_N", pulldown, en_track), ("EN", passgate, en_track + 1)):
        gate = device["G"][0]
        b.rect("GatPoly", gate.left, contact_y - 0.15, gate.right, gate.bottom + 0.01)
        b.contact(gate.cx, contact_y)
        x = track_x(index)
        b.hwire("Metal1", min(gate.cx, x) - 0.13, max(gate.cx, x) + 0.13, contact_y, 0.26)
        b.via("Metal1", x, contact_y, pad_long=0.29, upper_long=0.29)
        pins[name] = b.pin("Metal2", name, x - 0.1, contact_y - 0.4, x + 0.1, contact_y + 0.4)
    return {"vg": (join[0].cx, vg_y), "pins": pins}
