# Routed block: technology LEF copy, bias rails and ties, stream-out checks, Verilog check, timing summary

import pytest

from flow import merge, netcheck, rails, techlef, timing
from flow.rails import Box, Instance, Master, RailError, Row, Via, Wiring

# vias as the kit's technology LEF draws them
VIAS = {
    "Via1_YY": [Box("Metal1", -105, -145, 105, 145), Box("Via1", -95, -95, 95, 95), Box("Metal2", -100, -145, 100, 145)],
    "Via2_YX": [Box("Metal2", -105, -145, 105, 145), Box("Via2", -95, -95, 95, 95), Box("Metal3", -145, -100, 145, 100)],
    "Via3_XY": [Box("Metal3", -145, -105, 145, 105), Box("Via3", -95, -95, 95, 95), Box("Metal4", -100, -145, 100, 145)],
}


def cell(name="sf_test_1", width=13440, **changes):
    """A row cell on the template: rails, bias rails, EN and EN_N pins as sf_buf_1 draws them."""
    pins = {
        "VCC": [Box("Metal1", 0, 19980, width, 21180)],
        "VEE": [Box("Metal1", 0, -600, width, 600)],
        "VBIAS": [Box("Metal3", 0, 1890, width, 2310)],
        "VCAS": [Box("Metal3", 0, 2730, width, 3150)],
        "EN": [Box("Metal2", 9980, 750, 10180, 1550)],
        "EN_N": [Box("Metal2", 9500, 750, 9700, 1550)],
        "A": [Box("Metal2", 6140, 11120, 6340, 12465)],
    }
    obstructions = changes.pop("obstructions", ())
    pins.update(changes)
    return Master(name, width, 20580, {pin: boxes for pin, boxes in pins.items() if boxes is not None}, tuple(obstructions))


def placed(master, x=0, y=0, orient="R0", **nets):
    connected = {"VCC": "VCC", "VEE": "VEE", "VBIAS": "vbias", "VCAS": "vcas", "EN": "vcas", "EN_N": "VEE", "A": "a"}
    connected.update(nets)
    return Instance("u_test", master, x, y, orient, connected)


# technology LEF copy

LEF = "VERSION 5.7 ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\nLAYER Metal2\n  TYPE ROUTING ;\nEND Metal2\n"


def test_techlef_adds_the_line_after_units():
    text = techlef.with_min_spacing_off(LEF)
    assert "END UNITS\n\nUSEMINSPACING OBS OFF ;\n" in text
    assert text.index("USEMINSPACING") < text.index("LAYER Metal2")


@pytest.mark.parametrize("text", [
    LEF.replace("UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n", ""),
    LEF.replace("LAYER Metal2", "LAYER Metal9"),
    "USEMINSPACING OBS ON ;\n" + LEF,
    "",
])
def test_techlef_refuses_a_file_it_does_not_expect(text):
    with pytest.raises(techlef.TechLefError):
        techlef.with_min_spacing_off(text)


def test_techlef_fails_on_a_missing_file(tmp_path):
    assert techlef.main([str(tmp_path / "missing.lef"), str(tmp_path / "out.lef")]) == 1
    assert not (tmp_path / "out.lef").exists()


# placement of shapes

@pytest.mark.parametrize("orient, expected", [
    ("R0", Box("Metal2", 1100, 20200, 1300, 20600)),
    ("MX", Box("Metal2", 1100, 20000 + 20580 - 600, 1300, 20000 + 20580 - 200)),
    ("MY", Box("Metal2", 1000 + 13440 - 300, 20200, 1000 + 13440 - 100, 20600)),
    ("R180", Box("Metal2", 1000 + 13440 - 300, 20000 + 20580 - 600, 1000 + 13440 - 100, 20000 + 20580 - 200)),
])
def test_place_moves_and_flips(orient, expected):
    instance = placed(cell(), x=1000, y=20000, orient=orient)
    assert rails.place(Box("Metal2", 100, 200, 300, 600), instance) == expected


def test_place_refuses_a_turned_cell():
    with pytest.raises(RailError):
        rails.place(Box("Metal2", 0, 0, 1, 1), placed(cell(), orient="R90"))


# bias rails

def test_rail_band_is_the_cells_common_strip():
    assert rails.rail_band([cell(), cell("sf_wide_1", 48000)], "VBIAS") == (1890, 2310)


@pytest.mark.parametrize("changes", [
    {"VBIAS": None},
    {"VBIAS": [Box("Metal3", 0, 1900, 13440, 2310)]},
    {"VBIAS": [Box("Metal3", 0, 1890, 13000, 2310)]},
    {"VBIAS": [Box("Metal2", 0, 1890, 13440, 2310)]},
    {"VBIAS": [Box("Metal3", 0, 1890, 6000, 2310), Box("Metal3", 6000, 1890, 13440, 2310)]},
])
def test_rail_band_refuses_a_cell_that_breaks_the_rail(changes):
    # the odd cell either way round
    for masters in ([cell(), cell("sf_odd_1", **changes)], [cell("sf_odd_1", **changes), cell()]):
        with pytest.raises(RailError):
            rails.rail_band(masters, "VBIAS")


def test_rail_band_needs_cells():
    with pytest.raises(RailError):
        rails.rail_band([], "VBIAS")


def test_strips_follow_the_row_flip():
    rows = [Row(4800, 139200, 5040, 20580, "R0"), Row(4800, 139200, 25620, 20580, "MX")]
    assert rails.strips(rows, (1890, 2310)) == (
        Box("Metal3", 4800, 5040 + 1890, 139200, 5040 + 2310),
        Box("Metal3", 4800, 46200 - 2310, 139200, 46200 - 1890),
    )


def test_strips_refuse_no_rows_and_turned_rows():
    with pytest.raises(RailError):
        rails.strips([], (1890, 2310))
    with pytest.raises(RailError):
        rails.strips([Row(0, 1000, 0, 20580, "R180")], (1890, 2310))


# power straps

ROWS = [Row(0, 48000, 0, 20580, "R0"), Row(0, 48000, 20580, 20580, "MX")]


def test_supply_rails_alternate():
    assert rails.supply_rails(ROWS) == {"VCC": [20580], "VEE": [0, 41160]}


def test_supply_rails_refuse_rows_that_do_not_alternate():
    with pytest.raises(RailError):
        rails.supply_rails([Row(0, 48000, 0, 20580, "R0"), Row(0, 48000, 20580, 20580, "R0")])


def offsets(instances=(), rows=ROWS):
    return rails.strap_offsets(list(instances), rows, 20160, 2400, 1200, 480, 770)


def test_strap_offsets_pair_vcc_with_vee():
    vee, vcc = offsets()
    apart = (vcc - vee) % 20160
    assert 2400 + 1200 <= apart <= 20160 - 2400 - 1200 and vee % 480 == 0 and vcc % 480 == 0


def test_strap_offsets_move_off_a_riser_to_vcc():
    # a Metal2 riser reaching up to the VCC rail under the first choice of VCC strap
    vee, vcc = offsets()
    riser = cell("sf_riser_1", 48000, obstructions=[Box("Metal2", vcc - 100, 8000, vcc + 100, 20425)])
    moved = offsets([placed(riser)])
    assert moved[1] != vcc
    assert all(abs(moved[1] + step * 20160 - vcc) >= 1200 + 100 + 240 for step in range(3))


@pytest.mark.parametrize("low, works", [(20580 - 385 - 240, True), (20580 - 385 - 235, False)])
def test_strap_offsets_keep_the_spacing_from_the_pads(low, works):
    # Metal2 across the whole row just under the VCC rail's via pads, 240 and 235 from them
    wall = cell("sf_wall_1", 48000, obstructions=[Box("Metal2", 0, low - 200, 48000, low)])
    if works:
        offsets([placed(wall)])
    else:
        with pytest.raises(RailError):
            offsets([placed(wall)])


def test_strap_offsets_keep_the_end_straps_within_half_a_pitch():
    # the widest row three straps a net at a 20.16 um pitch can serve, with VCC 3.6 um off VEE,
    # and one column more
    for width, works in ((56640, True), (57120, False)):
        rows = [Row(0, width, 0, 20580, "R0"), Row(0, width, 20580, 20580, "MX")]
        if works:
            for offset in offsets(rows=rows):
                assert offset <= 10080 and width - (offset + 2 * 20160) <= 10080
        else:
            with pytest.raises(RailError):
                offsets(rows=rows)


# bias straps

POWER = [Box("Metal4", 2000, 0, 3200, 41160), Box("Metal4", 4400, 0, 5600, 41160),
         Box("Metal4", 22160, 0, 23360, 41160), Box("Metal4", 24560, 0, 25760, 41160),
         Box("Metal4", 42320, 0, 43520, 41160), Box("Metal4", 44720, 0, 45920, 41160)]


def test_strap_columns_in_every_other_gap():
    columns = rails.strap_columns(POWER, 0, 48000, 480, 480)
    assert len(columns) == 1
    vbias, vcas = columns[0]
    assert vcas - vbias == 1440 and vbias % 480 == 0
    assert 5600 + 240 + 240 <= vbias and vcas + 240 + 240 <= 22160


def test_strap_columns_skip_a_blocked_column():
    first = rails.strap_columns(POWER, 0, 48000, 480, 480)[0]
    moved = rails.strap_columns(POWER, 0, 48000, 480, 480, clear=lambda net, x: x != first[0])[0]
    assert moved != first and moved[0] != first[0]


def test_strap_columns_fail_without_room():
    narrow = [Box("Metal4", 0, 0, 1200, 100), Box("Metal4", 2400, 0, 3600, 100)]
    with pytest.raises(RailError):
        rails.strap_columns(narrow, 0, 48000, 480, 480)
    with pytest.raises(RailError):
        rails.strap_columns(POWER, 0, 48000, 480, 480, clear=lambda net, x: False)
    with pytest.raises(RailError):
        rails.strap_columns([], 0, 48000, 480, 480)


def test_straps_land_a_via_on_every_rail_of_their_net():
    strips = (Box("Metal3", 0, 1890, 48000, 2310), Box("Metal3", 0, 38850, 48000, 39270))
    wiring = rails.straps("vbias", [9600], strips, 480)
    assert wiring.boxes == (Box("Metal4", 9360, 1890, 9840, 39270),)
    assert wiring.vias == (Via("Via3_XY", 9600, 2100), Via("Via3_XY", 9600, 39060))


def test_straps_refuse_a_rail_that_misses_the_strap():
    strips = (Box("Metal3", 0, 1890, 48000, 2310), Box("Metal3", 10000, 38850, 48000, 39270))
    with pytest.raises(RailError):
        rails.straps("vbias", [9600], strips, 480)


def test_via_clear_keeps_the_spacing():
    strips = (Box("Metal3", 0, 2730, 48000, 3150),)
    # a cell's Metal3 beside the via's pad (x 9455 to 9745, y 2835 to 3045), 210 and 205 away
    assert rails.via_clear(9600, strips, VIAS, [Box("Metal3", 9955, 2900, 10100, 3000)])
    assert not rails.via_clear(9600, strips, VIAS, [Box("Metal3", 9950, 2900, 10100, 3000)])


# enable ties

def test_en_rises_to_vcas_and_en_n_falls_to_vee():
    wiring = rails.ties([placed(cell())], VIAS)
    en, en_n = wiring
    assert en.net == "vcas" and en.boxes == (Box("Metal2", 9980, 750, 10180, 2835 + 145),)
    assert en.vias == (Via("Via2_YX", 10080, 2835),)
    assert en_n.net == "VEE" and en_n.boxes == (Box("Metal2", 9500, 300 - 145, 9700, 1550),)
    assert en_n.vias == (Via("Via1_YY", 9600, 300),)


def test_ties_flip_with_the_cell():
    (en, en_n) = rails.ties([placed(cell(), y=20580, orient="MX")], VIAS)
    assert en.boxes == (Box("Metal2", 9980, 41160 - 2835 - 145, 10180, 41160 - 750),)
    assert en_n.vias == (Via("Via1_YY", 9600, 41160 - 300),)


def test_ties_refuse_a_pin_on_another_net():
    with pytest.raises(RailError):
        rails.ties([placed(cell(), EN="vbias")], VIAS)
    with pytest.raises(RailError):
        rails.ties([placed(cell(), EN_N="VCC")], VIAS)


def test_ties_refuse_a_cell_without_its_rail_or_with_an_odd_pin():
    with pytest.raises(RailError):
        rails.ties([placed(cell(VCAS=None))], VIAS)
    with pytest.raises(RailError):
        rails.ties([placed(cell(EN=[Box("Metal3", 9980, 750, 10180, 1550)]))], VIAS)
    with pytest.raises(RailError):
        rails.ties([placed(cell(EN=[Box("Metal2", 9980, 2000, 10180, 3000)]))], VIAS)


def test_cells_without_enable_pins_get_no_ties():
    assert rails.ties([placed(cell(EN=None, EN_N=None))], VIAS) == ()


def test_merge_ties_joins_a_tie_through_a_strap_stack():
    (en, en_n) = rails.ties([placed(cell())], VIAS)
    # a VEE stack's cut and Metal2 pad over the EN_N tie's via, and one just clear of it
    stack = [(Box("Via1", 9505, 205, 9695, 395), "VEE"), (Box("Metal2", 8400, -385, 10800, 385), "VEE")]
    merged = rails.merge_ties((en, en_n), stack, VIAS)
    assert merged[0] == en and merged[1].vias == () and merged[1].boxes == en_n.boxes
    clear = [(Box("Via1", 9695 + 220, 205, 9695 + 410, 395), "VEE")]
    assert rails.merge_ties((en, en_n), clear, VIAS) == (en, en_n)


def test_merge_ties_refuses_a_stack_it_cannot_join():
    (_, en_n) = rails.ties([placed(cell())], VIAS)
    with pytest.raises(RailError):
        rails.merge_ties((en_n,), [(Box("Via1", 9505, 205, 9695, 395), "VCC")], VIAS)
    with pytest.raises(RailError):
        rails.merge_ties((en_n,), [(Box("Via1", 9505, 205, 9695, 395), "VEE")], VIAS)


# clearance

def one_box(net, box):
    return [Wiring(net, (box,), ())]


@pytest.mark.parametrize("gap, works", [(210, True), (205, False)])
def test_clearance_at_the_least_spacing(gap, works):
    other = cell(obstructions=[Box("Metal2", 2000, 5000, 2200, 6000)])
    drawn = Box("Metal2", 2200 + gap, 5000, 2400 + gap, 6000)
    assert (rails.clearance(one_box("vcas", drawn), [placed(other)], VIAS) == []) == works


@pytest.mark.parametrize("gap, works", [(240, True), (235, False)])
def test_clearance_next_to_a_wide_shape(gap, works):
    wide = cell(obstructions=[Box("Metal2", 2000, 5000, 2400, 8000)])
    drawn = Box("Metal2", 2400 + gap, 5000, 2600 + gap, 6000)
    assert (rails.clearance(one_box("vcas", drawn), [placed(wide)], VIAS) == []) == works


def test_clearance_lets_a_shape_touch_its_own_net_only():
    drawn = Box("Metal2", 9980, 750, 10180, 2000)
    assert rails.clearance(one_box("vcas", drawn), [placed(cell())], VIAS) == []
    assert rails.clearance(one_box("vbias", drawn), [placed(cell())], VIAS) != []
    over = cell(obstructions=[Box("Metal2", 9980, 1550, 10180, 1700)])
    assert rails.clearance(one_box("vcas", drawn), [placed(over)], VIAS) != []


def test_clearance_of_one_net_merges_inside_a_rail():
    rail = Box("Metal3", 0, 2730, 48000, 3150)
    pads = [Wiring("vcas", (Box("Metal3", 1000, 2835, 1290, 3035), Box("Metal3", 1390, 2835, 1680, 3035)), ())]
    assert rails.clearance(pads, [], VIAS) != []
    assert rails.clearance(pads, [], VIAS, containers=[(rail, "vcas")]) == []
    assert rails.clearance(pads, [], VIAS, containers=[(rail, "vbias")]) != []


def test_clearance_checks_vias_and_the_power_grid():
    via = [Wiring("vcas", (), (Via("Via2_YX", 5000, 5000),))]
    near = [(Box("Metal3", 5145 + 200, 4900, 5600, 5100), "VEE")]
    assert rails.clearance(via, [], VIAS, others=near) != []
    far = [(Box("Metal3", 5145 + 210, 4900, 5600, 5100), "VEE")]
    assert rails.clearance(via, [], VIAS, others=far) == []
    with pytest.raises(RailError):
        rails.clearance([Wiring("vcas", (), (Via("Via9", 0, 0),))], [], VIAS)


def test_clearance_keeps_cuts_apart_even_on_one_net():
    tie = [Wiring("VEE", (), (Via("Via1_YY", 5000, 300),))]
    for cut_x, works in ((5000 + 190 + 220, True), (5000 + 190 + 215, False), (5100, False)):
        grid = [(Box("Via1", cut_x - 95, 205, cut_x + 95, 395), "VEE")]
        assert (rails.clearance(tie, [], VIAS, others=grid) == []) == works


def test_gap_is_the_same_both_ways():
    a, b = Box("Metal2", 0, 0, 100, 100), Box("Metal2", 400, 500, 600, 700)
    assert rails.gap(a, b) == rails.gap(b, a) == 500.0
    c = Box("Metal2", 50, 50, 300, 300)
    assert rails.gap(a, c) == rails.gap(c, a) < 0


# stream-out checks

def test_merge_accepts_trees_of_their_own():
    trees = {"a.gds": (["sf_a"], ["sf_a", "sf_a_npn"]), "b.gds": (["sf_b"], ["sf_b", "sf_b_npn"])}
    assert merge.check_trees(trees) == {"sf_a": "a.gds", "sf_b": "b.gds"}
    merge.check_macros(["sf_a"], {"sf_a": "a.gds"})


@pytest.mark.parametrize("trees", [
    {"a.gds": (["sf_a"], ["sf_a", "npn"]), "b.gds": (["sf_b"], ["sf_b", "npn"])},
    {"a.gds": (["sf_a", "extra"], ["sf_a", "extra"])},
    {"a.gds": ([], [])},
    {"a.gds": (["sf_a"], ["other"])},
    {},
])
def test_merge_refuses_clashes_and_odd_files(trees):
    with pytest.raises(merge.MergeError):
        merge.check_trees(trees)


def test_merge_refuses_a_via_cell_named_as_a_gds_cell():
    trees = {"a.gds": (["sf_a"], ["sf_a", "VIA_Via1_YY"])}
    merge.check_own(["VIA_Via2_YX"], trees)
    with pytest.raises(merge.MergeError):
        merge.check_own(["VIA_Via1_YY"], trees)


def test_merge_refuses_a_cell_without_gds():
    with pytest.raises(merge.MergeError):
        merge.check_macros(["sf_a", "sf_b"], {"sf_a": "a.gds"})
    with pytest.raises(merge.MergeError):
        merge.check_macros([], {"sf_a": "a.gds"})


# Verilog check

MACROS = {"sf_buf_1": ["A", "A_N", "EN", "EN_N", "VBIAS", "VCAS", "Z", "Z_N", "VCC", "VEE"],
          "sf_bias": ["VBIAS", "VCAS", "VCC", "VEE"]}

VERILOG = """// test block
module top (A, A_N, Z, Z_N);
  input A;
  input A_N;
  output Z;
  output Z_N;
  wire vbias, vcas;
  sf_bias u_bias (.VBIAS(vbias), .VCAS(vcas));
  sf_buf_1 u_buf (.A(A), .A_N(A_N), .Z(Z), .Z_N(Z_N), .VBIAS(vbias), .VCAS(vcas));
endmodule
"""


def problems(text, cells=("sf_buf_1", "sf_bias")):
    return netcheck.check(netcheck.read_verilog(text), MACROS, cells)


def test_netcheck_passes_a_complete_block():
    assert problems(VERILOG) == []


@pytest.mark.parametrize("old, new", [
    ("wire vbias, vcas;", "wire vbias, vcas, z;"),
    ("u_buf", "U_BIAS"),
    (".Z_N(Z_N), ", ""),
    (".Z_N(Z_N), ", ".Z_N(), "),
    (".VCAS(vcas));\nendmodule", ".VCAS(vcas), .EN(vcas));\nendmodule"),
    (".A(A)", ".A(a_missing)"),
    (".A(A)", ".B(A), .A(A)"),
    ("sf_buf_1 u_buf", "sf_buf_9 u_buf"),
])
def test_netcheck_finds_each_fault(old, new):
    assert problems(VERILOG.replace(old, new, 1)) != []


def test_netcheck_finds_an_unused_cell():
    assert problems(VERILOG, ("sf_buf_1", "sf_bias", "sf_dff_1")) == ["the block does not use sf_dff_1"]


@pytest.mark.parametrize("text", [
    "",
    VERILOG.replace("endmodule", ""),
    VERILOG + VERILOG,
    VERILOG.replace(".A(A), .A_N(A_N)", "A, A_N"),
    VERILOG.replace("  output Z_N;\n", ""),
    VERILOG.replace("wire vbias, vcas;", "wire vbias vcas;"),
])
def test_netcheck_refuses_garbled_verilog(text):
    with pytest.raises(netcheck.NetError):
        netcheck.read_verilog(text)


def test_netcheck_reads_lef_pins():
    lef = "MACRO sf_a\n  PIN A\n  END A\n  PIN VCC\n  END VCC\nEND sf_a\n"
    assert netcheck.lef_pins(lef) == {"sf_a": ["A", "VCC"]}


# timing summary

def path(start, end, kind, slack, stages=""):
    verdict = "VIOLATED" if slack < 0 else "MET"
    return (f"Startpoint: {start} (rising edge-triggered flip-flop clocked by clk)\n"
            f"Endpoint: {end} (rising edge-triggered flip-flop clocked by clk)\nPath Group: clk\n"
            f"Path Type: {kind}\n\n    Cap    Slew   Delay    Time   Description\n{stages}"
            f"-----\n{slack:12.2f}   slack ({verdict})\n\n\n")


STAGES = ("          10.00    0.36   50.36 ^ u_a/CLK (sf_flop)\n"
          "  15.00   20.00   {delay}   70.36 {edge} u_a/Q (sf_flop)\n")


def report(setup=-15.25, hold=16.75, extra="", stages=""):
    return ("untimed: u_stage0 sf_sdff_1\ncorner: tt\n"
            + path("u_a", "u_b", "max", setup, stages) + path("u_c", "u_d", "max", setup + 3)
            + path("u_c", "u_d", "min", hold + 1) + path("u_e", "u_f", "min", hold)
            + f"worst slack max {setup:.2f}\nworst slack min {hold:.2f}\n"
            + "clk period_min = 31.94 fmax = 31309.84\nclk_n period_min = 0.00 fmax = inf\n" + extra
            + "timing: done\n")


def test_summary_reads_the_worst_paths():
    row = timing.summary(report(), 100.0)
    assert row["setup_slack_ps"] == "-15.25" and (row["setup_from"], row["setup_to"]) == ("u_a", "u_b")
    assert row["hold_slack_ps"] == "16.75" and (row["hold_from"], row["hold_to"]) == ("u_e", "u_f")
    assert row["flop_period_ps"] == "31.94" and row["untimed"] == "u_stage0 (sf_sdff_1)"


def test_summary_picks_the_least_slack_in_either_order():
    text = report()
    listed = path("u_c", "u_d", "min", 17.75) + path("u_e", "u_f", "min", 16.75)
    swapped = path("u_e", "u_f", "min", 16.75) + path("u_c", "u_d", "min", 17.75)
    assert listed in text
    for version in (text, text.replace(listed, swapped)):
        row = timing.summary(version, 100.0)
        assert (row["hold_from"], row["hold_to"]) == ("u_e", "u_f")


@pytest.mark.parametrize("old, new", [
    ("timing: done\n", ""),
    ("worst slack max -15.25\n", ""),
    ("worst slack min 16.75\n", "worst slack min 16.75\nworst slack min 16.75\n"),
    ("clk period_min = 31.94", "clk period_min = x"),
    ("corner: tt\n", ""),
    ("worst slack max -15.25", "worst slack max -16.25"),
    ("slack (VIOLATED)", "slack (MET)"),
    ("Path Type: min", "Path Type: mid"),
    ("timing: done", "Error: timing.tcl, 3 cannot read\ntiming: done"),
])
def test_summary_refuses_a_garbled_report(old, new):
    text = report()
    assert old in text
    with pytest.raises(timing.TimingError):
        timing.summary(text.replace(old, new, 1), 100.0)


def test_sdc_period():
    assert timing.sdc_period("# x\nset period 100.0\n") == 100.0
    for text in ("", "set period 0\n", "set period 100\nset period 50\n", "set period abc\n"):
        with pytest.raises(timing.TimingError):
            timing.sdc_period(text)


LIBERTY = """library (test) {
  time_unit : "1ps";
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("10, 30");
  }
  cell (sf_flop) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) {
          values ( \\
            "10, 20", \\
            "14, 24" \\
          );
        }
        cell_fall (delay_template) {
          values ("20, 30", "24, 34");
        }
      }
    }
  }
}
"""


def test_lookup_interpolates_and_extends():
    table = timing.delay_table(timing.liberty(LIBERTY), "sf_flop", "Q", "CLK", "rise")
    assert timing.lookup(table, 10, 10) == 10
    assert timing.lookup(table, 15, 20) == pytest.approx(17)
    assert timing.lookup(table, 30, 50) == pytest.approx(38)
    assert timing.lookup(table, 0, 10) == pytest.approx(6)


# the rise table gives 12.5 ps at slew 10 ps and 15 fF, the fall table 22.5 ps
@pytest.mark.parametrize("delay, edge, works", [
    ("11.95", "^", True),     # 4.4 % short
    ("11.29", "^", True),     # 9.7 % short
    ("11.21", "^", False),    # 10.3 % short
    ("13.71", "^", True),
    ("13.79", "^", False),
    ("12.50", "v", False),    # the rise delay reported on a falling output
    ("6.25", "^", False),     # half
])
def test_check_stages_against_the_table(delay, edge, works):
    library = timing.liberty(LIBERTY)
    assert timing.lookup(timing.delay_table(library, "sf_flop", "Q", "CLK", "rise"), 10, 15) == pytest.approx(12.5)
    text = report(stages=STAGES.format(delay=delay, edge=edge))
    if works:
        assert len(timing.check_stages(text, library, "max")) == 1
    else:
        with pytest.raises(timing.TimingError):
            timing.check_stages(text, library, "max")


def test_check_stages_refuses_a_path_without_stages_or_a_cell_without_a_table():
    library = timing.liberty(LIBERTY)
    with pytest.raises(timing.TimingError):
        timing.check_stages(report(), library, "max")
    text = report(stages=STAGES.format(delay="12.50", edge="^").replace("sf_flop", "sf_other"))
    with pytest.raises(timing.TimingError):
        timing.check_stages(text, library, "max")


@pytest.mark.parametrize("text", [
    "",
    LIBERTY.replace("library (test)", "cell (test)"),
    LIBERTY[:-3],
    LIBERTY.replace('"14, 24"', '"14"'),
    LIBERTY.replace("timing_type : rising_edge;", "timing_type : rising_edge"),
    LIBERTY.replace("cell (sf_flop) {", "cell (sf_flop) {\n  ~~~ {"),
])
def test_liberty_refuses_garbled_text(text):
    with pytest.raises(timing.TimingError):
        timing.delay_table(timing.liberty(text), "sf_flop", "Q", "CLK", "rise")


def test_timing_main_fails_on_missing_inputs(tmp_path):
    sdc = tmp_path / "block.sdc"
    sdc.write_text("set period 100.0\n")
    log = tmp_path / "tt.log"
    log.write_text(report())
    out = tmp_path / "timing.csv"
    assert timing.main(["--sdc", str(sdc), "--lib", f"tt={tmp_path / 'missing.lib'}", "--out", str(out), str(log)]) == 1
    assert timing.main(["--sdc", str(sdc), "--lib", "tt", "--out", str(out), str(log)]) == 1
    assert timing.main(["--sdc", str(sdc), "--lib", f"ss={tmp_path}", "--out", str(out), str(log)]) == 1
    assert not out.exists()
