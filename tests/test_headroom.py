# Headroom study calculations

import os
import stat

import pytest

from characterize import headroom, ngspice
from characterize.headroom import Hbt, Nmos, Stack, StudyError, Tree
from characterize.ngspice import NgspiceError

EXTRACTED = """* test extraction
.subckt sf_buf_1 A A_N EN EN_N VBIAS VCAS Z Z_N VCC VEE
X0 tail VCAS mid VEE sg13_lv_nmos w=2u l=0.13u
X1 mid VCAS tail VEE sg13_lv_nmos w=2u l=0.13u
X2 mid vg VEE VEE sg13_lv_nmos w=2u l=0.5u
X3 VEE vg mid VEE sg13_lv_nmos w=2u l=0.5u
X4 VBIAS EN vg VEE sg13_lv_nmos w=1u l=0.5u
X5 vg EN_N VEE VEE sg13_lv_nmos w=1u l=0.5u
X6 VCC Z VEE rppd l=2u w=1u
X7 VCC Z_N VEE rppd l=2u w=1u
XQ1 Z_N A tail VEE npn13g2 nx=1
XQ2 Z A_N tail VEE npn13g2
+ nx=1
C0 A VEE 1f
.ends sf_buf_1
"""


def small_tree():
    tree = Tree(instance="x", outputs=("z", "z_n"))
    tree.hbts += [Hbt("x.q1", "level 1", "z_n", "a", "x.e"),
                  Hbt("x.q2", "level 1", "z", "a_n", "x.e")]
    tree.stacks.append(Stack("tail", "x.e", "x.m", ("x.mc",), ("x.mm",)))
    tree.nmos += [Nmos("x.mc", "x.e", "x.m"), Nmos("x.mm", "x.m", "0")]
    return tree


def small_figures(a, a_n, z, z_n, emitter=1.65, middle=0.40, cascode_vdss=0.25,
                  mirror_vdss=0.30):
    figures = {"v_a": a, "v_a_n": a_n, "v_z": z, "v_z_n": z_n, "v_x_e": emitter,
               "v_x_m": middle, "vdss_x_mc": cascode_vdss, "vdss_x_mm": mirror_vdss,
               "ids_x_mc": 0.5e-3}
    voltages = {"a": "v_a", "a_n": "v_a_n", "z": "v_z", "z_n": "v_z_n", "x.e": "v_x_e",
                "x.m": "v_x_m"}
    return figures, voltages


# the specification's own figures, as the study reads them
SPEC = headroom.read_limits()

LIMITS_FILE = """
[[spec]]
name = "swing_min"
figure = "swing_a.swing_min"
min = 258
[[spec]]
name = "swing_max"
figure = "swing_a.swing_max"
max = 350
[[spec]]
name = "vce"
figure = "limits_a.hbt_vce_max"
max = 1.4
[[spec]]
name = "vbc"
figure = "limits_a.hbt_vbc_max"
max = 0.4
[[spec]]
name = "ic"
figure = "limits_a.hbt_ic_max"
max = 3
[[spec]]
name = "vgs"
figure = "limits_a.nmos_vgs_max"
max = 1.65
[[spec]]
name = "vgd"
figure = "limits_a.nmos_vgd_max"
max = 1.65
[[spec]]
name = "vds"
figure = "limits_a.nmos_vds_max"
max = 1.65
"""


def test_limits_come_from_the_specification(tmp_path):
    print("check: the band and device limits are the limits file's")
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS_FILE.replace("min = 258", "min = 261").replace("max = 1.4", "max = 1.3"))
    spec = headroom.read_limits(path)
    assert spec.band == (0.261, 0.35)
    assert (spec.vce, spec.vbc, spec.nmos) == (1.3, 0.4, 1.65)
    print(f"  committed specification: {SPEC}")
    assert SPEC.band[0] == 0.258


@pytest.mark.parametrize("broken", [
    lambda text: "",
    lambda text: text.replace("max = 1.4", "max = \"high\""),
    lambda text: text.replace('figure = "limits_a.nmos_vds_max"\nmax = 1.65',
                              'figure = "limits_a.nmos_vds_max"\nmax = 1.5'),
    lambda text: text + "[[spec\n",
])
def test_limits_file_missing_or_garbled_fails(tmp_path, broken):
    print("check: a limits file without a clear bound stops the study")
    path = tmp_path / "limits.toml"
    path.write_text(broken(LIMITS_FILE))
    with pytest.raises(StudyError) as caught:
        headroom.read_limits(path)
    print(f"  raised: {caught.value}")
    with pytest.raises(StudyError):
        headroom.read_limits(tmp_path / "none.toml")


@pytest.mark.parametrize("judge, value, limit, status", [
    (headroom.judge_at_most, 1.4, SPEC.vce, "pass"),
    (headroom.judge_at_most, 1.4001, SPEC.vce, "miss"),
    (headroom.judge_at_most, 0.4, SPEC.vbc, "pass"),
    (headroom.judge_at_most, 0.4001, SPEC.vbc, "miss"),
    (headroom.judge_at_most, 1.6501, SPEC.nmos, "miss"),
    (headroom.judge_at_least, 0.3999, SPEC.vbc, "miss"),
    (headroom.judge_at_least, 0.4, SPEC.vbc, "pass"),
])
def test_limits_just_past(judge, value, limit, status):
    print(f"check: {value} against {limit} with {judge.__name__} is {status}")
    margin, result = judge(value, limit)
    assert result == status
    assert abs(margin) == pytest.approx(abs(limit - value), abs=1e-12)
    assert (margin < 0) == (status == "miss")


@pytest.mark.parametrize("swing, status", [
    (0.2579, "out of band"), (0.258, "in band"), (0.35, "in band"), (0.3501, "out of band")])
def test_swing_band_edges(swing, status):
    print(f"check: swing {swing} V is {status}")
    assert headroom.judge_band(swing, SPEC.band)[1] == status


def test_stack_margin_just_below_zero_is_a_miss():
    print("check: a stack 0.1 mV short of its saturation voltages is a miss")
    tree = small_tree()
    figures, voltages = small_figures(2.5, 2.2, 2.5, 2.2, emitter=0.5499, middle=0.35)
    results = headroom.tree_results(tree, figures, voltages)
    assert results["tail margin"] == pytest.approx(-0.0001)
    rows = headroom.tree_rows("t/run", results, headroom.EXTRACTED,
                              {"v_vbias": 0.7, "v_vcas": 1.2}, SPEC)
    status = {row.quantity: row.status for row in rows}
    assert status["tail margin"] == "miss"
    assert status["tail mirror margin"] == "pass"
    assert status["level 1 forward VBC"] == "pass"


@pytest.mark.parametrize("order", [1, -1])
def test_tree_picks_conducting_device_and_largest_voltages(order):
    print(f"check: the conducting pair side and the largest VCE are found, order {order}")
    tree = small_tree()
    tree.hbts[:] = tree.hbts[::order]
    figures, voltages = small_figures(a=2.5, a_n=2.2, z=2.5, z_n=2.2)
    results = headroom.tree_results(tree, figures, voltages)
    assert results["level 1 base"] == pytest.approx(2.5)
    assert results["level 1 VBC"] == pytest.approx(0.3)
    assert results["largest HBT VCE"] == pytest.approx(2.5 - 1.65)
    assert results["largest HBT VCE device"] == "x.q2"
    assert results["largest NMOS VDS device"] == "x.mc"
    assert results["swing"] == pytest.approx(0.3)

    print("check: the same with the input pair the other way round")
    figures, voltages = small_figures(a=2.2, a_n=2.5, z=2.2, z_n=2.5)
    results = headroom.tree_results(tree, figures, voltages)
    assert results["level 1 base"] == pytest.approx(2.5)
    assert results["largest HBT VCE device"] == "x.q1"


def test_tree_with_a_missing_figure_fails():
    print("check: a node voltage missing from the run fails")
    figures, voltages = small_figures(2.5, 2.2, 2.5, 2.2)
    del figures["v_x_m"]
    with pytest.raises(StudyError):
        headroom.tree_results(small_tree(), figures, voltages)
    figures, voltages = small_figures(2.5, 2.2, 2.5, 2.2)
    del figures["vdss_x_mm"]
    with pytest.raises(StudyError):
        headroom.tree_results(small_tree(), figures, voltages)


@pytest.mark.parametrize("first, second", [(0.180, 0.184), (0.184, 0.180)])
def test_band_takes_greatest_switch_and_least_saturation(first, second):
    print(f"check: the band from 99:1 voltages {first}, {second} and unequal saturation")
    hot = {"headroom/switch/tt/125": first, "headroom/switch/ss/125": second}
    saturation = {"headroom/saturation/tt/125": first + 0.3,
                  "headroom/saturation/ss/125": second + 0.3}
    (lower, lower_run), (upper, upper_run) = headroom.swing_band(hot, saturation)
    assert lower == pytest.approx(1.4 * 0.184)
    assert lower_run == ("headroom/switch/ss/125" if second > first
                         else "headroom/switch/tt/125")
    assert upper == pytest.approx(0.480)
    assert upper_run == ("headroom/saturation/tt/125" if first < second
                         else "headroom/saturation/ss/125")


@pytest.mark.parametrize("points, expected", [
    ({"run/a": 0.05, "run/b": -0.02}, ("run/b", -0.02)),
    ({"run/a": -0.02, "run/b": 0.05}, ("run/a", -0.02)),
])
def test_worst_margin_in_both_orders(points, expected):
    print(f"check: the worst of {points} is {expected}")
    assert headroom.worst(points) == expected


@pytest.mark.parametrize("heated, isothermal", [(0.52, 0.48), (0.48, 0.52)])
def test_saturation_limit_takes_the_lower(heated, isothermal):
    print(f"check: saturation from {heated} and {isothermal} is 0.48")
    assert headroom.saturation_limit(heated, isothermal) == 0.48


def test_empty_picks_fail():
    print("check: picking from nothing fails")
    with pytest.raises(StudyError):
        headroom.worst({})
    with pytest.raises(StudyError):
        headroom.swing_band({}, {"run/a": 0.5})


def test_extracted_buffer_is_read_by_connection():
    print("check: the extracted pair, swapped cascode fingers and mirror fingers are found")
    tree = headroom.buffer_tree(EXTRACTED, "xbuf", headroom.BUFFER_CONNECTIONS)
    assert [hbt.path for hbt in tree.hbts] == ["xbuf.xq1", "xbuf.xq2"]
    assert tree.hbts[1].collector == "z" and tree.hbts[1].emitter == "xbuf.tail"
    stack = tree.stacks[0]
    assert stack.top == "xbuf.tail" and stack.middle == "xbuf.mid"
    assert stack.cascodes == ("xbuf.x0", "xbuf.x1")
    assert stack.mirrors == ("xbuf.x2", "xbuf.x3")
    assert len(tree.nmos) == 6


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("X0 tail VCAS mid", "X0 tail VBIAS mid")
                     .replace("X1 mid VCAS tail", "X1 mid VBIAS tail"),
    lambda text: text.replace("XQ2 Z A_N tail", "XQ2 Z A_N tail2"),
    lambda text: text.replace(".subckt sf_buf_1", ".subckt sf_buf_2"),
    lambda text: text.replace("VCC VEE\n", "VCC VEE EXTRA\n", 1),
])
def test_extracted_buffer_that_does_not_fit_fails(broken):
    print("check: an extraction without the expected pair or stack fails")
    with pytest.raises(StudyError) as caught:
        headroom.buffer_tree(broken(EXTRACTED), "xbuf", headroom.BUFFER_CONNECTIONS)
    print(f"  raised: {caught.value}")


def test_collector_current_just_past_tolerance_fails():
    print("check: a collector current 1.1 % off 0.5 mA fails, 0.9 % passes")
    headroom.check_current(0.5045e-3, 0.5e-3, 0.01, "collector current", "t/run")
    with pytest.raises(StudyError):
        headroom.check_current(0.5055e-3, 0.5e-3, 0.01, "collector current", "t/run")


def test_collect_with_a_missing_figure_fails():
    print("check: a run result without a figure its deck asked for fails")
    deck = headroom.vbe_deck("headroom/vbe/tt/27", "tt", 27)
    with pytest.raises(StudyError):
        headroom.collect([deck], {}, {deck.name: {"vbe": 0.84, "ic": 0.5e-3}}, SPEC)


@pytest.mark.parametrize("hot, status", [(0.1842, "pass"), (0.1844, "miss")])
def test_collect_derives_the_band(hot, status):
    print(f"check: a 99:1 input of {hot} V at ss and 125 C gives a lower bound that is a {status}")
    decks, results = [], {}
    for corner, switch, saturation in (("tt", 0.180, 0.48), ("ss", hot, 0.49)):
        switch_deck = headroom.switch_deck(f"headroom/switch/{corner}/125", corner, 125)
        results[switch_deck.name] = {"full_switch": switch, "total_current": 0.5e-3}
        saturation_deck = headroom.saturation_deck(f"headroom/saturation/{corner}/125",
                                                   corner, 125, SPEC.vbc)
        figures = {name: 1.0 for name in saturation_deck.figures}
        figures.update(start_heated=0.5e-3, start_isothermal=0.5e-3,
                       vbc_heated=saturation + 0.04, vbc_isothermal=saturation,
                       vbe_heated=0.76, vbe_isothermal=0.76)
        results[saturation_deck.name] = figures
        decks += [switch_deck, saturation_deck]
    rows = headroom.collect(decks, {}, results, SPEC)
    band = {row.quantity: row for row in rows if row.run == "headroom/band"}
    lower = band["swing lower bound"]
    assert lower.value == pytest.approx(1.4 * hot)
    assert lower.limit == "<= spec 0.258"
    assert lower.status == status and lower.based_on.endswith("headroom/switch/ss/125")
    assert band["swing upper bound"].value == pytest.approx(0.48)
    assert band["swing upper bound with the device limit"].value == pytest.approx(0.4)


def test_latch_tree_holds_the_cell_device_sizes():
    print("check: the schematic latch tree has sf_lat_1's devices and sizes, by name")
    differences = headroom.tree_differences(headroom.LATCH_TREE.read_text(),
                                            headroom.LATCH_CELL.read_text())
    assert differences == []


@pytest.mark.parametrize("change, found", [
    (("xmfm follower_mid vbias vee vee sg13_lv_nmos w=3.2u",
      "xmfm follower_mid vbias vee vee sg13_lv_nmos w=4u"), "xmfm is"),
    (("xmfc_n clk_shift_n vcas follower_mid_n vee sg13_lv_nmos w=4u l=0.13u ng=2",
      "xmfc_n clk_shift_n vcas follower_mid_n vee sg13_lv_nmos w=4u l=0.13u ng=1"), "xmfc_n is"),
    (("xqc data_e clk_shift tail vee npn13G2 Nx=1", "xqc data_e clk_shift tail vee npn13G2 Nx=2"),
     "xqc is"),
    (("xrq_n vcc q_n vee rppd w=1u l=2u", "xrq_n vcc q_n vee rppd w=1u l=2.1u"), "xrq_n is"),
    (("xmm mid vbias vee vee sg13_lv_nmos", "xmm mid vbias vee vee sg13_hv_nmos"), "xmm is"),
    (("xqh_n q hold_n hold_e vee npn13G2 Nx=1 le=0.9u we=0.07u\n", ""), "xqh_n of sf_lat_1"),
    (("xqf vcc clk", "xqextra vcc clk"), "xqextra is in the latch tree"),
])
def test_latch_tree_that_leaves_the_cell_fails(change, found):
    print(f"check: a latch tree changed by {change} is caught")
    text = headroom.LATCH_TREE.read_text()
    assert change[0] in text
    differences = headroom.tree_differences(text.replace(change[0], change[1], 1),
                                            headroom.LATCH_CELL.read_text())
    print(f"  found: {differences}")
    assert any(found in line for line in differences)


@pytest.mark.parametrize("text", ["", "* nothing\n", ".subckt latch_tree a b\n.ends\n",
                                  ".subckt latch_tree a b\nxq a\n.ends\n"])
def test_latch_tree_missing_or_garbled_fails(text):
    print(f"check: a latch tree of {text!r} fails")
    with pytest.raises(StudyError):
        headroom.tree_differences(text, headroom.LATCH_CELL.read_text())


def fake_ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return folder


@pytest.mark.parametrize("body, kind", [
    ("echo 'vbe = 0.84'\necho 'ic = 5.0e-04'\necho 'heating = 4.8e+00.1'", "value"),
    ("echo 'vbe = 0.84'\necho 'ic = 5.0e-04'", "absent"),
    ("echo 'vbe = 0.84'\necho 'ic = 5.0e-04'\necho 'heating = nan'", "value"),
    ("echo 'Circuit: * headroom'\nexit 1", "exit"),
])
def test_study_deck_with_bad_ngspice_output_fails(tmp_path, monkeypatch, body, kind):
    print(f"check: a study deck whose ngspice output is bad raises {kind}")
    bin_folder = fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    deck = headroom.vbe_deck("headroom/vbe/tt/27", "tt", 27)
    with pytest.raises(NgspiceError) as caught:
        ngspice.run(deck, tmp_path / "work")
    print(f"  raised {caught.value.kind}: {caught.value}")
    assert caught.value.kind == kind


# the split tree of sf_sdff_1

def small_split(idle_vce=0.75, busy_vce=0.85, idle_vds=0.93, top=0.60, middle=0.28, lower=0.25):
    """A tree with one stack through a select switch and an idle half of one HBT and one NMOS."""
    tree = Tree(instance="x", outputs=("z", "z_n"))
    tree.hbts += [Hbt("x.q1", "level 1", "z_n", "a", "x.e"),
                  Hbt("x.q2", "level 1", "z", "a_n", "x.e"),
                  Hbt("x.qi", "idle level 1", "z", "a", "x.ei")]
    tree.stacks.append(Stack("tail", "x.e", "x.m", ("x.mc",), ("x.mm",), ("x.ms",), "x.l"))
    tree.nmos += [Nmos("x.mc", "x.e", "x.m"), Nmos("x.ms", "x.m", "x.l"), Nmos("x.mm", "x.l", "0"),
                  Nmos("x.mi", "x.mi_d", "0")]
    tree.idle |= {"x.qi", "x.mi"}
    figures = {"v_a": 2.5, "v_a_n": 2.2, "v_z": 2.5, "v_z_n": 2.2, "v_x_e": top, "v_x_m": middle,
               "v_x_l": lower, "v_x_ei": 2.5 - idle_vce, "v_x_mi_d": idle_vds,
               "vdss_x_mc": 0.24, "vdss_x_ms": 0.30, "vdss_x_mm": 0.30, "ids_x_mc": 0.43e-3}
    figures["v_x_e"] = 2.2 - busy_vce if top is None else top
    voltages = {node: f"v_{node.replace('.', '_')}" for node in
                ("a", "a_n", "z", "z_n", "x.e", "x.m", "x.l", "x.ei", "x.mi_d")}
    return tree, figures, voltages


def test_split_stack_margin_takes_the_switch_drop():
    print("check: the stack needs the cascode's and mirror's VDSsat and the switch's drop")
    tree, figures, voltages = small_split()
    results = headroom.tree_results(tree, figures, voltages)
    assert results["tail switch VDS"] == pytest.approx(0.03)
    assert results["tail mirror VDS"] == pytest.approx(0.25)
    assert results["tail margin"] == pytest.approx(0.60 - (0.24 + 0.03 + 0.30))
    assert results["tail cascode margin"] == pytest.approx(0.60 - 0.28 - 0.24)
    assert results["tail mirror margin"] == pytest.approx(0.25 - 0.30)
    assert results["tail margin"] == pytest.approx(results["tail cascode margin"]
                                                   + results["tail mirror margin"])


@pytest.mark.parametrize("top, status", [(0.5699, "miss"), (0.5701, "pass")])
def test_split_stack_just_past_its_margin(top, status):
    print(f"check: a split stack top at {top} V is a {status}")
    tree, figures, voltages = small_split(top=top)
    rows = headroom.tree_rows("t/split", headroom.tree_results(tree, figures, voltages),
                              headroom.SPLIT, {"v_vbias": 0.77, "v_vcas": 1.12}, SPEC)
    found = {row.quantity: row for row in rows}
    assert found["tail margin"].status == status
    assert found["tail switch VDS"].value == pytest.approx(0.03)


@pytest.mark.parametrize("idle_vce, busy_vce", [(1.3, 0.75), (0.75, 0.95)])
def test_idle_devices_are_judged_apart(idle_vce, busy_vce):
    print(f"check: idle VCE {idle_vce} and working VCE {busy_vce} stay apart")
    tree, figures, voltages = small_split(idle_vce=idle_vce, top=None, busy_vce=busy_vce)
    results = headroom.tree_results(tree, figures, voltages)
    assert results["idle largest HBT VCE"] == pytest.approx(idle_vce)
    assert results["idle largest HBT VCE device"] == "x.qi"
    assert results["largest HBT VCE"] == pytest.approx(2.5 - (2.2 - busy_vce))
    assert results["idle largest NMOS VDS device"] == "x.mi"
    assert results["largest NMOS VDS device"] != "x.mi"


def test_idle_device_past_its_limit_is_a_miss():
    print("check: an idle NMOS at 1.6501 V is a miss in its own row")
    tree, figures, voltages = small_split(idle_vds=1.6501)
    rows = headroom.tree_rows("t/split", headroom.tree_results(tree, figures, voltages),
                              headroom.SPLIT, {"v_vbias": 0.77, "v_vcas": 1.12}, SPEC)
    found = {row.quantity: row for row in rows}
    assert found["idle largest NMOS VDS"].status == "miss"
    assert found["largest NMOS VDS"].status == "pass"


@pytest.mark.parametrize("on, off", [("d", "si"), ("si", "d")])
def test_split_tree_idles_the_unselected_half(on, off):
    print(f"check: with half {on} on, half {off} is idle")
    tree = headroom.split_tree(on)
    idle = {path.split(".")[1] for path in tree.idle}
    letter = {"d": "d", "si": "s"}
    assert idle == {f"xqm{letter[off]}", f"xqm{letter[off]}_n", f"xqmc{letter[off]}",
                    f"xqmc{letter[off]}_n", f"xmmc{letter[off]}", f"xmms{letter[off]}",
                    f"xmmm{letter[off]}"}
    busy = next(stack for stack in tree.stacks if stack.name == "tail")
    assert busy.switches == (f"xsplit.xmms{letter[on]}",) and not busy.idle
    assert next(stack for stack in tree.stacks if stack.name == "idle tail").idle
    with pytest.raises(StudyError):
        headroom.split_tree("both")


@pytest.mark.parametrize("half, se, se_n", [("d-on", "0", "1.2"), ("si-on", "1.2", "0")])
def test_split_deck_drives_the_selects_at_cmos_levels(half, se, se_n):
    print(f"check: {half} drives SE at {se} V and SE_N at {se_n} V")
    deck, _, _ = headroom.split_deck("headroom/split/tt/2.375/-40/clk-high/" + half,
                                     "tt", -40, 2.375, "clk-high", half)
    lines = deck.circuit.splitlines()
    assert f"vse se 0 {se}" in lines and f"vse_n se_n 0 {se_n}" in lines
    assert "vclk clk 0 2.375" in lines and "vclk_n clk_n 0 2.0750" in lines


def test_split_tree_holds_the_scan_flop_master():
    print("check: the schematic split tree has sf_sdff_1's master devices and sizes, by name")
    assert headroom.split_differences(headroom.SPLIT_TREE.read_text(),
                                      headroom.SCAN_CELL.read_text()) == []


@pytest.mark.parametrize("change, found", [
    (("xmmss msels se mmids vee sg13_lv_nmos w=16u", "xmmss msels se mmids vee sg13_lv_nmos w=8u"),
     "xmmss is"),
    (("xqmcs_n mhold clks mtails vee npn13G2 Nx=1 le=0.9u we=0.07u\n", ""), "xqmcs_n of sf_sdff_1"),
    (("xqms m_n si", "xqmx m_n si"), "xqmx is in the split tree"),
])
def test_split_tree_that_leaves_the_cell_fails(change, found):
    print(f"check: a split tree changed by {change} is caught")
    text = headroom.SPLIT_TREE.read_text()
    assert change[0] in text
    differences = headroom.split_differences(text.replace(change[0], change[1], 1),
                                             headroom.SCAN_CELL.read_text())
    print(f"  found: {differences}")
    assert any(found in line for line in differences)


def switch_rows(value):
    return [headroom.Row("run/a", "tail switch VDS", value, "V", headroom.SPLIT)]


@pytest.mark.parametrize("first, second, agrees", [
    (0.0360, 0.0360 * 1.0199, True), (0.0360 * 1.0199, 0.0360, True),
    (0.0360, 0.0360 * 1.0205, False), (0.0360 * 1.0205, 0.0360, False),
    (0.0360, 0.0180, False)])
def test_switch_check_just_past_its_tolerance(first, second, agrees):
    print(f"check: switch drops {first} and {second} V {'agree' if agrees else 'disagree'}")
    if agrees:
        row = headroom.check_switch(switch_rows(first), "run/a", second)
        assert row.status == "agrees" and row.margin >= 0
    else:
        with pytest.raises(StudyError, match="apart"):
            headroom.check_switch(switch_rows(first), "run/a", second)


@pytest.mark.parametrize("rows, second", [([], 0.036), (switch_rows(-0.036), 0.036),
                                          (switch_rows(0.036), 0.0)])
def test_switch_check_without_a_drop_fails(rows, second):
    print(f"check: a switch check on {rows} against {second} fails")
    with pytest.raises(StudyError):
        headroom.check_switch(rows, "run/a", second)


def test_switch_sizes_come_from_the_split_tree():
    print("check: the check's switch has the split tree's sizes")
    assert headroom.switch_sizes(headroom.SPLIT_TREE.read_text()) == "w=16u l=0.13u ng=8"
    with pytest.raises(StudyError):
        headroom.switch_sizes(headroom.SPLIT_TREE.read_text(), "xmissing")


def test_switch_check_deck_forces_the_tree_current():
    deck = headroom.switch_check_deck("headroom/switch-check", "ss", -40, 0.2477, 4.3187e-4,
                                      "w=16u l=0.13u ng=8")
    lines = deck.circuit.splitlines()
    print("\n".join(lines[-5:]))
    assert "idrain 0 drain 4.318700e-04" in lines and "vsource source 0 0.247700" in lines
    assert "xswitch drain gate source 0 sg13_lv_nmos w=16u l=0.13u ng=8" in lines
    assert "vgate gate 0 1.2" in lines
