# sf_buf_1: differential buffer

from .. import devices, frame, parts
from ..frame import track
from ..parts import LOAD
from ..template import COLUMN, HEIGHT, LEVEL1_Y, LOAD_TOP_OFFSET, SLOT_PITCH

WIDTH_COLUMNS = 28


def draw(b, nx=1):
    width = frame.draw(b, WIDTH_COLUMNS * COLUMN)
    middle = width / 2

    # input pair in the level-1 row, sharing the ring bar in the middle
    y = LEVEL1_Y
    left = devices.npn(b, "Q1", middle - SLOT_PITCH / 2, y, nx)
    right = devices.npn(b, "Q2", middle + SLOT_PITCH / 2, y, nx)

    # tail stack, then enable switches
    stack = parts.stack(b, 1.6, "M")
    switches = parts.enable_switches(b, stack["right"] + 0.6, 20)

    # VG from the mirror gate to the switches
    parts.vg_route(b, [stack["gate"]], switches["vg"])

    # substrate rings on the middle tap, tied to VEE at both side edges
    parts.ring_ties(b, width, [left, right], [])

    # emitters: Q1 down to the cascode drains, Q2 over on Metal3
    drains, tail_y = stack["drains"], stack["drain_y"]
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
    body_y = HEIGHT - LOAD_TOP_OFFSET - load_l
    for name, (x, start_y), offset in (("Z_N", pins["Z_N"], -2.2), ("Z", pins["Z"], 1.2)):
        load = devices.rppd(b, "R" + name, x + offset, body_y, load_w, load_l)
        bottom = load["MINUS"][0]
        top = load["PLUS"][0]
        b.rect("Metal1", top.left, top.bottom, top.right, HEIGHT)
        b.via("Metal1", x, bottom.cy, pad_long=0.29, upper_long=0.29)
        b.hwire("Metal1", min(x - 0.145, bottom.left), max(x + 0.145, bottom.right), bottom.cy, 0.3)
        pins[name] = b.pin("Metal2", name, x - 0.1, start_y - 0.145, x + 0.1, bottom.cy + 0.145)
    return width
