# Pieces shared by the cell generators

from .template import VBIAS_Y, VCAS_Y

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
