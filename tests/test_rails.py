# Rail current and VEE drop of the routed block

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from flow import rail_check
from flow.rail_check import RailError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LEF = CASES / "rails_cells.lef"
LIB = CASES / "rails_case.lib"
KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2"

sys.path.insert(0, str(CASES))
import rails_cases  # noqa: E402

# case figures: load_a draws 0.476 mA over 13.44 um, load_b 0.582 mA over 48 um
LOAD_A, WIDTH_A = 0.476e-3, 13.44
LOAD_B, WIDTH_B = 0.582e-3, 48.0

# Metal1 at 125 C by hand: 0.135 ohm/sq raised by 3400 ppm/K over 98 K, on 1.20 - 0.064 um
OHMS_PER_UM = 0.135 * (1 + 3400e-6 * 98) / 1.136
# three levels of 3 x 3 cuts at 20 ohm a cut
STACK_OHMS = 3 * 20.0 / 9


def views(*paths):
    found = rail_check.Views()
    for path in paths or (LEF,):
        rail_check.read_lef(path, found)
    return found


def outcome(def_path, lib=LIB, passive=("spacer",), lefs=()):
    currents, _, _ = rail_check.supply_currents(lib)
    return rail_check.check(rail_check.read_def(def_path), views(*lefs), currents, set(passive))


def run_main(tmp_path, def_path, lib=LIB, extra=()):
    report = tmp_path / "block" / "rail_check.txt"
    code = rail_check.main(["--def", str(def_path), "--lib", str(lib), "--lef", str(LEF), "--passive", "spacer",
                       "--report", str(report), *extra])
    text = report.read_text() if report.exists() else ""
    print(text)
    return code, text


def edited(tmp_path, source, old, new, count=1):
    text = (CASES / source).read_text()
    assert text.count(old) >= 1, f"{old!r} is not in {source}"
    path = tmp_path / source
    path.write_text(text.replace(old, new, count))
    return path


# the committed cases are the generator's

def test_committed_cases_match_their_generator():
    for name, text in rails_cases.cases().items():
        assert (CASES / name).read_text() == text, f"tests/cases/{name} differs from {rails_cases.GENERATOR}"


def test_kit_figures_are_those_of_the_process_specification():
    assert rail_check.SHEET_OHMS == {"low": 0.085, "high": 0.135}
    assert rail_check.WIDTH_DELTA_UM == {"low": 0.016, "high": -0.064}
    assert rail_check.SHEET_TC_PER_K == 3400e-6
    assert rail_check.VIA_OHMS == {"ideal": 0.0, "low": 5.0, "high": 20.0}
    assert rail_check.rail_ohms_per_um(1.2) == pytest.approx(OHMS_PER_UM, rel=1e-12)
    print(f"Metal1 rail at 125 C: {OHMS_PER_UM:.6f} ohm/um")


# hand calculation

def test_one_row_between_two_straps_follows_the_closed_form():
    # four load_a in a row, VEE straps at both ends 53.76 um apart: by symmetry each strap takes
    # half the row, and the rail peaks in the middle
    span = 4 * WIDTH_A
    density = LOAD_A / WIDTH_A
    strap_amps = density * span / 2
    peak_rail = OHMS_PER_UM * density * span ** 2 / 8
    result = outcome(CASES / "rails_hand.def")
    worst = result.worst_segment()
    drop = result.worst_drop("VEE")
    ideal = result.worst_drop("VEE", ("high", "ideal"))
    print(f"hand: {strap_amps * 1e3:.5f} mA beside each strap, {(strap_amps * STACK_OHMS + peak_rail) * 1e3:.5f} mV; "
          f"check: {worst.amps * 1e3:.5f} mA, {drop.volts * 1e3:.5f} mV")
    assert (worst.net, worst.y) == ("VEE", 5.04)
    assert worst.amps == pytest.approx(strap_amps, rel=1e-9)
    assert worst.density == pytest.approx(strap_amps * 1e3 / 1.2, rel=1e-9)
    assert drop.volts == pytest.approx(strap_amps * STACK_OHMS + peak_rail, rel=1e-9)
    assert drop.x == pytest.approx(4.8 + span / 2, abs=1e-9)
    assert ideal.volts == pytest.approx(peak_rail, rel=1e-9)
    assert drop.volts * 1e3 == pytest.approx(8.3738, abs=1e-4)


def ladder_deck(rail, step, corner):
    """A resistor ladder of the rail in STEP um pieces, loads at the nodes, stacks to ground."""
    count = round((rail.end - rail.start) / step)
    ohms = rail_check.rail_ohms_per_um(rail.width, corner[0]) * step
    lines = ["* rail ladder"]
    for index in range(count):
        lines.append(f"r{index} n{index} n{index + 1} {ohms:.12g}")
    for index in range(count + 1):
        x = rail.start + index * step
        low, high = max(x - step / 2, rail.start), min(x + step / 2, rail.end)
        amps = sum(load * max(0.0, min(high, right) - max(low, left)) / (right - left)
                   for left, right, load, _ in rail.loads)
        if amps:
            lines.append(f"i{index} 0 n{index} {amps:.12g}")
    nodes = {}
    for strap in rail.straps:
        node = round((strap.x - rail.start) / step)
        assert abs(rail.start + node * step - strap.x) < 1e-9
        nodes[node] = strap
        lines.append(f"rs{node} n{node} 0 {strap.ohms(corner[1]):.12g}")
    lines += [".control", "set filetype=ascii", "op", "write ladder.raw", ".endc", ".end", ""]
    return "\n".join(lines), nodes, ohms


def raw_voltages(path):
    text = path.read_text()
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", text.split("Values:")[0], re.MULTILINE)
    values = [float(value) for value in re.findall(r"[-+]?\d\.\d+e[-+]\d+", text.split("Values:")[1])]
    assert len(names) == len(values), "cannot read the ngspice raw file"
    return {name.lower(): value for name, value in zip(names, values)}


def test_uneven_straps_agree_with_a_resistor_ladder_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    design = rail_check.read_def(CASES / "rails_spread.def")
    currents, _, _ = rail_check.supply_currents(LIB)
    found = rail_check.rails_of(design, views(), currents, {"spacer"})
    rail = next(rail for rail in found if rail.net == "VEE")
    corner = ("high", "high")
    segments, _, point = rail_check.solve(rail, corner)

    # the same rail in ngspice
    deck, nodes, ohms = ladder_deck(rail, 0.03, corner)
    (tmp_path / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout + result.stderr
    volts = raw_voltages(tmp_path / "ladder.raw")
    highest = max(value for name, value in volts.items() if re.fullmatch(r"v\(n\d+\)", name))
    print(f"highest point: check {point.volts * 1e3:.4f} mV, ngspice {highest * 1e3:.4f} mV")
    assert point.volts == pytest.approx(highest, rel=2e-3)

    # currents beside each strap: the next rung's, and the half of the strap node's load on that side
    for segment in segments:
        node = round((segment.strap - rail.start) / 0.03)
        other = node - 1 if segment.side == "left" else node + 1
        half = (segment.strap - 0.015, segment.strap) if segment.side == "left" else (segment.strap, segment.strap + 0.015)
        amps = abs(volts[f"v(n{other})"] - volts[f"v(n{node})"]) / ohms + \
            sum(load * max(0.0, min(half[1], right) - max(half[0], left)) / (right - left)
                for left, right, load, _ in rail.loads)
        print(f"strap {segment.strap:.3f} um {segment.side}: check {segment.amps * 1e3:.4f} mA, "
              f"ngspice {amps * 1e3:.4f} mA")
        assert segment.amps == pytest.approx(amps, rel=5e-3)

    # the uneven straps move current along the rail: the ideal-via solution differs
    ideal, _, _ = rail_check.solve(rail, ("high", "ideal"))
    assert max(abs(a.amps - b.amps) for a, b in zip(segments, ideal)) > 0.05e-3


# limits, a case just past each

def test_rail_current_just_under_the_limit_passes(tmp_path):
    # a single VCC strap in the middle of two shared rows: each side carries 13.44 um of both rows
    expected = 2 * LOAD_A / WIDTH_A * 13.44
    result = outcome(CASES / "rails_current_under.def")
    worst = result.worst_segment()
    assert worst.amps == pytest.approx(expected, rel=1e-9)
    assert worst.density == pytest.approx(0.79333, abs=1e-5)
    assert result.current_passes()
    code, text = run_main(tmp_path, CASES / "rails_current_under.def")
    assert code == 0
    assert "limit 0.8 mA/um: pass" in text and text.rstrip().endswith("rails: pass")


@pytest.mark.parametrize("name, side, strap", [("rails_current_over_left.def", "left", 18.40),
                                               ("rails_current_over_right.def", "right", 18.08)])
def test_rail_current_just_over_the_limit_fails_on_the_longer_side(tmp_path, name, side, strap):
    # the strap sits 0.16 um off the middle, so its longer side carries 13.60 um of both rows
    expected = 2 * LOAD_A / WIDTH_A * 13.60
    result = outcome(CASES / name)
    worst = result.worst_segment()
    print(f"{name}: {worst.density:.5f} mA/um {worst.side} of {worst.strap:.3f} um")
    assert worst.amps == pytest.approx(expected, rel=1e-9)
    assert worst.density == pytest.approx(0.80278, abs=1e-5)
    assert (worst.net, worst.side, worst.strap) == ("VCC", side, pytest.approx(strap))
    other = [segment for segment in result.segments if segment.corner == worst.corner
             and (segment.net, segment.strap) == ("VCC", worst.strap) and segment.side != side]
    assert other and other[0].amps == pytest.approx(2 * LOAD_A / WIDTH_A * 13.28, rel=1e-9)
    assert not result.current_passes()
    code, text = run_main(tmp_path, CASES / name)
    assert code == 1
    assert "limit 0.8 mA/um: FAIL" in text and text.rstrip().endswith("rails: FAIL")


def far_end_drop(length):
    # both load_b on one strap's stack, the rail beyond the strap carrying its share back to it
    return 2 * LOAD_B * STACK_OHMS + OHMS_PER_UM * (LOAD_B / WIDTH_B) * length ** 2 / 2


def test_vee_drop_just_under_the_limit_passes(tmp_path):
    result = outcome(CASES / "rails_drop_under.def")
    drop = result.worst_drop("VEE")
    assert drop.volts == pytest.approx(far_end_drop(48.0), rel=1e-9)
    assert drop.volts * 1e3 == pytest.approx(9.9730, abs=1e-4)
    assert result.drop_passes() and result.current_passes()
    code, text = run_main(tmp_path, CASES / "rails_drop_under.def")
    assert code == 0
    assert "limit 10 mV: pass" in text


@pytest.mark.parametrize("name, end", [("rails_drop_over_left.def", 4.8), ("rails_drop_over_right.def", 100.8)])
def test_vee_drop_just_over_the_limit_fails_at_the_far_end(tmp_path, name, end):
    result = outcome(CASES / name)
    drop = result.worst_drop("VEE")
    print(f"{name}: {drop.volts * 1e3:.4f} mV at {drop.x:.3f} um")
    assert drop.volts == pytest.approx(far_end_drop(48.48), rel=1e-9)
    assert drop.volts * 1e3 == pytest.approx(10.0175, abs=1e-4)
    assert drop.x == pytest.approx(end)
    assert result.current_passes() and not result.drop_passes()
    code, text = run_main(tmp_path, CASES / name)
    assert code == 1
    assert "limit 10 mV: FAIL" in text


@pytest.mark.parametrize("name, y", [("rails_drop_bottom.def", 5.04), ("rails_drop_top.def", 46.2)])
def test_worst_vee_rail_is_found_first_or_second(name, y):
    result = outcome(CASES / name)
    drop = result.worst_drop("VEE")
    points = [point for point in result.drops["VEE"] if point.corner == drop.corner]
    assert len(points) == 2 and points[0].y < points[1].y
    assert drop.y == pytest.approx(y)
    assert drop.volts == pytest.approx(far_end_drop(48.48), rel=1e-9)
    assert min(point.volts for point in points) == pytest.approx(far_end_drop(48.0), rel=1e-9)


def test_worst_segment_and_point_are_found_first_or_second():
    small = rail_check.Segment("VCC", 25.62, 10.0, "left", 0.90e-3, 1.2, ("high", "high"))
    large = rail_check.Segment("VEE", 5.04, 30.0, "right", 0.97e-3, 1.2, ("low", "low"))
    low = rail_check.Point("VEE", 5.04, 12.0, 4e-3, 3e-3, ("high", "high"))
    high = rail_check.Point("VEE", 46.2, 40.0, 11e-3, 9e-3, ("high", "low"))
    for segments, points in (([large, small], [high, low]), ([small, large], [low, high])):
        result = rail_check.Outcome([], segments, {"VCC": [], "VEE": points}, [])
        assert result.worst_segment() is large and not result.current_passes()
        assert result.worst_drop("VEE") is high and not result.drop_passes()
        under = rail_check.Outcome([], [small, small], {"VCC": [], "VEE": [low, low]}, [])
        assert under.current_passes() and under.drop_passes()


def test_worst_corner_is_found_in_either_order(monkeypatch):
    # the spread case's peak current lies at ideal vias, its drop at the highest resistances
    for order in (rail_check.CORNERS, list(reversed(rail_check.CORNERS))):
        monkeypatch.setattr(rail_check, "CORNERS", order)
        result = outcome(CASES / "rails_spread.def")
        assert result.worst_segment().corner[1] == "ideal"
        assert result.worst_segment().density == pytest.approx(0.672416, abs=1e-6)
        assert result.worst_drop("VEE").corner == ("high", "high")


def test_peak_current_and_drop_are_the_largest_of_every_segment_and_point():
    result = outcome(CASES / "rails_spread.def")
    assert result.worst_segment().amps == max(segment.amps for segment in result.segments)
    assert result.worst_drop("VEE").volts == max(point.volts for point in result.drops["VEE"])


# inputs that cannot be read fail

def test_missing_def_fails(tmp_path):
    code, text = run_main(tmp_path, tmp_path / "absent.def")
    assert code == 2
    assert "no such DEF file" in text


def test_def_cut_short_fails(tmp_path):
    text = (CASES / "rails_current_under.def").read_text()
    path = tmp_path / "short.def"
    path.write_text(text[:text.index("END SPECIALNETS")])
    with pytest.raises(RailError):
        rail_check.read_def(path)
    code, _ = run_main(tmp_path, path)
    assert code == 2


@pytest.mark.parametrize("old, new, message", [
    ("( 18240 5040 ) N", "( 18240 abc ) N", "placement"),
    ("( 18240 5040 ) N", "( 18240 5040 ) E", "orientation"),
    ("+ PLACED ( 18240 5040 ) N", "+ UNPLACED", "not placed"),
    ("( 18240 5040 ) N", "( 18240 5460 ) N", "on no VCC followpin"),
    ("NEW Metal1 0 + SHAPE STRIPE ( 18240 25620 ) via1_2_1200_1200_3_3_410_410",
     "NEW Metal1 0 + SHAPE STRIPE ( 18240 25620 ) via1_unknown", "defined neither"),
    ("UNITS DISTANCE MICRONS 1000 ;", "", "no UNITS"),
    ("r0c1 load_a", "r0c1 load_c", "no supply current for load_c"),
])
def test_garbled_def_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "rails_current_under.def", old, new)
    code, text = run_main(tmp_path, path)
    assert code == 2
    assert message in text


def test_def_without_straps_fails(tmp_path):
    with pytest.raises(RailError, match="no Metal4 straps"):
        outcome(CASES / "rails_no_straps.def")
    code, text = run_main(tmp_path, CASES / "rails_no_straps.def")
    assert code == 2 and "cannot run" in text


def test_straps_not_joined_by_vias_fail(tmp_path):
    with pytest.raises(RailError, match="meets no strap"):
        outcome(CASES / "rails_no_vias.def")
    code, _ = run_main(tmp_path, CASES / "rails_no_vias.def")
    assert code == 2


def test_a_stack_short_of_one_level_does_not_join(tmp_path):
    path = edited(tmp_path, "rails_current_under.def",
                  "      NEW Metal2 0 + SHAPE STRIPE ( 18240 25620 ) via2_3_1200_1200_3_3_410_410\n", "")
    with pytest.raises(RailError, match="VCC rail at y = 25.620 um .* meets no strap"):
        outcome(path)


def test_via_arrays_and_repeated_coordinates_are_read(tmp_path):
    path = edited(tmp_path, "rails_current_under.def",
                  "NEW Metal1 0 + SHAPE STRIPE ( 18240 25620 ) via1_2_1200_1200_3_3_410_410",
                  "NEW Metal1 0 + SHAPE STRIPE ( 18000 25620 ) via1_2_1200_1200_3_3_410_410 DO 2 BY 1 STEP 480 0")
    path.write_text(path.read_text().replace("( 4800 25620 ) ( 32640 25620 )", "( 4800 25620 ) ( 32640 * )"))
    design = rail_check.read_def(path)
    currents, _, _ = rail_check.supply_currents(LIB)
    found = rail_check.rails_of(design, views(), currents, {"spacer"})
    vcc = next(rail for rail in found if rail.net == "VCC")
    assert (vcc.start, vcc.end) == (4.8, 32.64)
    assert [strap.cuts for strap in vcc.straps] == [{1: 18, 2: 9, 3: 9}]
    assert vcc.straps[0].ohms("high") == pytest.approx(20 / 18 + 20 / 9 + 20 / 9)


def test_a_repeated_strap_is_joined_once(tmp_path):
    path = edited(tmp_path, "rails_current_under.def",
                  "+ ROUTED Metal4 1200 + SHAPE STRIPE ( 18240 25020 ) ( 18240 26220 )",
                  "+ ROUTED Metal4 1200 + SHAPE STRIPE ( 18240 25020 ) ( 18240 26220 )\n"
                  "      NEW Metal4 1200 + SHAPE STRIPE ( 18240 25020 ) ( 18240 26220 )")
    design = rail_check.read_def(path)
    currents, _, _ = rail_check.supply_currents(LIB)
    vcc = next(rail for rail in rail_check.rails_of(design, views(), currents, {"spacer"}) if rail.net == "VCC")
    assert len(vcc.straps) == 1


def test_a_stale_report_is_removed_when_the_check_cannot_run(tmp_path):
    report = tmp_path / "block" / "rail_check.txt"
    report.parent.mkdir()
    report.write_text("rails: pass\n")
    code, text = run_main(tmp_path, tmp_path / "absent.def")
    assert code == 2 and "pass" not in text


def test_missing_liberty_fails(tmp_path):
    code, text = run_main(tmp_path, CASES / "rails_current_under.def", lib=tmp_path / "absent.lib")
    assert code == 2 and "cannot run" in text


@pytest.mark.parametrize("old, new, message", [
    ("  }\n}", "  }\n", "expected"),
    ('leakage_power_unit : "1nW";', "", "leakage_power_unit"),
    ("nom_temperature : 125;", "nom_temperature : 27;", "at 27 C"),
    ("cell_leakage_power : 1.2495e+06;", "cell_leakage_power : 0;", "static power of 0"),
    ("cell (load_b)", "cell (load_c)", "no supply current for load_b"),
])
def test_garbled_liberty_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "rails_case.lib", old, new)
    code, text = run_main(tmp_path, CASES / "rails_spread.def", lib=path)
    assert code == 2
    assert message in text


def test_liberty_takes_the_highest_state_and_its_unit(tmp_path):
    path = tmp_path / "states.lib"
    path.write_text('library (states) {\n  leakage_power_unit : "1uW";\n  voltage_map (VCC, 2.5);\n'
                    "  nom_temperature : 125;\n  cell (one) {\n    cell_leakage_power : 1000;\n"
                    '    leakage_power () {\n      when : "A";\n      value : 1250;\n    }\n'
                    '    leakage_power () {\n      when : "!A";\n      value : 1000;\n    }\n  }\n}\n')
    currents, temperature, volts = rail_check.supply_currents(path)
    assert (temperature, volts) == (125.0, 2.5)
    assert currents == {"one": pytest.approx(0.5e-3)}


def test_passive_cells_need_naming(tmp_path):
    code, text = run_main(tmp_path, CASES / "rails_current_under.def", extra=("--passive",))
    assert code == 2 and "no supply current for spacer" in text


def test_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(RailError, match="no such LEF"):
        views(tmp_path / "absent.lef")
    path = tmp_path / "cut.lef"
    path.write_text(LEF.read_text().replace("END LIBRARY", ""))
    with pytest.raises(RailError):
        views(path)
    path = tmp_path / "norail.lef"
    path.write_text(LEF.read_text().replace("RECT 0.000 -0.600 13.440 0.600 ;", "RECT 0.000 -0.600 6.000 0.600 ;"))
    with pytest.raises(RailError, match="no full-width Metal1 VEE rail"):
        outcome(CASES / "rails_current_under.def", lefs=(path,))


# the project's and the kit's views

def test_project_cells_have_their_rails_on_the_row_edges():
    found = views(*sorted((ROOT / "lef").glob("sf_*.lef")))
    cells = [name for name in found.macros]
    assert {"sf_buf_1", "sf_dff_1", "sf_bias"} <= set(cells)
    for name in cells:
        macro = found.macros[name]
        assert macro.height == pytest.approx(20.58)
        assert macro.rails["VCC"] == pytest.approx((19.98, 21.18))
        assert macro.rails["VEE"] == pytest.approx((-0.6, 0.6))


def test_kit_technology_lef_gives_single_cut_vias():
    lef = KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    assert lef.is_file(), f"the kit's technology LEF is not at {lef}"
    found = views(lef)
    assert found.vias["Via1_XX"].cuts == {1: 1}
    assert found.vias["Via3_YX"].cuts == {3: 1}


def test_committed_liberty_gives_the_fast_corner_currents():
    physical = {"sf_tap", "sf_fill_1", "sf_fill_2"}
    currents, temperature, volts = rail_check.supply_currents(ROOT / "lib" / "slipflop_ff.lib", physical)
    assert (temperature, volts) == (125.0, 2.625)
    assert currents["sf_buf_1"] > 0.5e-3
    assert not physical & set(currents)
    with pytest.raises(rail_check.RailError, match="sf_tap has a static power of 0"):
        rail_check.supply_currents(ROOT / "lib" / "slipflop_ff.lib")
    for name in ("sf_buf_1", "sf_lat_1", "sf_dff_1", "sf_bias"):
        assert currents[name] < 2e-3
