# Speed bench of sf_dff_1

import math
import os
from pathlib import Path

import pytest

from characterize import goals, liberty, ngspice, toggle
from characterize.goals import GoalError
from characterize.toggle import HYSTERESIS_MV, ToggleError
from support import fake_ngspice
from test_toggle import LEVEL_MV, SWING_MIN_MV, divider_columns

NETLIST = ".subckt sf_dff_1 D D_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE\n.ends\n"
BIAS = ".subckt sf_bias VBIAS VCAS VCC VEE\n.ends\n"
HEADER = "* tt temp=27 vdd=2.5\n.temp 27\n.param vdd=2.5\n"


# clock-to-Q

@pytest.mark.parametrize("delays, expected", [({"rise": 35.5, "fall": 38.1}, (38.1, "fall")),
                                              ({"rise": 38.1, "fall": 35.5}, (38.1, "rise"))])
def test_slower_takes_the_larger_in_either_order(delays, expected):
    print(f"delays {delays}: the slower is {expected}")
    assert goals.slower(delays, "flop") == expected


@pytest.mark.parametrize("delays", [{"rise": 35.5}, {"rise": math.nan, "fall": 35.5},
                                    {"rise": 35.5, "fall": math.inf}, {"rise": 0.0, "fall": 35.5},
                                    {"rise": -1.0, "fall": 35.5}, {"rise": "35.5", "fall": 35.5},
                                    {"rise": True, "fall": 35.5}])
def test_slower_refuses_a_missing_or_garbled_delay(delays):
    print(f"delays {delays} must fail")
    with pytest.raises(GoalError, match="not a positive number"):
        goals.slower(delays, "flop")


# divider searches

def divider_point(frequency, name, level=LEVEL_MV, misses=()):
    """A run of the ideal divider, judged as the bench judges it first, as a clean toggle."""
    times, values, q, q_n, edges = divider_columns(levels={index: level for index in range(toggle.CYCLES + 2)},
                                                   misses=misses)
    cycles = tuple(toggle.judge_cycles(times, values, edges, HYSTERESIS_MV))
    return toggle.Point("tt", frequency, name, cycles, 1.456, (times, q, q_n), tuple(edges))


def fake_divider(divide_hz, full_swing_hz, calls):
    """A divider that toggles up to DIVIDE_HZ, with full swing up to FULL_SWING_HZ and a small one above."""
    def simulate(frequency, name):
        calls.append(frequency)
        level = LEVEL_MV if frequency <= full_swing_hz else SWING_MIN_MV - 10.0
        return divider_point(frequency, name, level, misses=() if frequency <= divide_hz else (3,))
    return goals.Divider(simulate)


@pytest.mark.parametrize("divide_hz, full_swing_hz", [(25.6e9, 10.8e9), (30.0e9 * (1 + 1e-9), 12.7e9),
                                                      (goals.HIGH_HZ * (1 - 1e-9), goals.LOW_HZ * (1 + 1e-9))])
def test_searches_bracket_both_rates_and_share_runs(divide_hz, full_swing_hz):
    calls = []
    divider = fake_divider(divide_hz, full_swing_hz, calls)
    divide, full_swing = goals.search(divider, SWING_MIN_MV)
    print(f"divides to {divide_hz / 1e9:.3f} GHz: {divide[0] / 1e9:.3f} to {divide[1] / 1e9:.3f}; full swing to "
          f"{full_swing_hz / 1e9:.3f} GHz: {full_swing[0] / 1e9:.3f} to {full_swing[1] / 1e9:.3f}; {len(calls)} runs")
    assert divide[0] <= divide_hz < divide[1]
    assert full_swing[0] <= full_swing_hz < full_swing[1]
    assert divide[1] / divide[0] == pytest.approx((goals.HIGH_HZ / goals.LOW_HZ) ** (1 / 2 ** goals.DIVIDE_STEPS))
    assert len(calls) == len(set(calls))
    assert len(calls) <= 3 + goals.DIVIDE_STEPS - 1 + goals.FULL_SWING_STEPS - 1


def test_search_with_a_divider_that_passes_the_top_fails():
    divider = fake_divider(math.inf, 10.8e9, [])
    print(f"a divider that still toggles at {goals.HIGH_HZ / 1e9:g} GHz must fail the search, not report the top")
    with pytest.raises(ToggleError, match="passes at the high end"):
        goals.search(divider, SWING_MIN_MV)


def test_search_with_a_divider_that_fails_the_low_end_fails():
    with pytest.raises(ToggleError, match="fails at the low end"):
        goals.search(fake_divider(goals.LOW_HZ * (1 - 1e-9), 1e9, []), SWING_MIN_MV)
    with pytest.raises(ToggleError, match="fails at the low end"):
        goals.search(fake_divider(25.6e9, goals.LOW_HZ * (1 - 1e-9), []), SWING_MIN_MV)
    print("a divider that fails at the low end fails either search")


@pytest.mark.parametrize("level, passes", [(SWING_MIN_MV + 0.1, True), (SWING_MIN_MV - 0.1, False)])
def test_full_swing_judge_just_past_the_band(level, passes):
    point = divider_point(10e9, "run1", level)
    assert point.passes
    again = goals.judged(point, SWING_MIN_MV)
    print(f"a swing of {level:.1f} mV against {SWING_MIN_MV:g} mV: {again.summary()}")
    assert again.passes is passes
    assert goals.judged(point, HYSTERESIS_MV).passes


def test_judge_of_a_cut_waveform_fails():
    point = divider_point(10e9, "run1")
    times, q, q_n = point.wave
    with pytest.raises(ToggleError, match="covers"):
        goals.judged(toggle.Point("tt", 10e9, "run1", point.cycles, 1.456, (times[:-3], q[:-3], q_n[:-3]),
                                  point.edges), SWING_MIN_MV)


@pytest.mark.parametrize("delay, fails", [(49.9e-12, False), (50.1e-12, True)])
def test_rising_edge_check_just_past_half_a_period(delay, fails):
    times, values, q, q_n, edges = divider_columns(delays=(delay, 20e-12))
    point = toggle.Point("tt", 10e9, "run1", tuple(toggle.judge_cycles(times, values, edges, HYSTERESIS_MV)),
                         1.456, (times, q, q_n), tuple(edges))
    print(f"clock-to-Q {point.clock_to_q_ps:.1f} ps against half of a 100 ps period")
    if fails:
        with pytest.raises(ToggleError, match="falling edge"):
            toggle.check_rising_edge(point)
    else:
        toggle.check_rising_edge(point)


# decks on signoff's header

def test_divider_deck_takes_the_header_in_place_of_the_kit(tmp_path):
    netlist, bias = tmp_path / "dff.spice", tmp_path / "bias.spice"
    netlist.write_text(NETLIST)
    bias.write_text(BIAS)
    setting = toggle.Setting("tt", 2.4, tuple(HEADER.splitlines()), 27.0)
    deck, _ = toggle.point_deck("tt/divider/run1", setting, 10e9, str(netlist), str(bias))
    print(deck.circuit.splitlines()[:8])
    assert deck.circuit.startswith(HEADER)
    assert ".lib" not in deck.circuit
    assert "vcc vcc 0 2.4" in deck.circuit and ".ic v(q)=2.4 v(q_n)=2.100" in deck.circuit


def test_characteriser_deck_takes_the_header_in_place_of_the_kit(tmp_path):
    netlist, bias = tmp_path / "dff.spice", tmp_path / "bias.spice"
    netlist.write_text(NETLIST)
    bias.write_text(BIAS)
    corner = liberty.Corner("tt", 2.5, 27, header=HEADER)
    bench = liberty.Bench("sf_dff_1", corner, netlist, bias, "xbias VBIAS VCAS vcc VEE sf_bias",
                          liberty.subckt_ports(netlist, "sf_dff_1"))
    families, _ = liberty.arc_plan("sf_dff_1")
    batches, _ = liberty.family_runs(bench, families["CLK"], (liberty.NOMINAL_SLEW_PS,), (liberty.NOMINAL_LOAD_FF,),
                                     False)
    lines, _ = liberty.circuit_lines(bench, batches[0].stimuli[0])
    assert lines[:3] == HEADER.splitlines()
    assert not any(line.startswith(".lib") for line in lines)
    print(f"{len(batches)} clock-to-Q decks, each starting with the header")
    assert len(batches) == 2


# the command

def signoff_environment(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    (tmp_path / "dff.spice").write_text(NETLIST)
    (tmp_path / "bias.spice").write_text(BIAS)
    values = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "dff.spice"),
              "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "2.5",
              "SIGNOFF_TEMP": "27"}
    for name, value in values.items():
        monkeypatch.setenv(name, value)
    return ["sf_dff_1", "--bias", str(tmp_path / "bias.spice")]


@pytest.mark.parametrize("name", goals.VARIABLES)
def test_command_without_a_signoff_variable_fails(monkeypatch, tmp_path, capsys, name):
    arguments = signoff_environment(monkeypatch, tmp_path)
    monkeypatch.delenv(name)
    assert goals.main(arguments) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert f"{name} not set" in error


@pytest.mark.parametrize("name, value, message", [("SIGNOFF_VDD", "2.5V", "not a number"),
                                                  ("SIGNOFF_TEMP", "hot", "not a number"),
                                                  ("SIGNOFF_VDD", "nan", "not a supply"),
                                                  ("SIGNOFF_VDD", "0", "not a supply"),
                                                  ("SIGNOFF_NETLIST", "none.spice", "missing"),
                                                  ("SIGNOFF_HEADER", "none.spice", "No such file")])
def test_command_with_a_garbled_or_missing_input_fails(monkeypatch, tmp_path, capsys, name, value, message):
    arguments = signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setenv(name, str(tmp_path / value) if value.endswith(".spice") else value)
    assert goals.main(arguments) == 1
    error = capsys.readouterr().err
    print(f"{name} {value}: {error.strip()}")
    assert message in error


def test_command_without_the_bias_netlist_fails(monkeypatch, tmp_path, capsys):
    arguments = signoff_environment(monkeypatch, tmp_path)
    assert goals.main(arguments[:-1] + [str(tmp_path / "none.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_with_a_missing_or_garbled_limits_file_fails(monkeypatch, tmp_path, capsys):
    arguments = signoff_environment(monkeypatch, tmp_path)
    assert goals.main(arguments + ["--limits", str(tmp_path / "none.toml")]) == 1
    assert "no limits file" in capsys.readouterr().err
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    assert goals.main(arguments + ["--limits", str(tmp_path / "limits.toml")]) == 1
    print(capsys.readouterr().err.strip())


def test_command_with_no_halving_fails(monkeypatch, tmp_path, capsys):
    arguments = signoff_environment(monkeypatch, tmp_path)
    assert goals.main(arguments + ["--divide-steps", "0"]) == 1
    assert "halvings" in capsys.readouterr().err


@pytest.mark.parametrize("body, message", [("exit 1", "exited with 1"),
                                           ("echo 'Error: no such vector'", "ngspice reported"),
                                           ("echo 'points0 = many'", "not a number")])
def test_command_with_a_failed_simulation_fails(monkeypatch, tmp_path, capsys, body, message):
    arguments = signoff_environment(monkeypatch, tmp_path)
    bin_folder = fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    status = goals.main(arguments)
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert status == 1 and message in captured.err
    assert " = " not in captured.out


def test_command_prints_figures_that_parse(monkeypatch, tmp_path, capsys):
    arguments = signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(goals, "clock_to_q", lambda run, bias, config, report: 38.14)
    monkeypatch.setattr(goals, "divider_runs",
                        lambda run, bias, swing_min_mv, report: fake_divider(25.6e9, 10.8e9, []))
    assert goals.main(arguments) == 0
    output = capsys.readouterr().out
    print(output)
    figures = ngspice.parse_figures(output, goals.FIGURES)
    assert figures["clock_to_q_ps"] == 38.14
    assert 25.6 / 1.07 < figures["divide_ghz"] <= 25.6
    assert 10.8 / 1.13 < figures["full_swing_toggle_ghz"] <= 10.8
    assert [line.split(" = ")[0] for line in output.splitlines() if " = " in line] == list(goals.FIGURES)


def test_bench_rows_name_the_bench_figures():
    import tomllib
    rows = tomllib.loads(Path("signoff/slipflop.limits.toml").read_text())
    bench = next(entry for entry in rows["bench"] if entry["name"] == "speed_sf_dff_1")
    assert bench["cell"] == goals.CELL and bench["command"].split()[-1] == goals.CELL
    named = {row["figure"].partition(".")[2] for row in rows["spec"] if row["figure"].startswith("speed_sf_dff_1.")}
    print(f"rows read {sorted(named)}")
    assert named == set(goals.FIGURES)


# Q rises and Q_N falls when the flop takes a 1, so each direction has one delay of each output
@pytest.mark.parametrize("delays", [{("q", 1): 37e-12, ("q_n", 0): 36e-12, ("q_n", 1): 34e-12, ("q", 0): 35e-12},
                                    {("q", 1): 36e-12, ("q_n", 0): 37e-12, ("q_n", 1): 35e-12, ("q", 0): 34e-12}])
def test_characteriser_clock_to_q_takes_the_slower_output_in_either_order(monkeypatch, tmp_path, delays):
    netlist, bias = tmp_path / "dff.spice", tmp_path / "bias.spice"
    netlist.write_text(NETLIST)
    bias.write_text(BIAS)
    searched = []

    def measure_edge(wave, name, reference, start, end, label):
        new = 1 if "_1_s" in wave else 0
        pin = name[2:-1]
        return delays[(pin, new)], 5e-12, (pin == "q") == bool(new)

    monkeypatch.setattr(liberty, "rest_states", lambda starts, extra, work, workers, report: ({}, {}, {}))
    monkeypatch.setattr(liberty, "batch_deck", lambda batch, rests: batch.name)
    monkeypatch.setattr(liberty.ngspice, "run_many", lambda decks, work, workers, report: {})
    monkeypatch.setattr(liberty, "read_wave", str)
    monkeypatch.setattr(liberty, "measure_edge", measure_edge)
    monkeypatch.setattr(liberty, "energy", lambda *arguments, **options: 0.0)
    monkeypatch.setattr(liberty, "run_searches", lambda searches, *arguments: searched.extend(searches) or {})
    found = liberty.nominal_timing(["sf_dff_1"], [liberty.Corner("tt", 2.5, 27, header=HEADER)],
                                   {"sf_dff_1": netlist}, bias, lambda cell: "", str(tmp_path), 1, print,
                                   constraints=False)
    print(f"delays {delays}: {found}")
    assert searched == []
    assert found == {("tt", "sf_dff_1"): {"clock_to_q": {"rise": pytest.approx(37.0), "fall": pytest.approx(35.0)}}}
    assert goals.slower(found[("tt", "sf_dff_1")]["clock_to_q"], "flop") == (pytest.approx(37.0), "rise")
