# Liberty characteriser

import math
import os
import re
from pathlib import Path

import pytest

from characterize import liberty
from characterize.liberty import Bench, CharacterisationError, Corner, Search
from characterize.verilog import read_liberty
from support import fake_ngspice

TT = Corner("tt", 2.5, 27)


def wave(path, columns):
    """A wrdata file of these columns, read back."""
    names = list(columns)
    rows = zip(*columns.values())
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return liberty.read_wave(path)


def edge(times, start, length, before, after):
    """Flat at BEFORE, a straight ramp from START over LENGTH, then flat at AFTER."""
    values = []
    for when in times:
        share = min(max((when - start) / length, 0.0), 1.0)
        values.append(before + share * (after - before))
    return values


def grid(end=600e-12, step=1e-12):
    return [number * step for number in range(int(round(end / step)) + 1)]


# waveforms and edges

def test_edge_of_a_straight_ramp(tmp_path):
    print("check: a 20 ps ramp from 2.5 V to 2.2 V at 200 ps reads 10 ps delay from 200 ps and 12 ps slew")
    times = grid()
    read = wave(tmp_path / "w.txt", {"time": times, "v(z)": edge(times, 200e-12, 20e-12, 2.5, 2.2)})
    delay, slew, rising = liberty.measure_edge(read, "v(z)", 200e-12, 150e-12, 600e-12, "ramp")
    assert delay == pytest.approx(10e-12, abs=1e-15)
    assert slew == pytest.approx(12e-12, abs=1e-15)
    assert not rising


@pytest.mark.parametrize("swing, fails", [(0.151, False), (0.149, True)])
def test_edge_just_past_the_least_swing(tmp_path, swing, fails):
    print(f"check: an output moving {swing * 1e3:.0f} mV {'fails' if fails else 'passes'} "
          f"against the {liberty.MIN_SWING * 1e3:.0f} mV limit")
    times = grid()
    read = wave(tmp_path / "w.txt", {"time": times, "v(z)": edge(times, 200e-12, 20e-12, 2.5, 2.5 - swing)})
    if fails:
        with pytest.raises(CharacterisationError, match="did not switch"):
            liberty.measure_edge(read, "v(z)", 200e-12, 150e-12, 600e-12, "small")
    else:
        liberty.measure_edge(read, "v(z)", 200e-12, 150e-12, 600e-12, "small")


@pytest.mark.parametrize("drift, fails", [(0.0019, False), (0.0021, True)])
def test_output_still_moving_just_past_the_limit(tmp_path, drift, fails):
    print(f"check: an output drifting {drift * 1e3:.1f} mV in the last 50 ps "
          f"{'fails' if fails else 'passes'} against {liberty.SETTLED * 1e3:.0f} mV")
    times = grid()
    values = edge(times, 200e-12, 20e-12, 2.5, 2.2)
    values = [value - drift * min(max((when - 550e-12) / 50e-12, 0), 1) for when, value in zip(times, values)]
    read = wave(tmp_path / "w.txt", {"time": times, "v(z)": values})
    if fails:
        with pytest.raises(CharacterisationError, match="still moving"):
            liberty.measure_edge(read, "v(z)", 200e-12, 150e-12, 600e-12, "drift")
    else:
        liberty.measure_edge(read, "v(z)", 200e-12, 150e-12, 600e-12, "drift")


@pytest.mark.parametrize("drift, fails", [(0.09e-6, False), (0.11e-6, True)])
def test_pin_current_still_moving_just_past_the_limit(tmp_path, drift, fails):
    print(f"check: a pin current drifting {drift * 1e6:.2f} uA at the end {'fails' if fails else 'passes'} "
          f"against {liberty.SETTLED_PIN * 1e6:.1f} uA")
    times = grid()
    current = [-1e-3 if 200e-12 <= when <= 210e-12 else 0.0 for when in times]
    current = [value + drift * min(max((when - 550e-12) / 50e-12, 0), 1) for when, value in zip(times, current)]
    read = wave(tmp_path / "w.txt", {"time": times, "i(va)": current})
    if fails:
        with pytest.raises(CharacterisationError, match="still moving"):
            liberty.charge(read, "va", 205e-12, 150e-12, 600e-12, "pin")
    else:
        assert liberty.charge(read, "va", 205e-12, 150e-12, 600e-12, "pin") == pytest.approx(11e-15, rel=0.01, abs=0)


@pytest.mark.parametrize("text, reason", [
    ("time v(z)\n" + "0 2.5\n" * 30 + "1e-12 2.5 2.4\n", "values under"),
    ("time v(z)\n" + "0 2.5\n" * 30 + "1e-12 2,5\n", "not numbers"),
    ("time v(z)\n" + "0 2.5\n" * 30 + "1e-12 nan\n", "not finite"),
    ("v(z) time\n" + "0 2.5\n" * 30, "header"),
    ("time v(z)\n" + "0 2.5\n" * 19, "fewer than"),
    ("time v(z)\n" + "".join(f"{(30 - number) * 1e-12} 2.5\n" for number in range(30)), "backwards"),
    ("", "empty"),
])
def test_garbled_waveforms_fail(tmp_path, text, reason):
    print(f"check: a waveform that is garbled ({reason}) fails")
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(CharacterisationError, match=reason):
        liberty.read_wave(path)


def test_twenty_points_pass_and_a_missing_file_fails(tmp_path):
    print(f"check: {liberty.MIN_POINTS} points read, a missing waveform fails")
    path = tmp_path / "w.txt"
    path.write_text("time v(z)\n" + "".join(f"{number * 1e-12} 2.5\n" for number in range(liberty.MIN_POINTS)))
    assert len(liberty.read_wave(path).time) == liberty.MIN_POINTS
    with pytest.raises(CharacterisationError, match="no waveform"):
        liberty.read_wave(tmp_path / "none.txt")


def test_an_edge_that_never_crosses_fails(tmp_path):
    print("check: an output whose 50 % crossing lies outside the window fails")
    times = grid()
    read = wave(tmp_path / "w.txt", {"time": times, "v(z)": edge(times, 200e-12, 20e-12, 2.5, 2.2)})
    with pytest.raises(CharacterisationError, match="still moving|never crossed"):
        liberty.measure_edge(read, "v(z)", 200e-12, 150e-12, 205e-12, "early end")


# worst side state, rise and fall

@pytest.mark.parametrize("values", [[12.0, 15.0], [15.0, 12.0]])
def test_worst_side_state_in_either_order(values):
    print(f"check: the slowest of side states {values} is 15")
    assert liberty.worst(values, "side") == 15.0


def test_worst_of_nothing_or_nan_fails():
    print("check: no side state, or a side state that is not a number, fails")
    with pytest.raises(CharacterisationError):
        liberty.worst([], "none")
    with pytest.raises(CharacterisationError):
        liberty.worst([1.0, float("nan")], "nan")


def arc_results(first, second):
    """Measured delays of two side states of a two-input cell, each new level, at one point."""
    results = {}
    for side, delay in (("B0", first), ("B1", second)):
        for new in (1, 0):
            results[("tt", "cell", "arc", "A", side, new, 10, 10)] = {
                "Z": (delay * 1e-12, 20e-12, bool(new)), "energy": 4e-15}
    return results


@pytest.mark.parametrize("first, second", [(11.0, 14.0), (14.0, 11.0)])
def test_table_takes_the_slowest_side_state(first, second):
    print(f"check: side states of {first} and {second} ps give a table entry of 14 ps")
    family = {"pin": "A", "runs": [(side, new) for side in ({"B": 0}, {"B": 1}) for new in (1, 0)]}
    arc = {"related": "A", "output": "Z"}
    tables = liberty.arc_tables(arc_results(first, second), ("tt", "cell"), arc, family, [(10, 10)], 2.5)
    assert tables["cell_rise"][(10, 10)] == pytest.approx(14.0)
    assert tables["cell_fall"][(10, 10)] == pytest.approx(14.0)
    print("check: a rising output gives up C VCC^2 of its 10 fF load, a falling one does not")
    assert tables["rise_power"][(10, 10)] == pytest.approx(2.0 - 10 * 2.5 ** 2)
    assert tables["fall_power"][(10, 10)] == pytest.approx(2.0)


@pytest.mark.parametrize("rise, fall", [(7.0, 8.0), (8.0, 7.0)])
def test_pin_capacitance_takes_the_larger_of_rise_and_fall(rise, fall):
    print(f"check: rise {rise} fF and fall {fall} fF in two side states give 8 fF for each pin")
    roles = liberty.logic_roles("sf_buf_1")
    results = {("tt", "sf_buf_1", "capacitance", "A", "none"): {
        ("A", "rise"): rise * 1e-15, ("A", "fall"): fall * 1e-15,
        ("A_N", "rise"): fall * 1e-15, ("A_N", "fall"): rise * 1e-15}}
    found = liberty.capacitances(results, ("tt", "sf_buf_1"), roles)
    assert max(found["A"]) == pytest.approx(8.0) and max(found["A_N"]) == pytest.approx(8.0)
    assert found["A"] == pytest.approx((rise, fall))


def test_negative_or_missing_capacitance_fails():
    print("check: a pin with no charge, or a negative one, fails rather than going in as zero")
    roles = liberty.logic_roles("sf_buf_1")
    results = {("tt", "sf_buf_1", "capacitance", "A", "none"): {
        ("A", "rise"): 7e-15, ("A", "fall"): -1e-15, ("A_N", "rise"): 7e-15, ("A_N", "fall"): 7e-15}}
    with pytest.raises(CharacterisationError, match="capacitance for A"):
        liberty.capacitances(results, ("tt", "sf_buf_1"), roles)
    with pytest.raises(CharacterisationError, match="capacitance"):
        liberty.capacitances({}, ("tt", "sf_buf_1"), roles)


@pytest.mark.parametrize("powers", [(1.2e-3, 1.3e-3), (1.3e-3, 1.2e-3)])
def test_leakage_takes_the_larger_stored_state(powers):
    print(f"check: stored states drawing {powers} W in one input state give 1.3 mW")
    results = {("tt", "c", "leakage", "S0"): {"state": {"D": 1}, "power": powers[0]},
               ("tt", "c", "leakage", "S1"): {"state": {"D": 1}, "power": powers[1]}}
    assert liberty.leakages(results, ("tt", "c")) == {"D": pytest.approx(1.3e6)}


@pytest.mark.parametrize("energies", [(2.0, -3.0), (-3.0, 2.0)])
def test_hidden_energy_takes_the_larger_state(energies):
    print(f"check: clock edges of {energies} fJ in two states give a table entry of 2 fJ")
    results = {}
    for state, value in zip(("D0", "D1"), energies):
        for rising in (1, 0):
            for slew in liberty.PIN_ENERGY_SLEWS_PS:
                results[("tt", "c", "hidden", "CLK", rising, state, slew)] = {"energy": value * 1e-15}
    tables = liberty.hidden_energy(results, ("tt", "c"), "CLK")
    assert tables["rise_power"][liberty.PIN_ENERGY_SLEWS_PS[0]] == pytest.approx(2.0)
    print("check: a slew with no run fails")
    del results[("tt", "c", "hidden", "CLK", 1, "D0", liberty.PIN_ENERGY_SLEWS_PS[0])]
    del results[("tt", "c", "hidden", "CLK", 1, "D1", liberty.PIN_ENERGY_SLEWS_PS[0])]
    with pytest.raises(CharacterisationError, match="every slew"):
        liberty.hidden_energy(results, ("tt", "c"), "CLK")


def test_hidden_edges_leave_the_outputs():
    print("check: hidden clock edges have data equal to the stored bit, hidden data edges a closed latch")
    roles = liberty.logic_roles("sf_lat_1")
    assert all(side["D"] == stored["S"] for side, stored in liberty.hidden_states(roles, "CLK", 1))
    assert liberty.hidden_states(roles, "D", 1) == [({"CLK": 0}, {"S": 0})]
    roles = liberty.logic_roles("sf_dff_1")
    assert [side for side, _ in liberty.hidden_states(roles, "D", 0)] == [{"CLK": 0}, {"CLK": 1}]


def test_energy_less_the_static_power_on_each_side_of_the_edge(tmp_path):
    print("check: 1 mA before and 1.004 mA after an edge, with a 10 fC pulse between, give 25 fJ at 2.5 V")
    times = grid()
    current = [-(1e-3 if when < 200e-12 else 1.004e-3) - (1e-3 if 250e-12 <= when < 260e-12 else 0.0)
               for when in times]
    read = wave(tmp_path / "w.txt", {"time": times, "i(vvcc)": current})
    assert liberty.energy(read, 2.5, 200e-12, 150e-12, 600e-12, "pulse") == pytest.approx(25e-15, rel=0.05, abs=0)


@pytest.mark.parametrize("share, fails", [(0.95, False), (1.05, True)])
def test_hidden_energy_waits_for_the_current_to_settle(tmp_path, share, fails):
    import math
    after, span, tau = liberty.HIDDEN_AFTER, liberty.HIDDEN_SPAN, 1e-9
    limit = liberty.SETTLED_HIDDEN / (math.exp(-(after - span) / tau) - math.exp(-after / tau))
    tail = share * limit
    print(f"check: a supply current that decays by {tail * 1e6:.3g} uA with 1 ns time constant after an edge")
    times = grid(end=after + 400e-12, step=5e-12)
    current = [-1e-3 - (tail * math.exp(-(when - 200e-12) / tau) if when >= 200e-12 else 0.0) for when in times]
    read = wave(tmp_path / "w.txt", {"time": times, "i(vvcc)": current})
    end = 200e-12 + after
    measure = lambda: liberty.energy(read, 2.5, 200e-12, 150e-12, end, "tail", liberty.SETTLED_HIDDEN, span)
    if fails:
        with pytest.raises(CharacterisationError, match="still moving"):
            measure()
    else:
        measure()
    print("check: the default 50 ps window does not see the same tail")
    liberty.energy(read, 2.5, 200e-12, 150e-12, end, "tail")


def test_zero_leakage_fails():
    print("check: a state with no static power fails")
    with pytest.raises(CharacterisationError, match="static power"):
        liberty.leakages({("tt", "c", "leakage", "S0"): {"state": {"D": 1}, "power": 0.0}}, ("tt", "c"))


@pytest.mark.parametrize("value", [0.0, -0.0, float("inf"), float("nan")])
def test_nothing_is_written_as_zero(value):
    print(f"check: {value!r} does not go into Liberty")
    with pytest.raises(CharacterisationError):
        liberty.figure(value)


def test_small_figures_keep_their_value():
    print("check: 1e-9 goes into Liberty as 1e-09, not as 0")
    assert liberty.figure(1e-9) == "1e-09"


# points between the grid

def flat_tables(value):
    return {name: {(slew, load): value for slew in (1, 2, 1.5) for load in (1, 2, 1.5)}
            for name in liberty.TABLES}


@pytest.mark.parametrize("base, simulated, misses", [
    (100.0, 104.9, False), (100.0, 105.4, True), (20.0, 21.99, False), (20.0, 22.01, True)])
def test_between_points_just_past_five_percent_and_two_ps(base, simulated, misses):
    print(f"check: a table of {base} ps read at its centre against a run of {simulated} ps "
          f"{'misses' if misses else 'holds'} (5 % or 2 ps)")
    tables = flat_tables(base)
    tables["cell_rise"][(1.5, 1.5)] = simulated
    found = liberty.between_misses(tables, (1, 2), (1, 2))
    assert bool(found) == misses


def test_interpolation_is_bilinear():
    print("check: the centre of a 2 by 2 table reads the mean of its corners")
    table = {(1, 1): 1.0, (1, 2): 3.0, (2, 1): 5.0, (2, 2): 11.0}
    assert liberty.interpolate(table, (1, 2), (1, 2), 1.5, 1.5) == pytest.approx(5.0)
    with pytest.raises(CharacterisationError, match="outside"):
        liberty.interpolate(table, (1, 2), (1, 2), 3, 1.5)


# setup and hold

def flop_search(kind="setup", rising=True):
    bench = Bench("sf_dff_1", TT, Path("none.spice"), Path("none.spice"), "", ())
    return Search(bench, kind, rising, 10, 10)


def capture(tmp_path, delay, stored=1, end=700e-12):
    """Outputs that hold the other bit, then take STORED DELAY after the clock edge."""
    times = grid(end)
    crossing = liberty.CONSTRAINT_EDGE + delay
    sign = 1 if stored else -1
    difference = edge(times, crossing - 10e-12, 20e-12, -0.29 * sign, 0.29 * sign)
    return wave(tmp_path / "w.txt", {"time": times, "v(q)": [2.35 + value / 2 for value in difference],
                                     "v(q_n)": [2.35 - value / 2 for value in difference]})


@pytest.mark.parametrize("delay, passes", [(33.0 * 1.0999, True), (33.0 * 1.1001, False)])
def test_setup_pushout_just_past_ten_percent(tmp_path, delay, passes):
    print(f"check: clock to Q of {delay:.3f} ps against 33 ps with early data "
          f"{'passes' if passes else 'fails'} the {liberty.PUSHOUT:.0%} push-out")
    search = flop_search()
    search.reference = 33e-12
    margin = search.margin(capture(tmp_path, delay * 1e-12), 5e-12)
    assert (margin is not None and margin <= 0) == passes


def test_wrong_bit_is_a_failed_search_step(tmp_path):
    print("check: a flop that stores the other bit gives no margin, so the step counts as failing")
    search = flop_search()
    search.reference = 33e-12
    assert search.margin(capture(tmp_path, 30e-12, stored=0), 5e-12) is None


def test_search_closes_on_the_limit():
    print("check: bisection and false position close within the resolution on a made-up push-out curve")
    limit = 7.3e-12

    def margin(offset):
        if offset < limit - 2e-12:
            return None
        return 0.1 * (limit - offset) / (offset - limit + 2.5e-12)

    search = flop_search()
    search.high_margin, search.low_margin = margin(search.high), margin(search.low)
    for _ in range(liberty.MAX_ROUNDS):
        if search.high - search.low <= liberty.RESOLUTION:
            break
        offset = search.next_offset()
        search.update(offset, margin(offset))
    print(f"  closed at {search.high * 1e12:.3f} ps after {search.steps} steps")
    assert search.high - search.low <= liberty.RESOLUTION
    assert limit <= search.high <= limit + liberty.RESOLUTION


# inputs

def test_missing_netlist_fails(tmp_path):
    print("check: a missing netlist, or one without the cell, fails")
    with pytest.raises(CharacterisationError, match="no netlist"):
        liberty.netlist_paths(["sf_buf_1"], str(tmp_path / "{cell}.spice"), [])
    (tmp_path / "sf_buf_1.spice").write_text("* empty\n.subckt other A Z\n.ends\n")
    with pytest.raises(CharacterisationError, match="no .subckt sf_buf_1"):
        liberty.subckt_ports(tmp_path / "sf_buf_1.spice", "sf_buf_1")
    with pytest.raises(CharacterisationError, match="CELL=PATH"):
        liberty.netlist_paths(["sf_buf_1"], str(tmp_path / "{cell}.spice"), ["sf_buf_1"])


def test_ports_continue_over_lines(tmp_path):
    print("check: .subckt ports that go on over + lines are read in order")
    path = tmp_path / "cell.spice"
    path.write_text(".SUBCKT sf_buf_1 A A_N EN\n+ EN_N VBIAS VCAS Z Z_N VCC VEE\n.ENDS\n")
    assert liberty.subckt_ports(path, "sf_buf_1") == ("A", "A_N", "EN", "EN_N", "VBIAS", "VCAS", "Z", "Z_N",
                                                      "VCC", "VEE")


def test_lef_without_size_fails(tmp_path):
    print("check: a LEF without the cell's SIZE gives no area and fails")
    path = tmp_path / "c.lef"
    path.write_text("MACRO sf_buf_1\n  CLASS CORE ;\nEND sf_buf_1\n")
    with pytest.raises(CharacterisationError, match="no SIZE"):
        liberty.lef_area(path, "sf_buf_1")
    path.write_text("MACRO sf_buf_1\n  SIZE 14.400 BY 16.800 ;\nEND sf_buf_1\n")
    assert liberty.lef_area(path, "sf_buf_1") == pytest.approx(241.92)


@pytest.mark.parametrize("line", [".ic v(q) = two", ".ic q = 2.5", "v(q)=2.5"])
def test_garbled_rest_file_fails(tmp_path, line):
    print(f"check: a rest file line {line!r} fails")
    path = tmp_path / "rest.ic"
    path.write_text(f"* recorded\n.ic v(vcc) = 2.5\n{line}\n")
    with pytest.raises(CharacterisationError, match="is not .ic"):
        liberty.read_rest(path)


def test_buffer_function_and_arcs():
    print("check: sf_buf_1 reads Z = A and Z_N = A_N, each positive unate with one side state")
    roles = liberty.logic_roles("sf_buf_1")
    assert liberty.liberty_function(roles, "Z") == "A"
    assert liberty.liberty_function(roles, "Z_N") == "A_N"
    arcs = liberty.combinational_arcs("sf_buf_1")
    assert [(related, output, sense) for related, output, sense, _ in arcs] == [
        ("A", "Z", "positive_unate"), ("A_N", "Z_N", "positive_unate")]
    print("check: EN and EN_N are in no function")
    assert all("EN" not in liberty.liberty_function(roles, pin) for pin in ("Z", "Z_N"))


def project(tmp_path):
    """A configuration, netlists and a LEF for sf_buf_1, enough to start a characterisation."""
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\nvdd = 2.5\ntemp = 27\n')
    (tmp_path / "config.toml").write_text(
        f'include = "{tmp_path / "limits.toml"}"\n[library]\nfixture = "xbias VBIAS VCAS VCC VEE sf_bias"\n')
    (tmp_path / "sf_buf_1.spice").write_text(".subckt sf_buf_1 A A_N EN EN_N VBIAS VCAS Z Z_N VCC VEE\n.ends\n")
    (tmp_path / "sf_bias.spice").write_text(".subckt sf_bias VBIAS VCAS VCC VEE\n.ends\n")
    (tmp_path / "sf_buf_1.lef").write_text("MACRO sf_buf_1\n  SIZE 14.4 BY 16.8 ;\nEND sf_buf_1\n")
    return ["--config", str(tmp_path / "config.toml"), "--cells", "sf_buf_1", "--corners", "tt",
            "--netlists", str(tmp_path / "{cell}.spice"), "--fixture-netlist", str(tmp_path / "sf_bias.spice"),
            "--lef", str(tmp_path / "{cell}.lef"), "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "runs"),
            "--workers", "2"]


def test_garbled_ngspice_output_stops_the_run(tmp_path, monkeypatch, capsys):
    print("check: an ngspice that writes a garbled waveform stops the characterisation, and no file is written")
    arguments = project(tmp_path)
    body = 'echo "points0 = 30"\nprintf "time v(a)\\n0 x\\n" > wave0.txt\necho ".ic v(a) = 1" > rest.ic'
    folder = fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    assert liberty.main(arguments) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "values under" in error or "not numbers" in error
    assert not (tmp_path / "lib").exists()


def test_failed_ngspice_run_stops_the_run(tmp_path, monkeypatch, capsys):
    print("check: an ngspice that exits with an error stops the characterisation")
    arguments = project(tmp_path)
    folder = fake_ngspice(tmp_path / "bin", 'echo "Error: no such subcircuit" >&2\nexit 1')
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    assert liberty.main(arguments) == 1
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert "exited with 1" in error


def test_missing_netlist_stops_the_run(tmp_path, capsys):
    print("check: a characterisation without the cell's netlist stops before any run")
    arguments = project(tmp_path)
    (tmp_path / "sf_buf_1.spice").unlink()
    assert liberty.main(arguments) == 1
    assert "no netlist" in capsys.readouterr().err


# Liberty text

def made_up_timing():
    tables = {name: {(slew, load): 10.0 + slew / 10 + load / 5
                     for slew in liberty.SLEWS_PS for load in liberty.LOADS_FF}
              for name in liberty.TABLES + liberty.POWERS}
    arcs = [{"related": "A", "output": "Z", "type": "combinational", "sense": "positive_unate", "tables": tables},
            {"related": "A_N", "output": "Z_N", "type": "combinational", "sense": "positive_unate",
             "tables": tables}]
    pins = [("A", "input"), ("A_N", "input"), ("EN", "input"), ("EN_N", "input"), ("Z", "output"),
            ("Z_N", "output")]
    return {"cell": "sf_buf_1", "area": 241.92, "pins": pins, "functions": {"Z": "A", "Z_N": "A_N"},
            "arcs": arcs, "capacitance": {pin: (7.5, 7.7) for pin, _ in pins[:4]},
            "leakage": {"!A": 1.25e6, "A": 1.26e6}}


def test_liberty_text_says_its_generator_and_reads_back(tmp_path):
    print("check: the Liberty text names its generator in its first lines and reads back")
    text = liberty.library_text(TT, [made_up_timing()], "made-up figures")
    assert "Generated by characterize/liberty.py" in "\n".join(text.splitlines()[:3])
    path = tmp_path / "t.lib"
    path.write_text(text)
    library = read_liberty(path)
    cell, = library.find("cell")
    pins = {pin.arguments[0]: pin for pin in cell.find("pin")}
    assert "function" not in pins["EN"].attributes and "function" not in pins["EN_N"].attributes
    assert pins["A"].attributes["capacitance"] == "7.7"
    assert library.attributes["input_threshold_pct_rise"] == "50"
    assert library.attributes["slew_lower_threshold_pct_rise"] == "20"


def test_between_check_names_only_characterised_corners(tmp_path, capsys):
    print("check: a between-grid check asked for at a corner that is not characterised stops the run")
    arguments = project(tmp_path) + ["--between", "ss"]
    assert liberty.main(arguments) == 1
    assert "not characterised" in capsys.readouterr().err


def test_too_many_workers_are_refused(tmp_path, capsys):
    print(f"check: more than {liberty.MAX_WORKERS} ngspice runs at once are refused")
    arguments = project(tmp_path)
    arguments[arguments.index("--workers") + 1] = str(liberty.MAX_WORKERS + 1)
    assert liberty.main(arguments) == 1
    assert "ngspice runs at once" in capsys.readouterr().err


# bias and supply pins

def bias_wave(tmp_path, first_fc, second_fc, drift=0.0):
    """Probe current of a step up and a step down, each a decaying pulse carrying the given charge."""
    half = liberty.ramp(liberty.NOMINAL) / 2
    first = liberty.LEAD + half
    second = first + half + liberty.BIAS_WINDOW + half
    end = second + half + liberty.BIAS_WINDOW
    tau = liberty.BIAS_WINDOW / 20
    times = grid(end, 5e-12)
    current = []
    for when in times:
        value = 0.0
        for edge, charge in ((first, first_fc), (second, -second_fc)):
            if when >= edge:
                value -= charge * 1e-15 / tau * math.exp(-(when - edge) / tau)
        current.append(value)

    # a current still moving at the end of the first window
    stop = first + half + liberty.BIAS_WINDOW
    current = [value + drift * min(max((when - stop + 50e-12) / 50e-12, 0), 1) if when <= stop else value
               for when, value in zip(times, current)]
    return wave(tmp_path / "w.txt", {"time": times, "i(vprobe_vbias)": current}), first, second, half


@pytest.mark.parametrize("first_fc, second_fc", [(1.0, 0.8), (0.8, 1.0)])
def test_bias_capacitance_takes_the_larger_step(tmp_path, first_fc, second_fc):
    print(f"check: steps carrying {first_fc} and {second_fc} fC over {liberty.BIAS_STEP * 1e3:g} mV read as the larger")
    read, first, second, half = bias_wave(tmp_path, first_fc, second_fc)
    measured = liberty.bias_measure("VBIAS", first, second, half, "bias")(read)
    assert measured["capacitance"] == pytest.approx(1e-15 / liberty.BIAS_STEP, rel=0.01, abs=0)


@pytest.mark.parametrize("drift, fails", [(0.09e-6, False), (0.11e-6, True)])
def test_bias_current_still_moving_just_past_the_limit(tmp_path, drift, fails):
    print(f"check: a probe current moving {drift * 1e6:.2f} uA at the end of its window "
          f"{'fails' if fails else 'passes'} against {liberty.SETTLED_PIN * 1e6:.1f} uA")
    read, first, second, half = bias_wave(tmp_path, 1.0, 1.0, drift=drift)
    measure = liberty.bias_measure("VBIAS", first, second, half, "bias")
    if fails:
        with pytest.raises(CharacterisationError, match="still moving"):
            measure(read)
    else:
        assert measure(read)["capacitance"] > 0


def test_bias_probe_missing_fails(tmp_path):
    print("check: a waveform without the probe current fails")
    read, first, second, half = bias_wave(tmp_path, 1.0, 1.0)
    read.columns["i(vprobe_vcas)"] = read.columns.pop("i(vprobe_vbias)")
    with pytest.raises(CharacterisationError, match="vprobe_vbias"):
        liberty.bias_measure("VBIAS", first, second, half, "bias")(read)


def test_bias_step_goes_on_a_source_in_series_with_the_pin(tmp_path):
    print("check: the cell's VBIAS port sits behind a probe source on the fixture's net, and VCAS stays on it")
    bench = Bench("sf_buf_1", TT, tmp_path / "sf_buf_1.spice", tmp_path / "sf_bias.spice",
                  "xbias VBIAS VCAS vcc_bias VEE sf_bias",
                  ("A", "A_N", "EN", "EN_N", "VBIAS", "VCAS", "Z", "Z_N", "VCC", "VEE"))
    batches, runs = liberty.bias_runs(bench)
    assert [run.key[2:] for run in runs] == [("bias", "VBIAS"), ("bias", "VCAS")]
    lines, vectors = liberty.circuit_lines(bench, batches[0].stimuli[0])
    assert "xdut a a_n en en_n vbias_pin vcas z z_n vcc vee sf_buf_1" in lines
    probe, = [line for line in lines if line.startswith("vprobe_")]
    assert probe.startswith("vprobe_vbias vbias_pin vbias pwl(")
    assert "i(vprobe_vbias)" in vectors.split()
    print("check: the probe steps by the stated amount and returns")
    levels = [float(value) for value in probe.split("pwl(")[1].rstrip(")").split()[1::2]]
    assert levels == [0, 0, liberty.BIAS_STEP, liberty.BIAS_STEP, 0]


@pytest.mark.parametrize("missing", ["VBIAS", "VCAS", "VCC", "VEE"])
def test_netlist_without_a_bias_or_supply_port_fails(missing):
    print(f"check: a netlist of sf_buf_1 without {missing} fails")
    ports = [port for port in ("A", "A_N", "EN", "EN_N", "VBIAS", "VCAS", "Z", "Z_N", "VCC", "VEE")
             if port != missing]
    with pytest.raises(CharacterisationError, match=missing):
        liberty.logic_pins(ports, liberty.logic_roles("sf_buf_1"))


def test_bias_and_supply_pins_in_the_liberty(tmp_path):
    print("check: VBIAS and VCAS are inputs with their capacitance, VCC and VEE pg_pins on a voltage_map")
    ports = ("A", "A_N", "EN", "EN_N", "VBIAS", "VCAS", "Z", "Z_N", "VCC", "VEE")
    timing = made_up_timing()
    timing["pins"] = liberty.logic_pins(ports, liberty.logic_roles("sf_buf_1"))
    timing["capacitance"].update(VBIAS=(52.0, 52.0), VCAS=(8.3, 8.3))
    path = tmp_path / "t.lib"
    path.write_text(liberty.library_text(TT, [timing], "made-up figures"))
    library = read_liberty(path)
    assert library.complex["voltage_map"] == [["VCC", "2.5"], ["VEE", "0"]]
    cell, = library.find("cell")
    pins = {pin.arguments[0]: pin.attributes for pin in cell.find("pin")}
    assert list(pins) == ["A", "A_N", "EN", "EN_N", "VBIAS", "VCAS", "Z", "Z_N"]
    assert pins["VBIAS"] == {"direction": "input", "capacitance": "52"}
    assert pins["VCAS"] == {"direction": "input", "capacitance": "8.3"}
    supplies = {pin.arguments[0]: pin.attributes for pin in cell.find("pg_pin")}
    assert supplies == {"VCC": {"voltage_name": "VCC", "pg_type": "primary_power"},
                        "VEE": {"voltage_name": "VEE", "pg_type": "primary_ground"}}


def test_hidden_runs_start_from_bits_the_cell_can_hold():
    print("check: a flop's data edge with CLK low starts with the master on the data pin's first level")
    roles = liberty.logic_roles("sf_dff_1")
    assert liberty.settled_bits(roles, {"CLK": 0, "D": 1}, {"M": 0, "S": 0}) == {"M": 1, "S": 0}
    assert liberty.settled_bits(roles, {"CLK": 1, "D": 1}, {"M": 0, "S": 0}) == {"M": 0, "S": 0}
    assert liberty.settled_bits(roles, {"CLK": 1, "D": 0}, {"M": 1, "S": 0}) == {"M": 1, "S": 1}
    latch = liberty.logic_roles("sf_lat_1")
    assert liberty.settled_bits(latch, {"CLK": 0, "D": 1}, {"S": 0}) == {"S": 0}
    assert liberty.settled_bits(latch, {"CLK": 1, "D": 1}, {"S": 0}) == {"S": 1}


def test_leakage_states_come_out_sorted_in_either_order():
    first = {("tt", "c", "leakage", "a"): {"state": {"D": 1}, "power": 2e-3},
             ("tt", "c", "leakage", "b"): {"state": {"D": 0}, "power": 1e-3}}
    second = dict(reversed(list(first.items())))
    print("check: leakage states in a fixed order whatever order the runs came in")
    assert list(liberty.leakages(first, ("tt", "c"))) == list(liberty.leakages(second, ("tt", "c"))) == ["!D", "D"]


@pytest.mark.parametrize("first_fc, second_fc", [(0.5, 0.4), (0.4, 0.5)])
def test_enable_capacitance_takes_the_larger_step_at_its_full_size(tmp_path, first_fc, second_fc):
    import math
    print(f"check: EN steps carrying {first_fc} and {second_fc} fC over {liberty.ENABLE_STEP:g} V read as 5 fF")
    half = liberty.ramp(liberty.NOMINAL) / 2
    first, second = liberty.LEAD + half, liberty.LEAD + half + 400e-12
    tau = 20e-12
    times = grid(second + 400e-12, 1e-12)
    current = []
    for when in times:
        value = 0.0
        for edge, charge in ((first, -first_fc), (second, second_fc)):
            if when >= edge:
                value -= charge * 1e-15 / tau * math.exp(-(when - edge) / tau)
        current.append(value)
    read = wave(tmp_path / "w.txt", {"time": times, "i(ven)": current})
    measured = liberty.enable_measure("EN", first, second, half, "enable")(read)
    assert measured["capacitance"] == pytest.approx(0.5e-15 / liberty.ENABLE_STEP, rel=0.02, abs=0)


# the scan flop: selects, split trees and the mux

SCAN = "sf_sdff_1"
SCAN_PORTS = ("D", "D_N", "SI", "SI_N", "SE", "SE_N", "CLK", "CLK_N", "EN", "EN_N", "VBIAS", "VCAS", "Q", "Q_N",
              "VCC", "VEE")


def scan_bench(ports=SCAN_PORTS, corner=TT):
    return Bench(SCAN, corner, Path("none.spice"), Path("none.spice"), "xbias VBIAS VCAS vcc_bias VEE sf_bias", ports)


def evaluate(function, state):
    """A Liberty function of true pins, evaluated on a state of 0 and 1."""
    text = function
    for name in sorted(state, key=len, reverse=True):
        text = re.sub(rf"\b{name}\b", str(state[name]), text)
    return int(eval(text.replace("!", "1 ^ ").replace("&", " and ").replace("|", " or ")))


def test_scan_next_state_is_the_mux():
    print("check: sf_sdff_1's next_state is (D & !SE) | (SI & SE), and sf_dff_1's is D")
    roles = liberty.logic_roles(SCAN)
    function = liberty.next_state(roles)
    assert function == "(D & !SE) | (SI & SE)"
    assert liberty.next_state(liberty.logic_roles("sf_dff_1")) == "D"
    print("check: the function stores what the catalogue's master stores, in every state of D, SI and SE")
    for state in liberty.combinations(["D", "SI", "SE"]):
        expected = state["SI"] if state["SE"] else state["D"]
        assert evaluate(function, state) == expected == liberty.captured(roles, state)


@pytest.mark.parametrize("names", [["A", "B"], ["B", "A"]])
def test_least_sum_of_an_exclusive_or(names):
    print(f"check: A ^ B over {names} is two terms of two literals, whichever order the pins come in")
    function = liberty.minimal_sum(names, lambda state: state["A"] ^ state["B"])
    terms = sorted(sorted(term.strip("() ").split(" & ")) for term in function.split(" | "))
    assert terms == [["!A", "B"], ["!B", "A"]]


@pytest.mark.parametrize("constant", [0, 1])
def test_constant_next_state_fails(constant):
    print(f"check: a function that is always {constant} gives no next_state")
    with pytest.raises(CharacterisationError, match=f"always {constant}"):
        liberty.minimal_sum(["A", "B"], lambda state: constant)


def test_scan_constraints_go_to_the_right_edges():
    print("check: D's setup and hold go to the rising edge while !SE, SI's while SE, "
          "SE's setup to the rising edge and its hold to the falling edge")
    plan = [(item.pin, item.kind, item.edge, item.when, item.searched)
            for item in liberty.constraint_plan(liberty.logic_roles(SCAN))]
    assert plan == [("D", "setup", "rising", "!SE", True), ("D", "hold", "rising", "!SE", True),
                    ("SI", "setup", "rising", "SE", True), ("SI", "hold", "rising", "SE", True),
                    ("SE", "setup", "rising", "", True), ("SE", "hold", "falling", "", False)]
    print("check: sf_dff_1 keeps D to the rising edge, sf_lat_1 D to the falling edge, with no when")
    assert [(item.pin, item.kind, item.edge, item.when) for item in
            liberty.constraint_plan(liberty.logic_roles("sf_dff_1"))] == [("D", "setup", "rising", ""),
                                                                          ("D", "hold", "rising", "")]
    assert {item.edge for item in liberty.constraint_plan(liberty.logic_roles("sf_lat_1"))} == {"falling"}


def test_select_hold_rule_starts_after_the_falling_edge():
    print("check: a select's hold ends half its own ramp and half the clock's after the falling edge, "
          "never zero, and grows with either slew")
    assert liberty.select_hold(10, 10) == pytest.approx(liberty.ramp(10e-12) * 1e12)
    assert liberty.select_hold(10, 40) == liberty.select_hold(40, 10) > liberty.select_hold(10, 10) > 0
    assert liberty.select_hold(40, 40) > liberty.select_hold(10, 40)


def test_select_sources_are_cmos_levels():
    print("check: SE and SE_N swing between 0 and 1.2 V in opposite senses, D, SI and CLK at the CML levels")
    stimulus = liberty.Stimulus({"D": (True, []), "SI": (False, []), "CLK": (False, []),
                                 "SE": (False, [(200e-12, 10e-12)])}, end=400e-12)
    sources = liberty.pin_sources(TT, liberty.logic_roles(SCAN), stimulus)
    levels = {pin: [value for _, value in points] for pin, points in sources.items()}
    assert levels["SE"] == [0.0, 0.0, liberty.CMOS_HIGH]
    assert levels["SE_N"] == [liberty.CMOS_HIGH, liberty.CMOS_HIGH, 0.0]
    for pin in ("D", "D_N", "SI", "SI_N", "CLK", "CLK_N"):
        assert set(levels[pin]) <= {TT.vdd, TT.vdd - liberty.SWING}, pin
    times = [when for when, _ in sources["SE"]]
    assert times[2] - times[1] == pytest.approx(liberty.ramp(10e-12))
    print("check: the deck drives SE from 0 V, not from a CML level")
    lines, _ = liberty.circuit_lines(scan_bench(), stimulus)
    assert any(line.startswith("vse se 0 pwl(0.000000e+00 0 ") for line in lines)
    assert any(line.startswith("vse_n se_n 0 pwl(0.000000e+00 1.2 ") for line in lines)


@pytest.mark.parametrize("pairs, message", [
    ({"D": (True, []), "SI": (False, []), "CLK": (False, [])}, "no drive for SE"),
    ({"D": (True, []), "SI": (False, []), "CLK": (False, []), "SE": (True, []), "SEL": (True, [])},
     "SEL, which is no true input or select"),
    ({"D": (True, []), "SI": (False, []), "CLK": (False, []), "SE_N": (True, [])}, "SE_N, which is no true"),
])
def test_missing_or_garbled_select_drive_fails(pairs, message):
    print(f"check: a drive that fails with '{message}'")
    with pytest.raises(CharacterisationError, match=message):
        liberty.pin_sources(TT, liberty.logic_roles(SCAN), liberty.Stimulus(pairs, end=1e-9))


@pytest.mark.parametrize("missing", ["SE", "SE_N"])
def test_netlist_without_a_select_port_fails(missing):
    print(f"check: a netlist of sf_sdff_1 without {missing} fails before a run and in the Liberty's pins")
    ports = tuple(port for port in SCAN_PORTS if port != missing)
    stimulus = liberty.Stimulus({"D": (True, []), "SI": (False, []), "CLK": (False, []), "SE": (True, [])},
                                end=1e-9)
    with pytest.raises(CharacterisationError, match=f"no port {missing}"):
        liberty.circuit_lines(scan_bench(ports), stimulus)
    with pytest.raises(CharacterisationError, match=missing):
        liberty.logic_pins(ports, liberty.logic_roles(SCAN))


def test_select_pins_are_liberty_inputs():
    print("check: SE and SE_N are input pins of sf_sdff_1, in the netlist's order")
    pins = liberty.logic_pins(SCAN_PORTS, liberty.logic_roles(SCAN))
    assert pins[:6] == [(pin, "input") for pin in ("D", "D_N", "SI", "SI_N", "SE", "SE_N")]


@pytest.mark.parametrize("side", [{"D": 1, "SI": 0}, {"D": 1}, {"D": 1, "SI": 0, "SE": 2}])
def test_search_with_a_garbled_side_state_fails(side):
    print(f"check: a setup search of SI with side state {side} fails")
    with pytest.raises(CharacterisationError, match="side state"):
        Search(scan_bench(), "setup", True, 10, 10, "SI", side)


def test_select_searches_are_setups_with_a_stored_level():
    print("check: a select's hold is not searched, and its setup needs a stored level")
    with pytest.raises(CharacterisationError, match="not searched"):
        Search(scan_bench(), "hold", True, 10, 10, "SE", {"D": 1, "SI": 0}, 0)
    with pytest.raises(CharacterisationError, match="stored level"):
        Search(scan_bench(), "setup", True, 10, 10, "SE", {"D": 1, "SI": 0})
    with pytest.raises(CharacterisationError, match="stored level"):
        Search(scan_bench(), "setup", True, 10, 10, "D", {"SI": 0, "SE": 0}, 1)


@pytest.mark.parametrize("rising, level", [(True, 1), (True, 0), (False, 1), (False, 0)])
def test_select_setup_stores_the_input_picked_after_its_edge(rising, level):
    print(f"check: SE {'rising' if rising else 'falling'} before the rising clock edge, storing {level}: "
          f"the input picked before holds {int(not level)}, the outputs hold {int(not level)}")
    searches = [search for search in liberty.pin_searches(scan_bench(), "SE", "setup", (10,))
                if search.data_rising == rising and search.level == level]
    search, = searches
    picked_after = "SI" if rising else "D"
    picked_before = "D" if rising else "SI"
    assert search.side == {picked_after: level, picked_before: int(not level)}
    stimulus = search.stimulus(50e-12)
    starts, ((edge, _),) = stimulus.pairs["SE"]
    clock_starts, ((clock_edge, _),) = stimulus.pairs["CLK"]
    assert starts == (not rising) and clock_starts is False
    assert edge == pytest.approx(clock_edge - 50e-12) and clock_edge == liberty.SELECT_EDGE
    assert stimulus.stored == {"S": int(not level)}


def test_data_searches_of_the_scan_flop_hold_its_select():
    print("check: D is searched with SE low and SI at both levels, SI with SE high and D at both levels")
    searches = liberty.pin_searches(scan_bench(), "D", "setup", (10,)) + \
        liberty.pin_searches(scan_bench(), "SI", "hold", (10,))
    sides = {(search.pin, search.data_rising): [] for search in searches}
    for search in searches:
        sides[(search.pin, search.data_rising)].append(search.side)
    assert sides[("D", True)] == [{"SI": 0, "SE": 0}, {"SI": 1, "SE": 0}]
    assert sides[("SI", False)] == [{"D": 0, "SE": 1}, {"D": 1, "SE": 1}]
    print("check: every constraint search of sf_sdff_1 has its own key")
    every = liberty.constraint_searches(scan_bench())
    assert len({search.key for search in every}) == len(every) == (2 * 2 + 2 * 2 + 2) * 2 * 4


@pytest.mark.parametrize("values", [(21.0, 23.5), (23.5, 21.0)])
def test_constraint_takes_the_largest_side_state(values):
    print(f"check: side states whose setups are {values} ps give 23.5 ps, in either order")
    found = {("tt", SCAN, "D", "setup", True, 10, 10, code): value * 1e-12
             for code, value in zip(("SE0SI0", "SE0SI1"), values)}
    found[("tt", SCAN, "D", "setup", False, 10, 10, "SE0SI0")] = 99e-12
    assert liberty.constraint_value(found, "tt", SCAN, "D", "setup", True, 10, 10) == pytest.approx(23.5)
    print("check: an entry with no search fails")
    with pytest.raises(CharacterisationError, match="no side state"):
        liberty.constraint_value(found, "tt", SCAN, "SI", "setup", True, 10, 10)


def scan_found(setup_se=(70.0, 80.0)):
    """Made-up search results of every searched constraint of sf_sdff_1 at tt, by key."""
    found = {}
    for search in liberty.constraint_searches(scan_bench()):
        value = {"D": 11.0, "SI": 12.0}.get(search.pin, 0.0) + (3.0 if search.kind == "hold" else 0.0)
        if search.pin == "SE":
            value = setup_se[search.level]
        found[search.key] = (value + (0.5 if search.data_rising else 0.0)) * 1e-12
    return found


@pytest.mark.parametrize("setups", [(70.0, 80.0), (80.0, 70.0)])
def test_select_setup_takes_the_larger_stored_level(setups):
    print(f"check: SE setups storing 0 and 1 of {setups} ps give 80 ps in the table, rise 80.5 and fall 80")
    tables = liberty.constraint_tables(scan_found(setups), "tt", SCAN, liberty.logic_roles(SCAN))
    setup, = [table for table in tables if table["pin"] == "SE" and table["type"] == "setup_rising"]
    assert setup["rise_constraint"][(10, 10)] == pytest.approx(80.5)
    assert setup["fall_constraint"][(10, 10)] == pytest.approx(80.0)
    hold, = [table for table in tables if table["pin"] == "SE" and table["type"] == "hold_falling"]
    assert hold["rise_constraint"][(10, 40)] == pytest.approx(liberty.select_hold(10, 40))
    data, = [table for table in tables if table["pin"] == "D" and table["type"] == "hold_rising"]
    assert data["when"] == "!SE" and data["rise_constraint"][(40, 40)] == pytest.approx(14.5)


def test_scan_clock_arcs_run_every_side_state():
    print("check: the clock arcs of sf_sdff_1 run from all eight states of D, SI and SE, "
          "each with the level its edge stores")
    roles = liberty.logic_roles(SCAN)
    families, arcs = liberty.arc_plan(SCAN)
    runs = families["CLK"]["runs"]
    assert len(runs) == 8 and len({liberty.side_code(side) for side, _ in runs}) == 8
    assert all(new == (side["SI"] if side["SE"] else side["D"]) for side, new in runs)
    assert [(arc["related"], arc["output"], arc["type"]) for arc in arcs] == [("CLK", "Q", "rising_edge"),
                                                                              ("CLK", "Q_N", "rising_edge")]
    print("check: a clock edge from a side state that stores the other level fails")
    with pytest.raises(CharacterisationError, match="does not give"):
        liberty.family_stimulus(roles, "CLK", {"D": 1, "SI": 0, "SE": 1}, 1, 10e-12, 10e-15)


def test_scan_arc_delay_is_the_slowest_side_state():
    print("check: a clock-to-Q table entry of sf_sdff_1 is the slowest of its eight runs, wherever it lies")
    families, _ = liberty.arc_plan(SCAN)
    family = families["CLK"]
    for slow in range(len(family["runs"])):
        results = {}
        for number, (side, new) in enumerate(family["runs"]):
            delay = 30e-12 if number == slow else 20e-12 + number * 1e-13
            results[("tt", SCAN, "arc", "CLK", liberty.side_code(side), new, 10, 10)] = {
                "Q": (delay, 15e-12, bool(new)), "Q_N": (delay, 15e-12, not new), "energy": 1e-15}
        tables = liberty.arc_tables(results, ("tt", SCAN), {"related": "CLK", "output": "Q"}, family,
                                    [(10, 10)], 2.5)
        direction = "rise" if family["runs"][slow][1] else "fall"
        assert tables[f"cell_{direction}"][(10, 10)] == pytest.approx(30.0)


def test_scan_hidden_edges():
    print("check: SE's own energy comes from edges with the clock low only; D's and SI's from every state")
    roles = liberty.logic_roles(SCAN)
    assert liberty.hidden_pins(roles) == ["CLK", "D", "SI", "SE"]
    for new in (1, 0):
        assert [side["CLK"] for side, _ in liberty.hidden_states(roles, "SE", new)] == [0, 0, 0, 0]
        assert len(liberty.hidden_states(roles, "D", new)) == len(liberty.hidden_states(roles, "SI", new)) == 8
        for side, stored in liberty.hidden_states(roles, "CLK", new):
            assert stored == {"M": liberty.captured(roles, side), "S": liberty.captured(roles, side)}


def test_scan_leakage_states_hold_the_select():
    print("check: sf_sdff_1's leakage states drive SE, and every one rests")
    states = liberty.leakage_states(scan_bench())
    assert {stimulus.pairs["SE"][0] for stimulus in states} == {True, False}
    assert len(states) == 32
    roles = liberty.logic_roles(SCAN)
    for stimulus in states:
        inputs = {pin: int(drive[0]) for pin, drive in stimulus.pairs.items()}
        assert liberty.roles_consistent(roles, {**inputs, **stimulus.stored})


@pytest.mark.parametrize("pin, swing", [("SE", 1.2), ("SI", 0.3)])
def test_select_charge_is_taken_over_its_cmos_swing(tmp_path, pin, swing):
    import math
    print(f"check: 1.2 fC on each edge of {pin} reads {1.2 / swing:g} fF, over a swing of {swing:g} V")
    half = liberty.ramp(liberty.NOMINAL) / 2
    rise, fall = liberty.LEAD + half, liberty.LEAD + half + 400e-12
    tau = 20e-12
    times = grid(fall + 400e-12, 1e-12)
    columns = {"time": times}
    for source, sign in ((pin, 1), (liberty.partner(liberty.logic_roles(SCAN), pin), -1)):
        current = []
        for when in times:
            value = 0.0
            for edge, charge in ((rise, sign * 1.2), (fall, -sign * 1.2)):
                if when >= edge:
                    value -= charge * 1e-15 / tau * math.exp(-(when - edge) / tau)
            current.append(value)
        columns[f"i(v{source.lower()})"] = current
    read = wave(tmp_path / "w.txt", columns)
    measured = liberty.charge_measure(liberty.logic_roles(SCAN), pin, rise, fall, "charge")(read)
    assert measured[(pin, "rise")] == pytest.approx(1.2e-15 / swing, rel=0.02)
    assert measured[(pin, "fall")] == pytest.approx(1.2e-15 / swing, rel=0.02)


def test_scan_capacitance_runs_cover_the_selects():
    print("check: SE is stepped for capacitance in all eight states of D, SI and CLK, and its runs rest")
    batches, runs = liberty.capacitance_runs(scan_bench())
    keys = [run.key[3:] for run in runs]
    assert sorted(code for pin, code in keys if pin == "SE") == sorted(
        liberty.side_code(side) for side in liberty.combinations(["D", "SI", "CLK"]))
    roles = liberty.logic_roles(SCAN)
    for batch in batches:
        stimulus = batch.stimuli[0]
        inputs = {pin: int(drive[0]) for pin, drive in stimulus.pairs.items()}
        assert liberty.settled_bits(roles, inputs, stimulus.stored) == stimulus.stored


def test_rest_of_a_split_tree_starts_from_the_typical_solution(tmp_path):
    print("check: a rest run of sf_sdff_1 starts from nodesets of every node but the held ones")
    stimulus = liberty.Stimulus({"D": (True, []), "SI": (False, []), "CLK": (False, []), "SE": (False, [])},
                                end=liberty.REST_TIME, stored={"S": 0})
    ss = Corner("ss", 2.375, 125)
    held = liberty.held_stimulus(scan_bench(corner=ss), stimulus)
    assert held.stored == {"M": 1, "S": 0}
    start = liberty.select_start_deck(scan_bench(corner=ss), "start", held)
    assert ".temp 27" in start.circuit and ".param vdd=2.375" in start.circuit
    assert any(line.startswith(".lib") and line.endswith("mos_tt") for line in start.circuit.splitlines())
    deck = liberty.rest_deck(scan_bench(corner=ss), "rest", stimulus,
                             [("q", 2.1), ("q_n", 2.4), ("xdut.mtails", 1.2), ("se", 0.0)])
    lines = deck.circuit.splitlines()
    assert ".nodeset v(xdut.mtails)=1.2" in lines and ".nodeset v(se)=0" in lines
    assert not any(line.startswith(".nodeset v(q") for line in lines)
    assert ".ic v(q)=2.075" in lines and ".temp 125" in lines
    print("check: a held bit that the inputs would not rest in fails")
    with pytest.raises(CharacterisationError, match="do not rest"):
        liberty.held_stimulus(scan_bench(), liberty.Stimulus(dict(stimulus.pairs), end=1e-9, stored={"M": 0}))
    print("check: a cell with no selects has no such start")
    with pytest.raises(CharacterisationError, match="no selects"):
        liberty.select_start_deck(Bench("sf_dff_1", TT, Path("n"), Path("n"), "", ()), "start", stimulus)


def test_scan_liberty_text_carries_the_mux_and_the_select_checks(tmp_path):
    from test_verilog import scan_timing
    print("check: sf_sdff_1's Liberty stores the mux, D's and SI's checks carry their when, "
          "SE has a setup to the rising edge and a hold to the falling edge, SE_N has none")
    path = tmp_path / "scan.lib"
    path.write_text(liberty.library_text(TT, [scan_timing()], "made-up figures"))
    cell, = read_liberty(path).find("cell")
    flop, = cell.find("ff")
    assert flop.attributes == {"next_state": "(D & !SE) | (SI & SE)", "clocked_on": "CLK"}
    pins = {pin.arguments[0]: pin for pin in cell.find("pin")}
    checks = {name: [(timing.attributes["timing_type"], timing.attributes["related_pin"],
                      timing.attributes.get("when")) for timing in pins[name].find("timing")]
              for name in ("D", "SI", "SE", "SE_N")}
    assert checks["D"] == [("setup_rising", "CLK", "!SE"), ("hold_rising", "CLK", "!SE")]
    assert checks["SI"] == [("setup_rising", "CLK", "SE"), ("hold_rising", "CLK", "SE")]
    assert checks["SE"] == [("setup_rising", "CLK", None), ("hold_falling", "CLK", None)]
    assert checks["SE_N"] == []
    print("check: SE and SI carry their own edge energy")
    assert pins["SE"].find("internal_power") and pins["SI"].find("internal_power")
