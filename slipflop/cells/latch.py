# sf_lat_1 and sf_dff_1: CML latches

from .. import frame, parts
from ..template import COLUMN, LEVEL1_Y, LEVEL2_Y, metal3_track

FOLLOWER = {"mirror": (3.2, 0.5, 2), "cascode": (4.0, 0.13, 2)}
JOIN_WIDTH = 0.3


def channel(b, track, points):
    """Join access points on Metal3 track TRACK."""
    parts.channel(b, metal3_track(track), points)


def emitter_join(b, pair, clock, side):
    """Level-1 pair's emitters and its clock transistor's collector on Metal3 at the level-1 emitters."""
    xs = [parts.emitter_via(b, npn)[0] for npn in pair]
    x, y = parts.access(b, clock, "C", side)
    b.vwire("Metal2", x, y, LEVEL1_Y, 0.2)
    b.via_turn("Metal2", x, LEVEL1_Y)
    b.hwire("Metal3", min(xs + [x - 0.145]), max(xs + [x + 0.145]), LEVEL1_Y, JOIN_WIDTH)


def clock_pair_join(b, pair):
    """The clock pair's emitters on Metal3 at the level-2 emitters."""
    xs = [parts.emitter_via(b, npn)[0] for npn in pair]
    b.hwire("Metal3", min(xs), max(xs), LEVEL2_Y, JOIN_WIDTH)


def followers(b, qf, qf_n, vcc_x):
    """Clock pins on the follower bases; both collectors to VCC through one riser at vcc_x."""
    parts.pair_pins(b, qf, qf_n, ("CLK", "CLK_N"))
    left, right = qf["C"][0], qf_n["C"][0]
    b.hwire("Metal1", left.left, right.right, left.cy, 0.24)
    parts.to_vcc(b, vcc_x, left.cy)


def follower_sink(b, npn):
    """A follower's sink stack straight under it; return its mirror gate."""
    e = npn["E"][0]
    sink = parts.stack(b, e.cx - 1.2, "XMF", FOLLOWER["mirror"], FOLLOWER["cascode"])
    parts.emitter_drop(b, npn, sink["drain_y"])
    drain = sink["drains"][0]
    b.hwire("Metal2", min(e.cx, drain.cx) - 0.15, max(e.cx, drain.cx) + 0.145, sink["drain_y"], 0.29)
    return sink["gate"]


def emitter_to_track(b, npn, track):
    """A level-2 emitter on Metal2 to Metal3 track TRACK, above or below it; return the point."""
    e = npn["E"][0]
    y = metal3_track(track)
    if y < e.bottom:
        b.vwire("Metal2", e.cx, y - 0.145, e.bottom + 0.1, 0.3)
    elif y > e.top:
        b.vwire("Metal2", e.cx, e.top - 0.1, y + 0.145, 0.3)
    return e.cx, y


def points(b, devices, terms):
    """Access points of (device, terminal, side) entries."""
    return [parts.access(b, devices[name], terminal, side) for name, terminal, side in terms]


def draw_lat(b):
    width = frame.draw(b, 52 * COLUMN)
    first = 3.78
    top = parts.hbt_row(b, first, LEVEL1_Y, ("XQD", "XQD_N", "XQH", "XQH_N"))
    low = parts.hbt_row(b, first, LEVEL2_Y, ("XQC", "XQF", "XQF_N", "XQC_N"))
    npn = {**top, **low}
    parts.ring_ties(b, width, list(top.values()), list(low.values()))

    # data and hold pairs on their clock transistors' collectors
    emitter_join(b, (npn["XQD"], npn["XQD_N"]), npn["XQC"], "R")
    emitter_join(b, (npn["XQH"], npn["XQH_N"]), npn["XQC_N"], "L")
    parts.pair_pins(b, npn["XQD"], npn["XQD_N"], ("D", "D_N"))

    # followers between the clock pair, each clock on its own span of track 13
    followers(b, npn["XQF"], npn["XQF_N"], 25 * COLUMN + COLUMN)
    channel(b, 13, [emitter_to_track(b, npn["XQF"], 13)] + points(b, npn, [("XQC", "B", "R")]))
    channel(b, 13, [emitter_to_track(b, npn["XQF_N"], 13)] + points(b, npn, [("XQC_N", "B", "L")]))

    # outputs and loads
    drops = parts.loads(b, 38, ("Q_N", "Q"))
    tracks = {"Q": metal3_track(36), "Q_N": metal3_track(39)}
    channel(b, 36, points(b, npn, [("XQD_N", "C", "R"), ("XQH", "B", "L"), ("XQH_N", "C", "R")])
            + [drops["Q"]])
    channel(b, 39, points(b, npn, [("XQD", "C", "R"), ("XQH", "C", "L"), ("XQH_N", "B", "L")])
            + [drops["Q_N"]])
    parts.output_pins(b, drops, tracks)

    # tail stack under XQC, joined to XQC_N on track 11
    tail = parts.stack(b, 1.07, "XMT")
    parts.tail_to_stack(b, npn["XQC"], tail)
    channel(b, 11, [emitter_to_track(b, npn["XQC"], 11), emitter_to_track(b, npn["XQC_N"], 11)])

    # follower sinks, enable switches and VG
    gates = [follower_sink(b, npn["XQF"]), follower_sink(b, npn["XQF_N"]), tail["gate"]]
    switches = parts.enable_switches(b, 18.71)
    parts.vg_route(b, gates, switches["vg"])
    return width


def draw_dff(b):
    width = frame.draw(b, 100 * COLUMN)
    first = 3.70
    top = parts.hbt_row(b, first, LEVEL1_Y, ("XQMH", "XQMH_N", "XQMD", "XQMD_N",
                                             "XQSD", "XQSD_N", "XQSH", "XQSH_N"))
    low = parts.hbt_row(b, first, LEVEL2_Y, (None, "XQMC_N", "XQMC", "XQF", "XQF_N",
                                             "XQSC", "XQSC_N", None))
    npn = {**top, **low}
    parts.ring_ties(b, width, list(top.values()), list(low.values()))

    # master drawn as the mirror image of the slave, data pairs in the middle
    emitter_join(b, (npn["XQMH"], npn["XQMH_N"]), npn["XQMC_N"], "L")
    emitter_join(b, (npn["XQMD"], npn["XQMD_N"]), npn["XQMC"], "R")
    emitter_join(b, (npn["XQSD"], npn["XQSD_N"]), npn["XQSC"], "L")
    emitter_join(b, (npn["XQSH"], npn["XQSH_N"]), npn["XQSC_N"], "R")
    clock_pair_join(b, (npn["XQMC_N"], npn["XQMC"]))
    clock_pair_join(b, (npn["XQSC"], npn["XQSC_N"]))
    parts.pair_pins(b, npn["XQMD"], npn["XQMD_N"], ("D", "D_N"))

    # clocks on either side of the level-2 emitters
    followers(b, npn["XQF"], npn["XQF_N"], 51 * COLUMN)
    channel(b, 13, [emitter_to_track(b, npn["XQF"], 13)]
            + points(b, npn, [("XQMC_N", "B", "R"), ("XQSC", "B", "L")]))
    channel(b, 21, [emitter_to_track(b, npn["XQF_N"], 21)]
            + points(b, npn, [("XQMC", "B", "L"), ("XQSC_N", "B", "L")]))

    # master outputs on either side of the level-1 emitters, on to the slave's data bases
    master = parts.loads(b, 26, ("M_N", "M"))
    channel(b, 27, points(b, npn, [("XQMH", "B", "R"), ("XQMH_N", "C", "R"), ("XQMD_N", "C", "L"),
                                   ("XQSD", "B", "L")]) + [master["M"]])
    channel(b, 37, points(b, npn, [("XQMH", "C", "R"), ("XQMH_N", "B", "R"), ("XQMD", "C", "L"),
                                   ("XQSD_N", "B", "L")]) + [master["M_N"]])

    # slave outputs
    slave = parts.loads(b, 74, ("Q_N", "Q"))
    tracks = {"Q": metal3_track(36), "Q_N": metal3_track(39)}
    channel(b, 36, points(b, npn, [("XQSD_N", "C", "R"), ("XQSH", "B", "L"), ("XQSH_N", "C", "L")])
            + [slave["Q"]])
    channel(b, 39, points(b, npn, [("XQSD", "C", "L"), ("XQSH", "C", "L"), ("XQSH_N", "B", "L")])
            + [slave["Q_N"]])
    parts.output_pins(b, slave, tracks)

    # tail stacks under the clock pairs, follower sinks between them, enable switches
    master_tail = parts.stack(b, 8.50, "XMT")
    parts.tail_to_stack(b, npn["XQMC"], master_tail)
    slave_tail = parts.stack(b, 31.70, "XMT")
    parts.tail_to_stack(b, npn["XQSC_N"], slave_tail)
    gates = [master_tail["gate"], follower_sink(b, npn["XQF"]), follower_sink(b, npn["XQF_N"]),
             slave_tail["gate"]]
    switches = parts.enable_switches(b, 41.0)
    parts.vg_route(b, gates, switches["vg"])
    return width


def hold_join(b, pair, clocks):
    """A shared hold pair's emitters and the collectors of both halves' clock transistors on Metal3."""
    xs = [parts.emitter_via(b, npn)[0] for npn in pair]
    for clock, side in clocks:
        x, y = parts.access(b, clock, "C", side)
        b.vwire("Metal2", x, y, LEVEL1_Y, 0.2)
        b.via_turn("Metal2", x, LEVEL1_Y)
        xs += [x - 0.145, x + 0.145]
    b.hwire("Metal3", min(xs), max(xs), LEVEL1_Y, JOIN_WIDTH)


def select_pin(b, switch, track, column, name):
    """Contact a select switch's gate bar at its middle, run it on Metal3 track TRACK and pin it at COLUMN."""
    left, right, y = switch
    x = int(round((left + right) / 2 / COLUMN)) * COLUMN
    b.poly_contact(x, y)
    b.via("Metal1", x, y, pad_long=0.29, upper_long=0.29)
    pin_x = column * COLUMN
    channel(b, track, [(x, y), (pin_x, metal3_track(track))])
    top = metal3_track(track) + 0.6
    return b.pin("Metal2", name, pin_x - 0.1, metal3_track(track) - 0.145, pin_x + 0.1, top)


def draw_sdff(b):
    width = frame.draw(b, 125 * COLUMN)
    first = 3.70
    top = parts.hbt_row(b, first, LEVEL1_Y, ("XQMS", "XQMS_N", "XQMH", "XQMH_N", "XQMD", "XQMD_N",
                                             "XQSD", "XQSD_N", "XQSH", "XQSH_N"))
    low = parts.hbt_row(b, first, LEVEL2_Y, ("XQMCS", "XQMCS_N", "XQMCD_N", "XQMCD", None,
                                             "XQF", "XQF_N", "XQSC", "XQSC_N", None))
    npn = {**top, **low}
    parts.ring_ties(b, width, list(top.values()), list(low.values()))

    # master: scan pair, shared hold pair, data pair, each half's clock pair under it
    emitter_join(b, (npn["XQMS"], npn["XQMS_N"]), npn["XQMCS"], "R")
    hold_join(b, (npn["XQMH"], npn["XQMH_N"]), [(npn["XQMCS_N"], "R"), (npn["XQMCD_N"], "R")])
    emitter_join(b, (npn["XQMD"], npn["XQMD_N"]), npn["XQMCD"], "R")
    clock_pair_join(b, (npn["XQMCS"], npn["XQMCS_N"]))
    clock_pair_join(b, (npn["XQMCD_N"], npn["XQMCD"]))
    parts.pair_pins(b, npn["XQMS"], npn["XQMS_N"], ("SI", "SI_N"))
    parts.pair_pins(b, npn["XQMD"], npn["XQMD_N"], ("D", "D_N"))

    # slave, as in sf_dff_1
    emitter_join(b, (npn["XQSD"], npn["XQSD_N"]), npn["XQSC"], "L")
    emitter_join(b, (npn["XQSH"], npn["XQSH_N"]), npn["XQSC_N"], "R")
    clock_pair_join(b, (npn["XQSC"], npn["XQSC_N"]))

    # clocks on either side of the level-2 emitters
    followers(b, npn["XQF"], npn["XQF_N"], 74 * COLUMN)
    channel(b, 13, [emitter_to_track(b, npn["XQF"], 13)]
            + points(b, npn, [("XQMCS_N", "B", "R"), ("XQMCD_N", "B", "R"), ("XQSC", "B", "L")]))
    channel(b, 21, [emitter_to_track(b, npn["XQF_N"], 21)]
            + points(b, npn, [("XQMCS", "B", "R"), ("XQMCD", "B", "L"), ("XQSC_N", "B", "L")]))

    # master outputs, on to the slave's data bases
    master = parts.loads(b, 38, ("M_N", "M"))
    channel(b, 27, points(b, npn, [("XQMS_N", "C", "L"), ("XQMH", "B", "L"), ("XQMH_N", "C", "L"),
                                   ("XQMD_N", "C", "L"), ("XQSD", "B", "L")]) + [master["M"]])
    channel(b, 37, points(b, npn, [("XQMS", "C", "R"), ("XQMH", "C", "R"), ("XQMH_N", "B", "L"),
                                   ("XQMD", "C", "L"), ("XQSD_N", "B", "L")]) + [master["M_N"]])

    # slave outputs
    slave = parts.loads(b, 99, ("Q_N", "Q"))
    tracks = {"Q": metal3_track(36), "Q_N": metal3_track(39)}
    channel(b, 36, points(b, npn, [("XQSD_N", "C", "R"), ("XQSH", "B", "L"), ("XQSH_N", "C", "L")])
            + [slave["Q"]])
    channel(b, 39, points(b, npn, [("XQSD", "C", "L"), ("XQSH", "C", "L"), ("XQSH_N", "B", "L")])
            + [slave["Q_N"]])
    parts.output_pins(b, slave, tracks)

    # each half's stack with its select switch, follower sinks, slave stack, enable switches
    switch = (16.0, 0.13, 8)
    scan_tail = parts.stack(b, 0.90, "XMMS", switch=switch)
    parts.tail_to_stack(b, npn["XQMCS_N"], scan_tail)
    select_pin(b, scan_tail["switch"], 9, 112, "SE")
    data_tail = parts.stack(b, 13.20, "XMMD", switch=switch)
    parts.tail_to_stack(b, npn["XQMCD"], data_tail)
    select_pin(b, data_tail["switch"], 11, 111, "SE_N")
    slave_tail = parts.stack(b, 43.10, "XMT")
    parts.tail_to_stack(b, npn["XQSC_N"], slave_tail)
    gates = [scan_tail["gate"], data_tail["gate"], follower_sink(b, npn["XQF"]),
             follower_sink(b, npn["XQF_N"]), slave_tail["gate"]]
    switches = parts.enable_switches(b, slave_tail["right"] + 0.9)
    parts.vg_route(b, gates, switches["vg"])
    return width
