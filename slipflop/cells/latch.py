# sf_lat_1 and sf_dff_1: CML latches

from .. import devices, frame, parts
from ..frame import track
from ..template import COLUMN, HEIGHT
from .buf import LOAD

HBT_Y = 7.25
PITCH = 6.70
EDGE = 0.32
BASE_DX = 1.44
COLLECTOR_DX = 1.92

# Metal3 tracks: clocks below the emitters, outputs in the channel under the loads
CLOCK_TRACK = 4.62
CLOCK_N_TRACK = 5.04
TRACKS = (11.34, 11.76, 12.18, 12.60)
FOLLOWER = {"mirror": (3.2, 0.5, 2), "cascode": (4.0, 0.13, 2)}


def centre(index):
    return EDGE + PITCH / 2 + PITCH * index


def access(b, npn, terminal, side, dx):
    """Extend a base or collector strip to one side and land a Via1 there; return x, y."""
    strip = npn[terminal][0]
    x = npn["E"][0].cx + (dx if side == "right" else -dx)
    parts.side_access(b, strip, x)
    return x, strip.cy


def pair_pins(b, left, right, names, terminal="B"):
    """Bring two base strips to adjacent columns at the boundary of two touching HBTs and pin them."""
    boundary = (left["E"][0].cx + right["E"][0].cx) / 2
    column = int(round(boundary / COLUMN))
    pins = []
    for npn, index, name in ((left, column - 1, names[0]), (right, column, names[1])):
        x = track(index)
        strip = npn[terminal][0]
        parts.side_access(b, strip, x)
        pins.append(b.pin("Metal2", name, x - 0.1, strip.cy - 1.2, x + 0.1, strip.cy + 0.145))
    return pins


def emitter_to(b, npn, y):
    """Run an emitter down on Metal2 to y."""
    e = npn["E"][0]
    b.vwire("Metal2", e.cx, y, e.bottom + 0.1, 0.3)


def loads(b, boundary, names, pins):
    """Two rppd loads from VCC around a column pair; return the x and y of each load's lower via."""
    width, length = LOAD
    body_y = HEIGHT - 0.6 - 2.43 + 0.2 + 0.05
    column = int(round(boundary / COLUMN))
    result = {}
    drawn = []
    for name, index, offset in ((names[0], column - 1, -1.0), (names[1], column, 0.0)):
        x = track(index)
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


def tree(b, first, names, clocks, outputs, output_tracks, data_pins):
    """One latch tree: data pair, clock pair and hold pair from HBT slot FIRST; return its parts."""
    qd, qd_n, qc, qc_n, qh, qh_n = (devices.npn(b, name, centre(first + i), HBT_Y)
                                     for i, name in enumerate(names))
    true, complement = outputs
    track_true, track_complement = output_tracks
    nets = {true: [], complement: []}

    # level-1 emitters and the clock pair's collectors on Metal3 at the emitter height
    for npn in (qd, qd_n, qc, qc_n, qh, qh_n):
        e = npn["E"][0]
        b.via("Metal2", e.cx, e.cy, pad_long=0.5)
    data_x, data_y = access(b, qc, "C", "left", COLLECTOR_DX)
    b.vwire("Metal2", data_x, HBT_Y, data_y, 0.2)
    b.via_turn("Metal2", data_x, HBT_Y)
    b.hwire("Metal3", qd["E"][0].cx, data_x + 0.145, HBT_Y, 0.3)
    hold_x, hold_y = access(b, qc_n, "C", "right", COLLECTOR_DX)
    b.vwire("Metal2", hold_x, HBT_Y, hold_y, 0.2)
    b.via_turn("Metal2", hold_x, HBT_Y)
    b.hwire("Metal3", hold_x - 0.145, qh_n["E"][0].cx, HBT_Y, 0.3)
    b.hwire("Metal3", qc["E"][0].cx, qc_n["E"][0].cx, HBT_Y, 0.3)

    # clock pair bases down to the clock tracks
    clock, clock_n = clocks
    clocks_points = {clock: [access(b, qc, "B", "right", BASE_DX)],
                     clock_n: [access(b, qc_n, "B", "left", BASE_DX)]}

    # outputs: collectors of both level-1 pairs, and the cross-coupled hold bases
    nets[complement].append(access(b, qd, "C", "left", COLLECTOR_DX))
    nets[true].append(access(b, qd_n, "C", "right", COLLECTOR_DX))
    nets[complement].append(access(b, qh, "C", "left", COLLECTOR_DX))
    nets[true].append(access(b, qh, "B", "left", BASE_DX))
    nets[true].append(access(b, qh_n, "C", "right", COLLECTOR_DX))
    nets[complement].append(access(b, qh_n, "B", "right", BASE_DX))

    # data inputs: pins, or landing points for the master's outputs
    if data_pins:
        pair_pins(b, qd, qd_n, data_pins)
        inputs = None
    else:
        inputs = (access(b, qd, "B", "right", BASE_DX), access(b, qd_n, "B", "left", BASE_DX))

    # loads above the clock pair
    boundary = (qc["E"][0].cx + qc_n["E"][0].cx) / 2
    load_points = loads(b, boundary, (complement, true), None)
    nets[complement].append(load_points[complement])
    nets[true].append(load_points[true])
    return {"npns": [qd, qd_n, qc, qc_n, qh, qh_n], "nets": nets, "clocks": clocks_points,
            "inputs": inputs, "tail": qc, "tracks": {true: track_true, complement: track_complement},
            "loads": load_points}


def output_pins(b, tree_parts):
    """Pin the loads' drops to their channel tracks as the cell's outputs."""
    for net, (x, y) in tree_parts["loads"].items():
        track_y = tree_parts["tracks"][net]
        b.rect("Metal2.pin", x - 0.1, track_y - 0.1, x + 0.1, y)
        b.label("Metal2", net, x, (track_y + y) / 2)


def followers(b):
    """The clock followers in slots 0 and 1, with their pins; return them."""
    qf = devices.npn(b, "XQF", centre(0), HBT_Y)
    qf_n = devices.npn(b, "XQF_N", centre(1), HBT_Y)
    pair_pins(b, qf, qf_n, ("CLK", "CLK_N"))

    # collectors straight up to VCC on Metal1
    for npn, side in ((qf, "left"), (qf_n, "right")):
        strip = npn["C"][0]
        x = npn["E"][0].cx + (-COLLECTOR_DX if side == "left" else COLLECTOR_DX)
        b.hwire("Metal1", min(strip.left, x - 0.15), max(strip.right, x + 0.15), strip.cy, 0.24)
        b.vwire("Metal1", x, strip.cy - 0.12, HEIGHT, 0.3)
    return qf, qf_n


def bottom_band(b, qf, qf_n, tails, switch_left, en_track):
    """Follower sinks under the followers, a tail stack under each clock pair, the enable switches."""
    gates = []

    # follower sinks, each straight under its follower
    for npn in (qf, qf_n):
        e = npn["E"][0]
        sink = parts.stack(b, e.cx - 1.2, "XMF", FOLLOWER["mirror"], FOLLOWER["cascode"])
        drain = sink["drains"][0]
        emitter_to(b, npn, sink["drain_y"])
        b.hwire("Metal2", min(e.cx, drain.cx) - 0.15, max(e.cx, drain.cx) + 0.145, sink["drain_y"], 0.29)
        gates.append(sink["gate"])

    # a tail stack under each clock pair
    for qc in tails:
        e = qc["E"][0]
        tail = parts.stack(b, e.cx - 1.0, "XMT")
        emitter_to(b, qc, tail["drain_y"])
        drains = tail["drains"]
        b.hwire("Metal2", min(e.cx, drains[0].cx) - 0.15, max(e.cx, drains[-1].cx) + 0.145,
                tail["drain_y"], 0.29)
        gates.append(tail["gate"])

    # enable switches, and VG on one Metal1 route over every mirror gate
    switches = parts.enable_switches(b, switch_left, en_track)
    vx, vy = switches["vg"]
    route_y = gates[0][1] + 0.52
    xs = [x for x, _ in gates] + [vx]
    for x, y in gates:
        b.vwire("Metal1", x, y, route_y + 0.08, 0.26)
    b.hwire("Metal1", min(xs) - 0.13, max(xs) + 0.13, route_y, 0.16)
    b.rect("Metal1", vx - 0.08, vy - 0.08, vx + 0.08, route_y + 0.08)


def draw_lat(b):
    width = frame.draw(b, 113 * COLUMN)
    qf, qf_n = followers(b)
    latch = tree(b, 2, ("XQD", "XQD_N", "XQC", "XQC_N", "XQH", "XQH_N"), ("CLKS", "CLKS_N"),
                 ("Q", "Q_N"), (TRACKS[1], TRACKS[0]), ("D", "D_N"))
    parts.ring_row_tie(b, [qf, qf_n] + latch["npns"], width)

    # clock tracks: each follower emitter to its clock-pair base
    parts.channel(b, CLOCK_TRACK, [(qf["E"][0].cx, qf["E"][0].cy)] + latch["clocks"]["CLKS"])
    parts.channel(b, CLOCK_N_TRACK, [(qf_n["E"][0].cx, qf_n["E"][0].cy)] + latch["clocks"]["CLKS_N"])

    # outputs in the channel, with the loads' drops as the pins
    for net, points in latch["nets"].items():
        parts.channel(b, latch["tracks"][net], points)
    output_pins(b, latch)

    npns = latch["npns"]
    switch_left = npns[4]["E"][0].cx - 1.0
    bottom_band(b, qf, qf_n, [latch["tail"]], switch_left, None)
    return width


def draw_dff(b):
    width = frame.draw(b, 197 * COLUMN)
    qf, qf_n = followers(b)
    master = tree(b, 2, ("XQMD", "XQMD_N", "XQMC", "XQMC_N", "XQMH", "XQMH_N"), ("CLKS_N", "CLKS"),
                  ("M", "M_N"), (TRACKS[1], TRACKS[0]), ("D", "D_N"))
    slave = tree(b, 8, ("XQSD", "XQSD_N", "XQSC", "XQSC_N", "XQSH", "XQSH_N"), ("CLKS", "CLKS_N"),
                 ("Q", "Q_N"), (TRACKS[3], TRACKS[2]), None)
    parts.ring_row_tie(b, [qf, qf_n] + master["npns"] + slave["npns"], width)

    # clock tracks
    parts.channel(b, CLOCK_TRACK, [(qf["E"][0].cx, qf["E"][0].cy)] + master["clocks"]["CLKS"]
                  + slave["clocks"]["CLKS"])
    parts.channel(b, CLOCK_N_TRACK, [(qf_n["E"][0].cx, qf_n["E"][0].cy)] + master["clocks"]["CLKS_N"]
                  + slave["clocks"]["CLKS_N"])

    # master outputs run on to the slave's data bases
    slave_m, slave_m_n = slave["inputs"]
    master["nets"]["M"].append(slave_m)
    master["nets"]["M_N"].append(slave_m_n)
    for tree_parts in (master, slave):
        for net, points in tree_parts["nets"].items():
            parts.channel(b, tree_parts["tracks"][net], points)
    output_pins(b, slave)

    npns = master["npns"]
    switch_left = npns[4]["E"][0].cx - 1.0
    bottom_band(b, qf, qf_n, [master["tail"], slave["tail"]], switch_left, None)
    return width
