# Pieces shared by the cell generators

from .template import (BASE_DX, COLLECTOR_DX, COLUMN, HEIGHT, LOAD_TOP_OFFSET, MIDDLE_TAP_HEIGHT,
                       MIDDLE_TAP_Y, SLOT_PITCH, VBIAS_Y, VCAS_Y, track_x)

RAIL_REACH = 0.3
LOAD = (1.0, 2.0)

# ring ties run up each side edge this far in
EDGE_TIE_X = 0.40
TIE_WIDTH = 0.26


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
    last = ring_contacts(b, npn, ring_y)
    b.hwire("Metal1", outer.left + 0.12, last + 0.13, ring_y, 0.26)
    left = outer.left + 0.12 if edge == "left" else outer.right - 0.38
    b.rect("Metal1", left, RAIL_REACH, left + 0.26, ring_y + 0.13)
    return ring_y


def side_access(b, strip, x):
    """Extend a Metal1 terminal strip sideways to x and put a Via1 there."""
    b.hwire("Metal1", min(strip.left, x - 0.145), max(strip.right, x + 0.145), strip.cy, 0.24)
    b.via("Metal1", x, strip.cy, pad_long=0.29, upper_long=0.29)


def bar(b, columns, y):
    """Join source and drain columns on one Metal2 bar at y."""
    for column in columns:
        b.via("Metal1", column.cx, y, pad_long=0.29, upper_long=0.29)
    b.hwire("Metal2", columns[0].cx - 0.145, columns[-1].cx + 0.145, y, 0.29)


def stack(b, left, name, mirror=(8.0, 0.5, 4), cascode=(8.0, 0.13, 4), bottom=0.95, switch=None):
    """Cascode over mirror from x = left; return drains, their via height, gate points and right edge.

    A split tree's stack takes its select switch between the mirror and the cascode, drawn
    between them; its drains and the cascode's sources share a second bar above the first.
    """
    from . import devices

    mirror_device = devices.nmos(b, name + "M", left, bottom, *mirror)
    cascode_left = mirror_device["bbox"][0].right + 0.55
    switch_device = None
    if switch:
        switch_device = devices.nmos(b, name + "S", cascode_left, bottom, *switch)
        cascode_left = switch_device["bbox"][0].right + 0.55
    cascode_device = devices.nmos(b, name + "C", cascode_left, bottom, *cascode)
    to_vee(b, mirror_device["S"])

    # mirror drains and the next device's sources on one Metal2 bar
    mid_y = bottom + 0.55
    if switch_device:
        bar(b, mirror_device["D"] + switch_device["S"], mid_y)
        bar(b, switch_device["D"] + cascode_device["S"], mid_y + 0.5)
    else:
        bar(b, mirror_device["D"] + cascode_device["S"], mid_y)

    # cascode drains get a via each near their top
    drain_y = cascode_device["D"][0].top - 0.45
    for column in cascode_device["D"]:
        b.via("Metal1", column.cx, drain_y, pad_long=0.29, upper_long=0.29)

    # gate bars at one height above the taller device
    drawn = [device for device in (mirror_device, switch_device, cascode_device) if device]
    top = max(device["G"][0].top for device in drawn)
    gate_y = top + 0.19
    for device in drawn:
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
    result = {"drains": cascode_device["D"], "drain_y": drain_y, "gate": mirror_gate,
              "right": cascode_device["bbox"][0].right}
    if switch_device:
        gates = switch_device["G"]
        result["switch"] = (gates[0].left, gates[-1].right, gate_y)
    return result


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
        b.hwire("Metal1", min(gate.cx - 0.13, x - 0.145), max(gate.cx + 0.13, x + 0.145), contact_y, 0.29)
        b.via("Metal1", x, contact_y, pad_long=0.29, upper_long=0.29)
        pins[name] = b.pin("Metal2", name, x - 0.1, contact_y - 0.4, x + 0.1, contact_y + 0.4)
    return {"vg": (join[0].cx, vg_y), "pins": pins}


def hbt_row(b, first, y, names):
    """Place npn13G2 in slots of one row; NAMES holds a name or None per slot. Return name -> device."""
    from . import devices

    placed = {}
    for index, name in enumerate(names):
        if name:
            placed[name] = devices.npn(b, name, round(first + SLOT_PITCH * index, 4), y)
    return placed


def ring_contacts(b, npn, y):
    """Contacts along one bar of an npn13G2 ring at height y; return the last x."""
    outer = npn["ring"][0]
    return contact_run(b, outer.left, outer.right, y)


def contact_run(b, left, right, y):
    """Contacts 0.36 um apart along a ring bar from left to right; return the last x."""
    x = last = left + 0.25
    while x < right - 0.2:
        b.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        last = x
        x += 0.36
    return last


def ring_ties(b, width, level1, level2):
    """Tie the HBT rings of both rows to VEE.

    A ptap1 on the bar between the rows takes every level-1 ring, contacts along the
    bottom bars take the level-2 rings, and both Metal1 strips run to a tie down each
    side edge into the VEE rail.
    """
    from . import devices

    strips = []
    if level1:
        rings = [npn["ring"][0] for npn in level1]
        left = min(ring.left for ring in rings)
        right = max(ring.right for ring in rings)
        devices.ptap(b, "middle", left, MIDDLE_TAP_Y, right - left, MIDDLE_TAP_HEIGHT)
        strips.append(MIDDLE_TAP_Y + MIDDLE_TAP_HEIGHT / 2)
    if level2:
        # rings that share bars get one run of contacts, so no two overlap
        outer, inner = level2[0]["ring"]
        y = (outer.bottom + inner.bottom) / 2
        runs = []
        for ring in sorted((npn["ring"][0] for npn in level2), key=lambda box: box.left):
            if runs and ring.left < runs[-1][1]:
                runs[-1][1] = max(runs[-1][1], ring.right)
            else:
                runs.append([ring.left, ring.right])
        for left, right in runs:
            contact_run(b, left, right, y)
        strips.append(y)
    for y in strips:
        b.hwire("Metal1", EDGE_TIE_X, width - EDGE_TIE_X, y, TIE_WIDTH)
    top = max(strips) + TIE_WIDTH / 2
    for left in (EDGE_TIE_X, width - EDGE_TIE_X - TIE_WIDTH):
        b.rect("Metal1", left, RAIL_REACH, left + TIE_WIDTH, top)


def access(b, npn, terminal, side):
    """Extend a base or collector strip to its access column on one side; return x, y of its Via1."""
    dx = BASE_DX if terminal == "B" else COLLECTOR_DX
    strip = npn[terminal][0]
    x = npn["E"][0].cx + (dx if side == "R" else -dx)
    side_access(b, strip, x)
    return x, strip.cy


def pair_pins(b, left, right, names, terminal="B"):
    """Bring two base strips to adjacent columns at the boundary of two touching HBTs and pin them."""
    boundary = (left["E"][0].cx + right["E"][0].cx) / 2
    column = int(round(boundary / COLUMN))
    pins = []
    for npn, index, name in ((left, column - 1, names[0]), (right, column, names[1])):
        x = track_x(index)
        strip = npn[terminal][0]
        side_access(b, strip, x)
        pins.append(b.pin("Metal2", name, x - 0.1, strip.cy - 1.2, x + 0.1, strip.cy + 0.145))
    return pins


def loads(b, column, names):
    """Two rppd loads from VCC, NAMES[0] left of column line COLUMN and NAMES[1] on it.

    Returns the x and y of each load's lower Via1.
    """
    from . import devices

    width, length = LOAD
    body_y = HEIGHT - LOAD_TOP_OFFSET - length
    result = {}
    drawn = []
    for name, index, offset in ((names[0], column - 1, -width), (names[1], column, 0.0)):
        x = track_x(index)
        load = devices.rppd(b, "R" + name, x + offset, body_y, width, length)
        drawn.append(load)
        bottom, top = load["MINUS"][0], load["PLUS"][0]
        b.rect("Metal1", top.left, top.bottom, top.right, HEIGHT)
        b.hwire("Metal1", min(x - 0.145, bottom.left), max(x + 0.145, bottom.right), bottom.cy, 0.3)
        b.via("Metal1", x, bottom.cy, pad_long=0.29, upper_long=0.29)
        result[name] = (x, bottom.cy)

    # one implant and block region over both, so their edges leave no slivers
    boxes = [load["bbox"][0] for load in drawn]
    left = min(box.left for box in boxes)
    right = max(box.right for box in boxes)
    b.rect("pSD", left + 0.02, boxes[0].bottom, right - 0.02, boxes[0].top)
    b.rect("EXTBlock", left, boxes[0].bottom, right, boxes[0].top)
    b.rect("SalBlock", left, body_y, right, body_y + length)
    return result


def output_pins(b, drops, tracks):
    """Pin each load's drop to its Metal3 track as a cell output."""
    for net, (x, y) in drops.items():
        track_y = tracks[net]
        b.rect("Metal2.pin", x - 0.1, min(track_y, y) - 0.1, x + 0.1, max(track_y, y))
        b.label("Metal2", net, x, (track_y + y) / 2)


def emitter_drop(b, npn, y):
    """Run an emitter down on Metal2 to y."""
    e = npn["E"][0]
    b.vwire("Metal2", e.cx, y, e.bottom + 0.1, 0.3)


def emitter_via(b, npn):
    """Via2 on an emitter pad, for a Metal3 join at the emitter height."""
    e = npn["E"][0]
    b.via("Metal2", e.cx, e.cy, pad_long=0.5)
    return e.cx, e.cy


def to_vcc(b, x, y):
    """Metal2 from a Via1 at x, y up to the VCC rail."""
    top = HEIGHT - 0.3
    b.via("Metal1", x, y, pad_long=0.29, upper_long=0.29)
    b.vwire("Metal2", x, y, top, 0.2)
    b.via("Metal1", x, top, pad_long=0.29, upper_long=0.29)


def tail_to_stack(b, npn, stack):
    """An emitter down to the cascode drains of its tail stack."""
    e = npn["E"][0]
    drains = stack["drains"]
    emitter_drop(b, npn, stack["drain_y"])
    b.hwire("Metal2", min(e.cx, drains[0].cx) - 0.15, max(e.cx, drains[-1].cx) + 0.145,
            stack["drain_y"], 0.29)


def vg_route(b, gates, vg):
    """VG on one Metal1 route over every mirror gate to the enable switches' VG point."""
    vx, vy = vg
    route_y = gates[0][1] + 0.52
    xs = [x for x, _ in gates] + [vx]
    for x, y in gates:
        b.vwire("Metal1", x, y, route_y + 0.08, 0.26)
    b.hwire("Metal1", min(xs) - 0.13, max(xs) + 0.13, route_y, 0.16)
    b.rect("Metal1", vx - 0.08, vy - 0.08, vx + 0.08, route_y + 0.08)
