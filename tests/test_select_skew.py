# Select-skew bench of sf_sdff_1

import math

import pytest

from characterize import select_skew
from characterize.select_skew import Case, SkewError
from support import fake_ngspice

NETLIST = "build/extracted/sf_sdff_1.spice"
BIAS = "build/extracted/sf_bias.spice"
THRESHOLD = 129.0
FLOOR = 13.9


def stand_in(folder):
    """A netlist with the ports of sf_sdff_1 and one with those of sf_bias."""
    netlist = folder / "sf_sdff_1.spice"
    netlist.write_text(".subckt sf_sdff_1 D D_N SI SI_N SE SE_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE\n"
                       ".ends sf_sdff_1\n")
    bias = folder / "sf_bias.spice"
    bias.write_text(".subckt sf_bias VBIAS VCAS VCC VEE\n.ends sf_bias\n")
    return str(netlist), str(bias)


# stimulus

@pytest.mark.parametrize("transition, order, first, second", [
    ("rise", "gap", "SE_N", "SE"), ("rise", "overlap", "SE", "SE_N"),
    ("fall", "gap", "SE", "SE_N"), ("fall", "overlap", "SE_N", "SE")])
def test_first_edge_follows_the_order(transition, order, first, second):
    case = Case("ss", transition, order, 1, 30)
    rise, fall = select_skew.select_edges(transition, order, 30)
    arriving, leaving = select_skew.TRANSITIONS[transition]
    starts = {arriving: rise, leaving: fall}
    print(f"SE {transition}s, {order}: {first} at {starts[first]} ps, {second} at {starts[second]} ps")
    assert case.first() == first
    assert starts[first] == select_skew.SELECT_START_PS
    assert starts[second] == select_skew.SELECT_START_PS + 30


@pytest.mark.parametrize("transition, order, skew", [
    ("rise", "gap", -10), ("rise", "gap", 210), ("rise", "gap", 10.5), ("rise", "gap", True),
    ("rise", "apart", 10), ("up", "gap", 10)])
def test_bad_stimulus_fails(transition, order, skew):
    print(f"check: {transition}, {order}, {skew!r} is refused")
    with pytest.raises(SkewError):
        select_skew.select_edges(transition, order, skew)


@pytest.mark.parametrize("transition, bit", [("rise", 1), ("rise", 0), ("fall", 1), ("fall", 0)])
def test_deck_holds_the_bit_and_moves_the_selects(tmp_path, transition, bit):
    netlist, bias = stand_in(tmp_path)
    case = Case("ss", transition, "gap", bit, 40)
    deck = select_skew.deck(case, netlist, bias)
    lines = deck.circuit.splitlines()
    print("\n".join(line for line in lines if line.startswith(("vse", "vd", "vsi", ".ic"))))
    arriving, leaving = select_skew.TRANSITIONS[transition]
    assert f"v{arriving.lower()} {arriving.lower()} 0 pwl(0p 0 640p 0 740p 1.2)" in lines
    assert f"v{leaving.lower()} {leaving.lower()} 0 pwl(0p 1.2 600p 1.2 700p 0)" in lines
    old, new = ("d", "si") if transition == "rise" else ("si", "d")
    high, low = ("2.375", "2.075") if bit else ("2.075", "2.375")
    assert f"v{old} {old} 0 {high}" in lines and f"v{old}_n {old}_n 0 {low}" in lines
    assert f"v{new} {new} 0 {low}" in lines and f"v{new}_n {new}_n 0 {high}" in lines
    assert f".ic v(xdut.m)={high} v(xdut.m_n)={low} v(q)={high} v(q_n)={low}" in lines
    assert "xdut d d_n si si_n se se_n clk clk_n en en_n vbias vcas q q_n vcc_dut 0 sf_sdff_1" in lines
    sense = 1 if bit else -1
    assert f"let q_bit = (v(q)-v(q_n))*{sense}*1e3" in deck.control.splitlines()


def test_clock_is_high_through_the_change():
    points = select_skew.clock_points(2.375)
    print(points)
    high = [moment for moment, level in points if level == 2.375]
    assert min(high) <= select_skew.SELECT_START_PS
    assert select_skew.SELECT_START_PS + select_skew.LARGEST_SKEW_PS + select_skew.EDGE_PS < select_skew.ONCE_PS
    assert select_skew.ONCE_PS < select_skew.FALL_PS < select_skew.AFTER_FALL_PS
    assert select_skew.AFTER_FALL_PS < select_skew.SECOND_RISE_PS < select_skew.AFTER_RISE_PS
    assert points[-1] == (select_skew.SECOND_RISE_PS + select_skew.CLOCK_EDGE_PS, 2.375)


def test_deck_with_ports_that_do_not_match_fails(tmp_path):
    netlist, bias = stand_in(tmp_path)
    (tmp_path / "sf_sdff_1.spice").write_text(".subckt sf_sdff_1 D D_N SI SI_N CLK CLK_N EN EN_N VBIAS VCAS Q "
                                              "Q_N VCC VEE\n.ends\n")
    with pytest.raises(SkewError, match="absent"):
        select_skew.deck(Case("tt", "rise", "gap", 1, 0), netlist, bias)
    with pytest.raises(SkewError, match="missing"):
        select_skew.deck(Case("tt", "rise", "gap", 1, 0), str(tmp_path / "none.spice"), bias)


# judgement

def figures(**changes):
    found = {"q_once": 273.0, "q_after_fall": 270.0, "q_after_rise": -273.0, "master_least": 80.0}
    found.update(changes)
    return found


@pytest.mark.parametrize("changes, verdict", [
    ({}, "kept"),
    ({"q_once": THRESHOLD + 0.01}, "kept"),
    ({"q_once": THRESHOLD - 0.01}, "undecided"),
    ({"q_once": -THRESHOLD}, "lost"),
    ({"q_after_fall": THRESHOLD - 0.01}, "undecided"),
    ({"q_after_fall": -270.0}, "lost"),
    ({"q_after_rise": -(THRESHOLD - 0.01)}, "undecided"),
    ({"q_after_rise": 273.0}, "lost"),
    ({"master_least": FLOOR - 0.01}, "undecided"),
    ({"master_least": FLOOR + 0.01}, "kept"),
])
def test_verdict_just_past_each_mark(changes, verdict):
    found, reason = select_skew.judge(figures(**changes), THRESHOLD, FLOOR)
    print(f"{changes}: {found} {reason}")
    assert found == verdict


@pytest.mark.parametrize("value", [None, float("nan"), "273", True])
def test_verdict_on_a_garbled_figure_fails(value):
    broken = figures()
    if value is None:
        del broken["q_after_fall"]
    else:
        broken["q_after_fall"] = value
    with pytest.raises(SkewError, match="q_after_fall"):
        select_skew.judge(broken, THRESHOLD, FLOOR)


def test_decision_floor_by_hand():
    # 3 x sqrt(2) x kT/q x ln(1.1) at 125 C: 3 x 1.41421 x 34.31 mV x 0.09531 = 13.87 mV
    floor = select_skew.decision_floor_mv(125, 0.1)
    print(f"floor at 125 C: {floor:.3f} mV, at 27 C: {select_skew.decision_floor_mv(27, 0.1):.3f} mV")
    assert floor == pytest.approx(13.87, abs=0.01)
    assert select_skew.decision_floor_mv(27, 0.1) == pytest.approx(13.87 * 300.15 / 398.15, abs=0.01)


def test_area_sigma_comes_from_the_kit():
    print(f"the kit's npn13G2 area deviation: {select_skew.area_sigma()}")
    assert select_skew.area_sigma() == 0.1


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("* no mismatch here\n", "not found"),
    (".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'\n.param qarea='agauss(1, 0.2, (mm_ok != 1 ? 0 : 1))'\n",
     "not one value"),
    (".param qarea='agauss(1, 1.5, (mm_ok != 1 ? 0 : 1))'\n", "not between"),
])
def test_area_sigma_missing_or_garbled_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / select_skew.MISMATCH_LIBRARY).write_text(text)
    with pytest.raises(SkewError, match=message):
        select_skew.area_sigma(str(tmp_path))


def rows(verdicts, corner="ss", transition="rise", order="gap"):
    """Rows of both bits at each skew, with the verdict of each bit."""
    found = []
    for skew, pair in verdicts.items():
        for bit, verdict in zip(select_skew.BITS, pair):
            found.append({"corner": corner, "transition": transition, "order": order, "bit": bit,
                          "skew_ps": skew, "verdict": verdict, "reason": "" if verdict == "kept" else "why"})
    return found


@pytest.mark.parametrize("verdicts, expected", [
    ({0: ("kept", "kept"), 10: ("kept", "kept"), 20: ("kept", "undecided"), 30: ("kept", "kept")}, (10, 20)),
    ({0: ("kept", "kept"), 10: ("lost", "kept"), 20: ("kept", "kept")}, (0, 10)),
    ({0: ("kept", "kept"), 10: ("kept", "kept")}, (10, None)),
    ({0: ("undecided", "kept"), 10: ("kept", "kept")}, (None, 0)),
])
def test_largest_kept_skew_is_contiguous_from_zero(verdicts, expected):
    for order in (1, -1):
        found = select_skew.largest_kept(rows(verdicts)[::order])
        print(f"{verdicts}, rows in order {order}: {found}")
        assert found == {("ss", "rise", "gap"): expected}


def test_largest_kept_needs_both_bits_and_zero_skew():
    half = [row for row in rows({0: ("kept", "kept"), 10: ("kept", "kept")}) if not (row["skew_ps"] == 10 and row["bit"] == 0)]
    assert select_skew.largest_kept(half) == {("ss", "rise", "gap"): (0, 10)}
    with pytest.raises(SkewError, match="not 0"):
        select_skew.largest_kept(rows({10: ("kept", "kept")}))


def timed_rows(gap_slope, overlap_slope, corner="ss", transition="rise"):
    found = []
    for order, column, growth in (("gap", "starved_ps", gap_slope), ("overlap", "doubled_ps", overlap_slope)):
        for skew in select_skew.SLOPE_SKEWS_PS:
            for bit in select_skew.BITS:
                found.append({"corner": corner, "transition": transition, "order": order, "bit": bit,
                              "skew_ps": skew, "starved_ps": 0.0, "doubled_ps": 0.0})
                found[-1][column] = 50.0 + growth * skew
    return found


@pytest.mark.parametrize("gap_slope, overlap_slope, passes", [
    (1.0, 1.0, True), (1.09, 0.91, True), (1.11, 1.0, False), (1.0, 0.89, False),
    (2.0, 1.0, False), (0.5, 1.0, False), (0.0, 1.0, False)])
def test_stimulus_check_just_past_its_tolerance(gap_slope, overlap_slope, passes):
    found = timed_rows(gap_slope, overlap_slope)
    print(f"slopes {gap_slope}, {overlap_slope}: {'pass' if passes else 'fail'}")
    if passes:
        assert len(select_skew.check_slopes(found)) == 2
    else:
        with pytest.raises(SkewError, match="not 1 within"):
            select_skew.check_slopes(found)


def test_stimulus_check_with_swapped_orders_fails():
    # the gap order's runs carry the overlap's doubled time and the other way round
    found = timed_rows(1.0, 1.0)
    for row in found:
        row["order"] = "overlap" if row["order"] == "gap" else "gap"
    with pytest.raises(SkewError, match="not 1 within"):
        select_skew.check_slopes(found)


def test_stimulus_check_without_its_skews_fails():
    found = [row for row in timed_rows(1.0, 1.0) if row["skew_ps"] != select_skew.SLOPE_SKEWS_PS[1]]
    with pytest.raises(SkewError, match="no starved_ps"):
        select_skew.check_slopes(found)


# the command

@pytest.mark.parametrize("arguments, message", [
    (["--corners", "ff"], "corners"), (["--corners", ""], "corners"),
    (["--step", "30"], "skew step"), (["--step", "0"], "skew step"),
    (["--netlist", "none.spice"], "missing")])
def test_command_with_bad_arguments_fails(tmp_path, capsys, arguments, message):
    status = select_skew.main(arguments + ["--work", str(tmp_path), "--out", str(tmp_path / "out.csv")])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 1 and message in error


def test_command_fails_when_the_stimulus_check_fails(tmp_path, monkeypatch, capsys):
    # an ngspice that prints the same figures for every run: every bit kept, no skew seen
    netlist, bias = stand_in(tmp_path)
    printed = "\n".join(f"echo '{name} = {value}'" for name, value in (
        ("q_once", 273.0), ("q_after_fall", 270.0), ("q_after_rise", -273.0), ("master_least", 80.0),
        ("master_most", 300.0), ("tree_before", 404.0), ("starved_s", 5e-11), ("doubled_s", 0.0)))
    folder = fake_ngspice(tmp_path / "bin", printed)
    monkeypatch.setenv("PATH", f"{folder}:/usr/bin:/bin")
    status = select_skew.main(["--netlist", netlist, "--bias", bias, "--corners", "tt", "--step", "100",
                               "--work", str(tmp_path / "work"), "--out", str(tmp_path / "out.csv"),
                               "--workers", "2"])
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert status == 1 and "not 1 within" in captured.err
    assert not (tmp_path / "out.csv").exists()


def test_report_names_its_command(tmp_path):
    found = rows({0: ("kept", "kept"), 10: ("kept", "lost")})
    for row in found:
        row.update(vdd=2.375, temp=125, first="SE_N", q_once_mv=1.0, q_after_fall_mv=1.0, q_after_rise_mv=1.0,
                   master_least_mv=1.0, master_most_mv=1.0, floor_mv=13.9, starved_ps=1.0, doubled_ps=0.0)
    command = "python -m characterize.select_skew --workers 3"
    select_skew.write_csv(found, tmp_path / "skew.csv", command)
    kept = select_skew.largest_kept(found)
    select_skew.write_rst(found, kept, ["a check"], tmp_path / "skew.rst", command, 12.0, NETLIST, 20)
    header = (tmp_path / "skew.csv").read_text().splitlines()[0]
    text = (tmp_path / "skew.rst").read_text()
    print(header)
    assert command in header and command in text
    assert "kept up to 0 ps, not at 10 ps (why)" in text and "in 20 ps steps" in text
    assert math.isclose(float((tmp_path / "skew.csv").read_text().splitlines()[2].split(",")[-4]), 1.0)
