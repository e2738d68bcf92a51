# Temperature table

import csv

import pytest

from characterize import temperature
from characterize.temperature import LOAD_OHM, TableError


def row(swing, tail, cell="sf_buf_1", corner="tt", temp=27):
    return {"cell": cell, "corner": corner, "temp": temp, "swing_min_mv": swing, "swing_max_mv": swing,
            "tail_min_ua": tail, "tail_max_ua": tail, "clock_to_q_ps": "", "setup_ps": "", "hold_ps": "",
            "note": "no clock"}


def test_hand_check_inside_and_just_past_the_limit():
    tail = 500.0
    expected = tail * LOAD_OHM * 1e-3
    assert temperature.hand_check(row(expected * 1.049, tail)) < 0.05
    assert temperature.hand_check(row(expected * 0.951, tail)) < 0.05
    for factor in (1.051, 0.949, 2.0, 0.5):
        print(f"hand check with swing at {factor} of current times load")
        with pytest.raises(TableError):
            temperature.hand_check(row(expected * factor, tail))


@pytest.mark.parametrize("swing, tail", [(0.0, 500.0), (293.0, 0.0), (-293.0, -500.0)])
def test_hand_check_refuses_non_positive_figures(swing, tail):
    with pytest.raises(TableError, match="not positive"):
        temperature.hand_check(row(swing, tail))


def write_record(path, rows):
    temperature.write_csv(rows, str(path))
    return str(path)


def test_record_agrees_within_one_percent(tmp_path):
    record = write_record(tmp_path / "t.csv", [row(300.0, 500.0)])
    assert temperature.compare_record([row(302.9, 504.9)], record) == 1
    assert temperature.compare_record([row(297.1, 495.1)], record) == 1


@pytest.mark.parametrize("swing, tail", [(303.1, 500.0), (296.9, 500.0), (300.0, 505.1), (300.0, 494.9)])
def test_record_just_past_one_percent_fails(tmp_path, swing, tail):
    record = write_record(tmp_path / "t.csv", [row(300.0, 500.0)])
    with pytest.raises(TableError, match="committed"):
        temperature.compare_record([row(swing, tail)], record)


def test_missing_record_or_row_fails(tmp_path):
    with pytest.raises(TableError, match="no committed table"):
        temperature.compare_record([row(300.0, 500.0)], str(tmp_path / "none.csv"))
    record = write_record(tmp_path / "t.csv", [row(300.0, 500.0)])
    with pytest.raises(TableError, match="no row"):
        temperature.compare_record([row(300.0, 500.0, temp=125)], record)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "t.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(temperature.COLUMNS)
        writer.writerow(["sf_buf_1", "tt", "27", "abc", "300", "500", "500", "", "", "", "no clock"])
    with pytest.raises(TableError, match="not a number"):
        temperature.compare_record([row(300.0, 500.0)], str(path))


def test_gather_takes_the_worst_copy_in_either_order():
    low = {"swing_min": 280.0, "swing_max": 281.0, "tail_min": 500.0, "tail_max": 501.0, "power": 1.0}
    high = {"swing_min": 290.0, "swing_max": 291.0, "tail_min": 510.0, "tail_max": 511.0, "power": 2.0}
    for first, second in ((low, high), (high, low)):
        results = {}
        for cell in temperature.logic_cells():
            results[f"temperature/tt/27/swing_{cell}/copy1"] = first
            results[f"temperature/tt/27/swing_{cell}/copy2"] = second
        combined = temperature.gather(results, [27], ["tt"])
        print("gathered", combined[("tt", 27, "sf_buf_1")])
        assert combined[("tt", 27, "sf_buf_1")] == {"swing_min": 280.0, "swing_max": 291.0,
                                                    "tail_min": 500.0, "tail_max": 511.0, "power": 2.0}


def test_gather_without_copies_fails():
    with pytest.raises(TableError, match="no result"):
        temperature.gather({}, [27], ["tt"])


TIMING = {"clock_to_q": 38.1, "setup": 4.7, "hold": 5.8}


def test_cells_without_clock_say_so():
    figures = {"swing_min": 290.0, "swing_max": 291.0, "tail_min": 500.0, "tail_max": 501.0}
    combined = {("tt", 27, cell): figures for cell in temperature.logic_cells()}
    timing = {("tt", 27, cell): TIMING for cell in temperature.clocked_cells()}
    table = temperature.rows(combined, [27], ["tt"], timing)
    assert table[0]["note"] == "no clock" and table[0]["clock_to_q_ps"] == ""
    clocked = [entry for entry in table if entry["cell"] in temperature.timed_cells()]
    assert clocked and all(entry["note"] == "" and entry["setup_ps"] == 4.7 for entry in clocked)


def test_scan_flop_rows_say_why_they_have_no_timing():
    figures = {"swing_min": 290.0, "swing_max": 291.0, "tail_min": 500.0, "tail_max": 501.0}
    combined = {("tt", 27, cell): figures for cell in temperature.logic_cells()}
    timing = {("tt", 27, cell): TIMING for cell in temperature.timed_cells()}
    table = temperature.rows(combined, [27], ["tt"], timing)
    scan = next(entry for entry in table if entry["cell"] == "sf_sdff_1")
    print(scan["note"])
    assert "sf_sdff_1" in temperature.clocked_cells() and "sf_sdff_1" not in temperature.timed_cells()
    assert scan["note"] == temperature.UNTIMED and scan["clock_to_q_ps"] == ""
    assert scan["tail_min_ua"] == 500.0


def test_scan_flop_is_left_out_of_the_clock_timing(monkeypatch, tmp_path):
    asked = []

    def fake(cells, corners, *rest, **options):
        asked.extend(cells)
        return {(corner.name, cell): {kind: {"rise": 1.0, "fall": 2.0} for kind in ("clock_to_q", "setup", "hold")}
                for corner in corners for cell in cells}

    monkeypatch.setattr(temperature.liberty, "nominal_timing", fake)
    monkeypatch.setattr(temperature.liberty, "read_config", lambda config: (None, lambda cell: ""))
    timing = temperature.clock_timing([27], ["tt"], str(tmp_path / "{cell}.spice"), str(tmp_path), 1)
    print(f"asked for {asked}")
    assert "sf_sdff_1" not in asked and "sf_dff_1" in asked
    assert timing[("tt", 27, "sf_dff_1")]["clock_to_q"] == 2.0


def test_scan_flop_swing_runs_every_state(tmp_path):
    for cell in temperature.logic_cells() + [temperature.REFERENCE]:
        (tmp_path / f"{cell}.spice").write_text(f"* stand-in for {cell}\n")
    built = temperature.decks([27], ["tt"], str(tmp_path / "{cell}.spice"))
    scan = [deck.name for deck in built if "/swing_sf_sdff_1/" in deck.name]
    print(f"{len(scan)} decks of sf_sdff_1, first {scan[0]}")
    assert len(scan) == 32 and scan[0] == "temperature/tt/27/swing_sf_sdff_1/copy1"


def test_clocked_cell_without_timing_fails():
    figures = {"swing_min": 290.0, "swing_max": 291.0, "tail_min": 500.0, "tail_max": 501.0}
    combined = {("tt", 27, cell): figures for cell in temperature.logic_cells()}
    with pytest.raises(TableError, match="no clock timing"):
        temperature.rows(combined, [27], ["tt"], {})


def test_missing_run_fails():
    with pytest.raises(TableError, match="no result"):
        temperature.rows({}, [27], ["tt"], {})


@pytest.mark.parametrize("rise, fall", [(30.0, 34.0), (34.0, 30.0)])
def test_larger_of_rise_and_fall_in_either_order(rise, fall):
    assert temperature.larger({"rise": rise, "fall": fall}, "test") == 34.0


@pytest.mark.parametrize("pair", [{"rise": 30.0}, {"rise": 30.0, "fall": float("nan")}, {"rise": "30", "fall": 31.0}])
def test_larger_refuses_a_missing_or_garbled_value(pair):
    with pytest.raises(TableError, match="not both numbers"):
        temperature.larger(pair, "test")


def test_point_corners_keep_the_process_and_supply():
    corner = temperature.point_corner("ss", -40)
    assert (corner.name, corner.process, corner.vdd, corner.temp) == ("ss_tm40", "ss", 2.375, -40.0)


@pytest.mark.parametrize("points", ["27 hot", "", "1e3"])
def test_garbled_points_fail(points):
    assert temperature.main(["--points", points, "--record", "none"]) == 1


def test_missing_netlist_fails(tmp_path):
    status = temperature.main(["--points", "27", "--corners", "tt", "--record", "none",
                               "--netlists", str(tmp_path / "{cell}.spice"), "--work", str(tmp_path)])
    assert status == 1


@pytest.mark.parametrize("swing, tail", [(float("nan"), 500.0), (293.0, float("nan")),
                                         (float("inf"), 500.0), (293.0, float("inf")),
                                         (float("-inf"), 500.0)])
def test_hand_check_refuses_non_finite_figures(swing, tail):
    print(f"hand check with swing {swing} mV and current {tail} uA")
    with pytest.raises(TableError, match="not a finite number"):
        temperature.hand_check(row(swing, tail))


def test_hand_check_refuses_a_non_finite_load():
    with pytest.raises(TableError, match="not a finite number"):
        temperature.hand_check(row(293.0, 500.0), load_ohm=float("nan"))


def write_rows(path, values):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(temperature.COLUMNS)
        for swing_min, swing_max, tail_min, tail_max in values:
            writer.writerow(["sf_buf_1", "tt", "27", swing_min, swing_max, tail_min, tail_max,
                             "", "", "", "no clock"])
    return str(path)


@pytest.mark.parametrize("garbage", [("nan", "nan", "inf", "nan"), ("300", "300", "500", "inf"),
                                     ("300", "-inf", "500", "500"), ("nan", "300", "500", "500")])
def test_record_with_nan_or_inf_fails(tmp_path, garbage):
    print(f"committed row {garbage}")
    record = write_rows(tmp_path / "t.csv", [garbage])
    with pytest.raises(TableError, match="not a finite number"):
        temperature.compare_record([row(300.0, 500.0)], record)


@pytest.mark.parametrize("value", [float("nan"), float("inf")])
def test_fresh_row_with_nan_or_inf_fails(tmp_path, value):
    record = write_record(tmp_path / "t.csv", [row(300.0, 500.0)])
    with pytest.raises(TableError, match="not a finite number"):
        temperature.compare_record([row(value, 500.0)], record)


@pytest.mark.parametrize("order", [(("300", "300", "500", "500"), ("900", "900", "900", "900")),
                                   (("900", "900", "900", "900"), ("300", "300", "500", "500"))])
def test_duplicate_record_rows_fail_in_either_order(tmp_path, order):
    print(f"committed rows {order}")
    record = write_rows(tmp_path / "t.csv", order)
    with pytest.raises(TableError, match="appears twice"):
        temperature.compare_record([row(300.0, 500.0)], record)


def timed(clock_to_q, setup, hold, cell="sf_dff_1"):
    entry = row(300.0, 500.0, cell=cell)
    entry.update(clock_to_q_ps=clock_to_q, setup_ps=setup, hold_ps=hold, note="")
    return entry


@pytest.mark.parametrize("column, value, fails", [
    ("setup_ps", 4.7 + 0.49, False), ("setup_ps", 4.7 - 0.51, True),
    ("clock_to_q_ps", 38.1 * 1.0099, False), ("clock_to_q_ps", 38.1 + 0.51, True),
    ("hold_ps", 5.8 + 0.51, True), ("hold_ps", 5.8 - 0.49, False)])
def test_record_holds_clock_timing_to_half_a_picosecond_or_one_percent(tmp_path, column, value, fails):
    record = write_record(tmp_path / "t.csv", [timed(38.1, 4.7, 5.8)])
    fresh = timed(38.1, 4.7, 5.8)
    fresh[column] = value
    print(f"check: {column} {value:.3f} against the committed value")
    if fails:
        with pytest.raises(TableError, match="committed"):
            temperature.compare_record([fresh], record)
    else:
        assert temperature.compare_record([fresh], record) == 1


def test_record_with_timing_where_the_run_has_none_fails(tmp_path):
    record = write_record(tmp_path / "t.csv", [timed(38.1, 4.7, 5.8)])
    with pytest.raises(TableError, match="has clock timing"):
        temperature.compare_record([row(300.0, 500.0, cell="sf_dff_1")], record)
