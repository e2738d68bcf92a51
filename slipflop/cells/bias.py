# sf_bias: tail-bias reference

from .. import devices, frame, parts
from ..template import COLUMN, HEIGHT, LEVEL2_Y, VBIAS_Y, VCAS_Y, metal3_track
from ..parts import LOAD

WIDTH_COLUMNS = 96
HBT_Y = LEVEL2_Y
UNIT_PITCH = 1.4
UNIT_LEFT = 1.0
TRACKS = {index: metal3_track(26 + index) for index in (1, 2, 3, 4)}

# resistor chains in row order: name, units, the end that takes the first unit's entry
CHAINS = [("replica", 3, "top"), ("divider", 19, "top"), ("drive", 6, "top"), ("tail", 4, "bottom")]


def resistor_row(b):
    """Place the unit rppd row and wire each chain as a serpentine; return the nodes."""
    width, length = LOAD
    body_y = HEIGHT - 0.6 - 0.3 - (length + 0.43)
    nodes = {}
    index = 0
    for name, count, entry in CHAINS:
        units = []
        for position in range(count):
            unit = devices.rppd(b, f"R{name}{position + 1}", UNIT_LEFT + UNIT_PITCH * index,
                                body_y, width, length)
            units.append(unit)
            index += 1

        # each unit's ends in the order the current passes them
        ends = []
        side = entry
        for unit in units:
            first = unit["PLUS"][0] if side == "top" else unit["MINUS"][0]
            last = unit["MINUS"][0] if side == "top" else unit["PLUS"][0]
            ends.append((first, last, "bottom" if side == "top" else "top"))
            side = "bottom" if side == "top" else "top"

        # links between neighbours, on the side where one leaves and the next enters
        for position in range(count - 1):
            here = ends[position][1]
            there = ends[position + 1][0]
            b.hwire("Metal1", here.left, there.right, here.cy, here.top - here.bottom)
            nodes[(name, position + 1)] = (ends[position][2], (here.right + there.left) / 2, here.cy)
        start = ends[0][0]
        end = ends[-1][1]
        nodes[(name, 0)] = (entry, start.cx, start.cy)
        nodes[(name, count)] = (ends[-1][2], end.cx, end.cy)

    # one implant and block region over the whole row, so the units' own edges leave no slivers
    first = UNIT_LEFT - 0.18
    last = UNIT_LEFT + UNIT_PITCH * (index - 1) + width + 0.18
    b.rect("pSD", first, body_y - 0.61, last, body_y + length + 0.61)
    b.rect("EXTBlock", first - 0.02, body_y - 0.61, last + 0.02, body_y + length + 0.61)
    return nodes


def drop(b, x, y, to_y):
    """Via1 at a resistor node and Metal2 down to to_y."""
    b.via("Metal1", x, y, pad_long=0.29, upper_long=0.29)
    b.vwire("Metal2", x, to_y, y, 0.2)


def to_track(b, x, y, track):
    """Metal2 from a Via1 at x, y up or down to channel track, with a Via2 there."""
    ty = TRACKS[track]
    b.vwire("Metal2", x, min(y, ty), max(y, ty), 0.2)
    b.via_turn("Metal2", x, ty)
    return ty


def draw(b):
    width = frame.draw(b, WIDTH_COLUMNS * COLUMN)

    # replica tree: npn over cascode over mirror, as in every cell
    replica_stack = parts.stack(b, 1.6, "XMREP")
    parts.to_bias_rail(b, *replica_stack["gate"], "VBIAS")

    # diode at VBIAS
    diode = devices.nmos(b, "XMDIODE", 12.2, 1.6, 1.0, 0.5, 1)
    parts.to_vee(b, diode["S"])
    diode_gate = parts.gate_bar(b, diode, height=0.30)
    drain = diode["D"][0]
    parts.to_bias_rail(b, drain.cx, VBIAS_Y, "VBIAS")
    b.rect("Metal1", drain.left, drain.top - 0.1, drain.right, diode_gate[1] + 0.08)
    b.hwire("Metal1", diode_gate[0] - 0.13, drain.right, diode_gate[1], 0.26)

    # transistors of the replica, the error pair and the level shift
    replica = devices.npn(b, "XQREP", 4.0, HBT_Y)
    sense = devices.npn(b, "XQSENSE", 11.5, HBT_Y)
    reference = devices.npn(b, "XQREF", 18.2, HBT_Y)
    shift = devices.npn(b, "XQSHIFT", 25.5, HBT_Y)
    parts.ring_tie(b, replica, "left")
    parts.ring_tie(b, sense, "right")
    parts.ring_tie(b, reference, "right")
    parts.ring_tie(b, shift, "left")

    # gate capacitor on VBIAS
    capacitor = devices.nmos(b, "XMCOMP", 29.5, 4.2, 24.0, 3.5, 4)
    parts.to_vee(b, capacitor["S"] + capacitor["D"])
    capacitor_gate = parts.gate_bar(b, capacitor)
    gate_x = capacitor["G"][0].cx
    b.hwire("Metal1", gate_x - 0.13, capacitor_gate[0] + 0.13, capacitor_gate[1], 0.36)
    parts.to_bias_rail(b, gate_x, capacitor_gate[1], "VBIAS")

    # replica emitter down to the cascode drains
    tail_y = replica_stack["drain_y"]
    emitter = replica["E"][0]
    b.hwire("Metal2", emitter.cx - 0.15, replica_stack["drains"][-1].cx + 0.145, tail_y, 0.29)
    b.vwire("Metal2", emitter.cx, tail_y, emitter.bottom + 0.1, 0.3)

    # error pair emitters joined on Metal3
    for device in (sense, reference):
        e = device["E"][0]
        b.via("Metal2", e.cx, e.cy, pad_long=0.5)
    b.hwire("Metal3", sense["E"][0].cx, reference["E"][0].cx, HBT_Y, 0.3)

    # level shift emitter down to the VBIAS rail
    e = shift["E"][0]
    b.vwire("Metal2", e.cx, VBIAS_Y, e.bottom + 0.1, 0.3)
    b.via("Metal2", e.cx, VBIAS_Y, pad_long=0.5)

    # level shift is diode-connected: base and collector joined at the left
    join_x = shift["B"][0].left - 0.9
    parts.side_access(b, shift["C"][0], join_x)
    b.hwire("Metal1", join_x - 0.145, shift["B"][0].right, shift["B"][0].cy, 0.24)
    b.vwire("Metal1", join_x, shift["B"][0].cy, shift["C"][0].cy, 0.29)

    # resistor row and its nodes
    nodes = resistor_row(b)

    def node(chain, position):
        return nodes[(chain, position)]

    # supply ends up to VCC
    for chain in ("replica", "divider", "drive"):
        _, x, y = node(chain, 0)
        b.rect("Metal1", x - 0.4, y, x + 0.4, HEIGHT)

    # terminals of the transistors, out to the side
    replica_base = replica["B"][0].right + 0.52 + 0.45
    replica_collector = replica_base + 0.48
    parts.side_access(b, replica["B"][0], replica_base)
    parts.side_access(b, replica["C"][0], replica_collector)
    sense_base = sense["B"][0].left - 0.52 - 0.45
    sense_collector = sense["C"][0].right + 0.52 + 0.95
    parts.side_access(b, sense["B"][0], sense_base)
    parts.side_access(b, sense["C"][0], sense_collector)
    reference_base = reference["B"][0].left - 0.52 - 0.45
    reference_collector = reference_base - 0.48
    parts.side_access(b, reference["B"][0], reference_base)
    parts.side_access(b, reference["C"][0], reference_collector)

    # channel: replica2 and ref on track 1, replica_c and shared on 2, drive on 3, tail on 4
    def join(track, points):
        ty = TRACKS[track]
        xs = []
        for x, y in points:
            to_track(b, x, y, track)
            xs.append(x)
        b.hwire("Metal3", min(xs) - 0.145, max(xs) + 0.145, ty, 0.2)
        return ty

    def resistor_node(chain, position):
        side, x, y = node(chain, position)
        b.via("Metal1", x, y, pad_long=0.29, upper_long=0.29)
        return x, y

    join(1, [resistor_node("replica", 2), (replica_base, replica["B"][0].cy)])
    join(2, [resistor_node("replica", 3), (replica_collector, replica["C"][0].cy),
             (sense_base, sense["B"][0].cy)])
    join(1, [resistor_node("divider", 7), (reference_base, reference["B"][0].cy)])
    join(2, [resistor_node("drive", 2), (sense_collector, sense["C"][0].cy)])
    join(3, [resistor_node("drive", 6), (reference_collector, reference["C"][0].cy),
             (join_x, shift["C"][0].cy)])
    e = sense["E"][0]
    b.via("Metal2", e.cx, e.cy, pad_long=0.5)
    join(4, [resistor_node("tail", 0), (e.cx, e.cy)])

    # VCAS tap over to the reference ring's far side, then down to its rail
    vcas_x = reference["ring"][0].right - 0.25
    join(1, [resistor_node("divider", 10), (vcas_x, VCAS_Y)])
    b.via_turn("Metal2", vcas_x, VCAS_Y)

    # divider and tail ends down to VEE
    units = {name: count for name, count, _ in CHAINS}
    for chain in ("divider", "tail"):
        x, y = resistor_node(chain, units[chain])
        b.vwire("Metal2", x, 0.0, y, 0.2)
        b.via("Metal1", x, 0.0, pad_long=0.29, upper_long=0.29)
    return width
