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


def test_deck_without_control_block_fails():
    with pytest.raises(TableError, match="no .control"):
        temperature.split_deck("title\nr1 a 0 1k\n.end\n")


def test_cells_without_clock_say_so():
    results = {"temperature/tt/27": {"swing_min_sf_buf_1": 290.0, "swing_max_sf_buf_1": 291.0,
                                     "tail_min_sf_buf_1": 500.0, "tail_max_sf_buf_1": 501.0}}
    table = temperature.rows(results, [27], ["tt"])
    assert table[0]["note"] == "no clock" and table[0]["clock_to_q_ps"] == ""


def test_missing_run_fails():
    with pytest.raises(TableError, match="no result"):
        temperature.rows({}, [27], ["tt"])


@pytest.mark.parametrize("points", ["27 hot", "", "1e3"])
def test_garbled_points_fail(points):
    assert temperature.main(["--points", points, "--record", "none"]) == 1


def test_missing_netlist_fails(tmp_path):
    status = temperature.main(["--points", "27", "--corners", "tt", "--record", "none",
                               "--netlists", str(tmp_path / "{cell}.spice"), "--work", str(tmp_path)])
    assert status == 1
