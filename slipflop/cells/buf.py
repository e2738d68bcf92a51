# sf_buf_1: differential buffer

from .. import devices, frame, parts
from ..frame import track
from ..tech import RULES
from ..template import COLUMN, HEIGHT, VBIAS_Y, VCAS_Y

WIDTH_COLUMNS = 30
ACTIV_BOTTOM = 0.95
FINGER = 2.0
LOAD = (1.0, 2.0)


def tail_stack(b, left, mirror_width=8.0, mirror_length=0.5, cascode_width=8.0, fingers=4):
    """Draw cascode over mirror from x=left; return the nets' landing points."""
    top = ACTIV_BOTTOM + FINGER
    mirror = devices.nmos(b, "MM", left, ACTIV_BOTTOM, mirror_width, mirror_length, fingers)
    cascode_left = mirror["bbox"][0].right + 0.55
    cascode = devices.nmos(b, "MC", cascode_left, ACTIV_BOTTOM, cascode_width, 0.13, fingers)

    # mirror sources down to VEE
    for column in mirror["S"]:
        b.rect("Metal1", column.left, 0.3, column.right, column.bottom + 0.1)

    # mirror drains and cascode sources on one Metal2 bar
    mid_y = ACTIV_BOTTOM + 0.55
    middle = mirror["D"] + cascode["S"]
    for column in middle:
        b.via("Metal1", column.cx, mid_y, pad_long=0.29, upper_long=0.29)
    b.hwire("Metal2", middle[0].cx - 0.145, middle[-1].cx + 0.145, mid_y, 0.29)

    # cascode drains on a Metal2 bar, the tail node
    tail_y = top - 0.45
    for column in cascode["D"]:
        b.via("Metal1", column.cx, tail_y, pad_long=0.29, upper_long=0.29)

    # gate bars across the finger ends, each with one contact
    bar_bottom = top + 0.18
    bar_top = bar_bottom + 0.40
    gate_y = (bar_bottom + bar_top) / 2
    for device in (mirror, cascode):
        gates = device["G"]
        b.rect("GatPoly", gates[0].left, bar_bottom - 0.01, gates[-1].right, bar_top)
    mirror_gate = (mirror["G"][0].cx, gate_y)
    cascode_gate = ((cascode["G"][0].cx + cascode["G"][-1].cx) / 2, gate_y)
    for x, y in (mirror_gate, cascode_gate):
        b.poly_contact(x, y)

    # cascode gate up to the VCAS rail
    b.via("Metal1", cascode_gate[0], cascode_gate[1], pad_long=0.29, upper_long=0.5)
    b.via("Metal2", cascode_gate[0], cascode_gate[1], pad_long=0.5)
    b.rect("Metal3", cascode_gate[0] - 0.145, VCAS_Y, cascode_gate[0] + 0.145, cascode_gate[1] + 0.145)
    return {"tail": (cascode["D"], tail_y), "gate": mirror_gate, "right": cascode["bbox"][0].right,
            "mirror": mirror, "cascode": cascode}


def enable_switches(b, left, en_track=None):
    """Draw the EN pass switch and the EN_N pull-down; return the VG landing point.

    Without en_track the EN_N pin takes the first column right of the pull-down's gate.
    """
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
        x = track(index)
        b.hwire("Metal1", min(gate.cx, x) - 0.13, max(gate.cx, x) + 0.13, contact_y, 0.26)
        b.via("Metal1", x, contact_y, pad_long=0.29, upper_long=0.29)
        pins[name] = b.pin("Metal2", name, x - 0.1, contact_y - 0.4, x + 0.1, contact_y + 0.4)
    return {"vg": (join[0].cx, vg_y), "pins": pins}


def draw(b, nx=1):
    width = frame.draw(b, WIDTH_COLUMNS * COLUMN)
    middle = width / 2

    # input pair, rings touching in the middle
    pitch = 6.70
    y = 7.25
    left = devices.npn(b, "Q1", middle - pitch / 2, y, nx)
    right = devices.npn(b, "Q2", middle + pitch / 2, y, nx)

    # tail stack, then enable switches
    stack = tail_stack(b, 1.6)
    switches = enable_switches(b, stack["right"] + 0.6, 20)

    # VG from the mirror gate to the switches
    gx, gy = stack["gate"]
    vx, vy = switches["vg"]
    route_y = gy + 0.52
    b.vwire("Metal1", gx, gy, route_y + 0.08, 0.26)
    b.hwire("Metal1", gx - 0.13, vx + 0.08, route_y, 0.16)
    b.rect("Metal1", vx - 0.08, vy - 0.08, vx + 0.08, route_y + 0.08)

    # substrate rings tied to VEE at the cell's outer edges
    parts.ring_tie(b, left, "left")
    parts.ring_tie(b, right, "right")

    # emitters: Q1 down to the cascode drains, Q2 over on Metal3
    drains, tail_y = stack["tail"]
    emitter = left["E"][0]
    b.hwire("Metal2", emitter.cx - 0.15, drains[-1].cx + 0.145, tail_y, 0.29)
    b.vwire("Metal2", emitter.cx, tail_y, emitter.bottom + 0.1, 0.3)
    for device in (left, right):
        e = device["E"][0]
        b.via("Metal2", e.cx, e.cy, pad_long=0.5)
    b.hwire("Metal3", left["E"][0].cx, right["E"][0].cx, y, 0.3)

    # bases and collectors out to the pin tracks in the middle
    centre = int(round(middle / COLUMN))
    pins = {}
    for name, device, terminal, index, down in (
            ("A", left, "B", centre - 1, True), ("A_N", right, "B", centre, True),
            ("Z_N", left, "C", centre, False), ("Z", right, "C", centre + 1, False)):
        strip = device[terminal][0]
        x = track(index)
        b.hwire("Metal1", min(strip.left, x - 0.145), max(strip.right, x + 0.145), strip.cy, 0.24)
        b.via("Metal1", x, strip.cy, pad_long=0.29, upper_long=0.29)
        if down:
            pins[name] = b.pin("Metal2", name, x - 0.1, strip.cy - 1.2, x + 0.1, strip.cy + 0.145)
        else:
            pins[name] = (x, strip.cy)

    # loads from VCC down to the collector pins
    load_w, load_l = LOAD
    body_y = HEIGHT - 0.6 - 2.43 + 0.2 + 0.05
    for name, (x, start_y), offset in (("Z_N", pins["Z_N"], -2.2), ("Z", pins["Z"], 1.2)):
        load = devices.rppd(b, "R" + name, x + offset, body_y, load_w, load_l)
        bottom = load["MINUS"][0]
        top = load["PLUS"][0]
        b.rect("Metal1", top.left, top.bottom, top.right, HEIGHT)
        b.via("Metal1", x, bottom.cy, pad_long=0.29, upper_long=0.29)
        b.hwire("Metal1", min(x - 0.145, bottom.left), max(x + 0.145, bottom.right), bottom.cy, 0.3)
        pins[name] = b.pin("Metal2", name, x - 0.1, start_y - 0.145, x + 0.1, bottom.cy + 0.145)
    return width
