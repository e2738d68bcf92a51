# Toggle-rate bench

import math
import os
import threading

import pytest

from characterize import limits, ngspice, toggle
from characterize.ngspice import NgspiceError
from characterize.toggle import CYCLES, HIGH_HZ, LOW_HZ, STEPS, ToggleError
from support import fake_ngspice

PERIOD = 100e-12
LEVEL_MV = 290.0
SWING_MIN_MV = limits.band()[0] * 1e3


def fake_judge(limit, calls=None):
    def passes(frequency, label):
        if calls is not None:
            calls.append(label)
        return frequency <= limit
    return passes


def divider_wave(misses=(), levels=None, glitch=None, delays=(20e-12, 20e-12), cycles=CYCLES + 2):
    """Q - Q_N of an ideal divider with straight edges: times, values in mV and the clock edges."""
    edges = [PERIOD * (index + 1) for index in range(cycles)]
    times, values = [0.0], [-LEVEL_MV]
    state = -1
    for index, edge in enumerate(edges):
        level = levels.get(index, LEVEL_MV) if levels else LEVEL_MV
        if index not in misses:
            state = -state
        delay = delays[index % 2]
        times += [edge + delay - 5e-12, edge + delay + 5e-12]
        values += [values[-1], state * level]
        if glitch is not None and index == glitch:
            middle = edge + delay + 40e-12
            times += [middle - 1e-12, middle, middle + 1e-12, middle + 2e-12]
            values += [state * level, -state * 100.0, state * level, state * level]
    times.append(edges[-1] + PERIOD)
    values.append(values[-1])
    return times, values, edges


# bisection

def test_bisection_brackets_a_limit_just_past_the_threshold():
    for limit in (17.0e9, 17.0e9 * (1 + 1e-9), LOW_HZ * (1 + 1e-9), HIGH_HZ * (1 - 1e-9)):
        calls = []
        low, high = toggle.bisect(fake_judge(limit, calls), LOW_HZ, HIGH_HZ)
        print(f"limit {limit / 1e9:.6f} GHz: bracket {low / 1e9:.6f} to {high / 1e9:.6f} GHz")
        assert low <= limit < high
        assert high / low == pytest.approx((HIGH_HZ / LOW_HZ) ** (1 / 2 ** STEPS))
        assert calls == ["low", "high"] + [f"step{step}" for step in range(1, STEPS + 1)]


def test_bisection_decides_on_either_side_of_a_midpoint():
    middle = math.sqrt(LOW_HZ * HIGH_HZ)
    low, _ = toggle.bisect(fake_judge(middle * (1 + 1e-9)), LOW_HZ, HIGH_HZ, steps=1)
    assert low == pytest.approx(middle)
    _, high = toggle.bisect(fake_judge(middle * (1 - 1e-9)), LOW_HZ, HIGH_HZ, steps=1)
    assert high == pytest.approx(middle)
    print("a limit just above the midpoint keeps it as passing, just below as failing")


@pytest.mark.parametrize("limit, message", [
    (LOW_HZ * (1 - 1e-9), "fails at the low end"),
    (0.0, "fails at the low end"),
    (HIGH_HZ, "passes at the high end"),
    (math.inf, "passes at the high end"),
])
def test_bisection_refuses_ends_in_the_wrong_order(limit, message):
    print(f"limit {limit:g} Hz must raise: {message}")
    with pytest.raises(ToggleError, match=message):
        toggle.bisect(fake_judge(limit), LOW_HZ, HIGH_HZ)


def test_bisection_refuses_an_empty_range():
    with pytest.raises(ToggleError, match="empty"):
        toggle.bisect(fake_judge(1e9), HIGH_HZ, LOW_HZ)


# per-cycle judge

def test_judge_passes_a_clean_divider():
    times, values, edges = divider_wave()
    cycles = toggle.judge_cycles(times, values, edges, SWING_MIN_MV)
    print(f"{len(cycles)} cycles judged, least swing {min(c.peak_mv for c in cycles):.1f} mV")
    assert len(cycles) == CYCLES and all(cycle.ok for cycle in cycles)
    assert all(cycle.sampled_mv == pytest.approx(LEVEL_MV) for cycle in cycles)
    assert [cycle.rising for cycle in cycles] == [index % 2 == 0 for index in range(CYCLES)]


def test_judge_fails_exactly_the_cycle_that_misses_its_toggle():
    times, values, edges = divider_wave(misses=(5,))
    cycles = toggle.judge_cycles(times, values, edges, SWING_MIN_MV)
    failed = [cycle.index for cycle in cycles if not cycle.ok]
    print(f"missed toggle in cycle 5, failed cycles {failed}: {cycles[5].reason}")
    assert failed == [5]
    assert "crosses 0 times" in cycles[5].reason


def test_judge_fails_a_double_toggle_and_ignores_a_glitch_inside_the_dead_band():
    times, values, edges = divider_wave(glitch=3)
    cycles = toggle.judge_cycles(times, values, edges, SWING_MIN_MV)
    assert [cycle.index for cycle in cycles if not cycle.ok] == [3]
    assert "crosses 3 times" in cycles[3].reason

    times, values, edges = divider_wave()
    position = next(index for index, moment in enumerate(times) if moment > edges[4] + 60e-12)
    times[position:position] = [edges[4] + 59e-12, edges[4] + 60e-12, edges[4] + 61e-12]
    sign = 1 if values[position - 1] > 0 else -1
    values[position:position] = [sign * 10.0, -sign * 15.0, sign * LEVEL_MV]
    cycles = toggle.judge_cycles(times, values, edges, SWING_MIN_MV)
    print("a 15 mV excursion past zero inside the dead band is not a toggle")
    assert all(cycle.ok for cycle in cycles)


def test_judge_swing_just_past_the_bound():
    for level, expected in ((SWING_MIN_MV + 0.1, True), (SWING_MIN_MV - 0.1, False)):
        times, values, edges = divider_wave(levels={7: level})
        cycles = toggle.judge_cycles(times, values, edges, SWING_MIN_MV)
        print(f"cycle 7 at {level:.1f} mV: {'passes' if cycles[7].ok else cycles[7].reason}")
        assert cycles[7].ok is expected
        assert cycles[7].sampled_mv == pytest.approx(level)
        assert all(cycle.ok for cycle in cycles if cycle.index != 7)


def test_judge_refuses_a_waveform_that_ends_early():
    times, values, edges = divider_wave()
    with pytest.raises(ToggleError, match="covers"):
        toggle.judge_cycles(times[:-3], values[:-3], edges, SWING_MIN_MV)


@pytest.mark.parametrize("delays, expected", [((20e-12, 30e-12), 30e-12), ((30e-12, 20e-12), 30e-12)])
def test_clock_to_q_takes_the_slower_direction(delays, expected):
    times, values, edges = divider_wave(delays=delays)
    delay = toggle.clock_to_q(toggle.judge_cycles(times, values, edges, SWING_MIN_MV))
    print(f"rise and fall delays {delays}: clock-to-Q {delay * 1e12:.2f} ps")
    assert delay == pytest.approx(expected, abs=0.1e-12)


def test_clock_to_q_refuses_a_failing_cycle():
    times, values, edges = divider_wave(misses=(2,))
    with pytest.raises(ToggleError, match="failing cycle"):
        toggle.clock_to_q(toggle.judge_cycles(times, values, edges, SWING_MIN_MV))


def test_sweep_rate_is_the_cycle_before_the_first_failure():
    times, values, edges = divider_wave(levels={index: 200.0 for index in range(9, CYCLES + 2)})
    cycles = toggle.judge_cycles(times, values, edges, SWING_MIN_MV)
    frequency, failed = toggle.sweep_rate("sweep", cycles, edges)
    assert failed.index == 9 and frequency == pytest.approx(1 / PERIOD)

    with pytest.raises(ToggleError, match="passes up to"):
        toggle.sweep_rate("sweep", toggle.judge_cycles(*divider_wave(), SWING_MIN_MV), edges)
    times, values, edges = divider_wave(levels={index: 200.0 for index in range(CYCLES + 2)})
    with pytest.raises(ToggleError, match="first judged cycle"):
        toggle.sweep_rate("sweep", toggle.judge_cycles(times, values, edges, SWING_MIN_MV), edges)
    print("the sweep reads the cycle before the first failure and refuses no failure or no pass")


# second estimate

def test_agreement_inside_and_just_past_the_tolerance():
    sweep = 17.5e9
    for ratio in (1.0, 1.2499, 1 / 1.2499):
        assert toggle.agreement(sweep * ratio, sweep) == pytest.approx(ratio)
    for ratio in (1.2501, 1 / 1.2501, 2.0, 0.5):
        print(f"search at {ratio:.4f} of the sweep must fail")
        with pytest.raises(ToggleError, match="ratio"):
            toggle.agreement(sweep * ratio, sweep)
    with pytest.raises(ToggleError, match="positive"):
        toggle.agreement(0.0, sweep)


# waveform file

def write(path, text):
    path.write_text(text)
    return str(path)


def good_wave(rows=12):
    return " time v(q) v(q_n)\n" + "".join(f" {index * 1e-12:e} 2.5 2.2\n" for index in range(rows))


def test_waveform_reads_q_minus_q_n_in_millivolts(tmp_path):
    times, values = toggle.read_waveform(write(tmp_path / "w.dat", good_wave()))
    assert len(times) == 12 and values[0] == pytest.approx(300.0)


@pytest.mark.parametrize("text, message", [
    (None, "no waveform"),
    ("", "header"),
    (" time v(q)\n 0 2.5\n", "header"),
    (good_wave().replace(" 2.5 2.2\n", " 2.5 abc\n", 1), "not numbers"),
    (good_wave().replace(" 2.5 2.2\n", " 2.5\n", 1), "columns"),
    (good_wave().replace(" 2.5 2.2\n", " 2.5 nan\n", 1), "not finite"),
    (good_wave() + " 0.0 2.5 2.2\n", "backwards"),
    (good_wave(rows=5), "only 5 points"),
])
def test_missing_or_garbled_waveform_fails(tmp_path, text, message):
    path = tmp_path / "w.dat"
    if text is not None:
        path.write_text(text)
    print(f"waveform case must raise {message!r}")
    with pytest.raises(ToggleError, match=message):
        toggle.read_waveform(str(path))


WAVE = "printf ' time v(q) v(q_n)\\n' > toggle.dat\nfor t in 0 1 2 3 4 5 6 7 8 9 10 11; do echo \" $t 2.5 2.2\" >> toggle.dat; done"


@pytest.mark.parametrize("body, error, message", [
    ("exit 0", NgspiceError, "not printed"),
    ("echo 'points = 12'", ToggleError, "no waveform"),
    ("echo 'points = 12'\necho ' time v(q)' > toggle.dat", ToggleError, "header"),
    ("echo 'points = 13'\n" + WAVE, ToggleError, "holds 12"),
    ("echo 'points = twelve'\n" + WAVE, NgspiceError, "not a number"),
])
def test_missing_or_garbled_ngspice_output_fails(tmp_path, monkeypatch, body, error, message):
    bin_folder = fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    bench = toggle.Bench("unused", "unused", str(tmp_path / "work"), threading.BoundedSemaphore(1), SWING_MIN_MV)
    deck = ngspice.Deck(name="toggle/fake", circuit="r1 a 0 1k", control="op", figures=("points",))
    print(f"fake ngspice must raise {message!r}")
    with pytest.raises(error, match=message):
        bench.simulate(deck)


def test_good_fake_ngspice_output_is_read(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'points = 12'\n" + WAVE)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    bench = toggle.Bench("unused", "unused", str(tmp_path / "work"), threading.BoundedSemaphore(1), SWING_MIN_MV)
    deck = ngspice.Deck(name="toggle/fake", circuit="r1 a 0 1k", control="op", figures=("points",))
    figures, times, q, q_n = bench.simulate(deck)
    assert figures == {"points": 12.0} and len(times) == 12
    assert q[0] == pytest.approx(2.5) and q_n[0] == pytest.approx(2.2)


# netlist and deck

def test_instance_follows_the_netlist_port_order(tmp_path):
    path = write(tmp_path / "n.spice", ".subckt sf_dff_1 VCC Q Q_N D D_N CLK\n+ CLK_N EN EN_N VBIAS VCAS VEE\n.ends\n")
    ports = toggle.subckt_ports(path, "sf_dff_1")
    line = toggle.instance("xdut", "sf_dff_1", ports, toggle.dut_nodes("q_n", "q", "q", "q_n", "vcc_dut"))
    assert line == "xdut vcc_dut q q_n q_n q clk clk_n en en_n vbias vcas 0 sf_dff_1"


def test_port_mismatch_or_missing_netlist_fails(tmp_path):
    path = write(tmp_path / "n.spice", ".subckt sf_dff_1 D D_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE SUB\n.ends\n")
    ports = toggle.subckt_ports(path, "sf_dff_1")
    with pytest.raises(ToggleError, match="SUB"):
        toggle.instance("xdut", "sf_dff_1", ports, toggle.dut_nodes("q_n", "q", "q", "q_n", "vcc"))
    with pytest.raises(ToggleError, match="no .subckt"):
        toggle.subckt_ports(path, "sf_lat_1")
    with pytest.raises(ToggleError, match="missing"):
        toggle.subckt_ports(str(tmp_path / "none.spice"), "sf_dff_1")


def test_pulse_clock_edges_sit_mid_rise():
    lines, edges = toggle.pulse_clock(10e9, 2.5)
    assert len(edges) == CYCLES + toggle.SETTLE + 2
    assert edges[0] == pytest.approx(50e-12 + 5e-12, rel=1e-6, abs=0) and edges[1] - edges[0] == pytest.approx(100e-12, rel=1e-6, abs=0)
    assert "pulse(2.200 2.500 5.000000e-11 1.000000e-11 1.000000e-11 4.000000e-11 1.000000e-10)" in lines[0]


def test_sweep_edges_follow_the_rising_frequency():
    _, edges = toggle.sweep_clock(2.5)
    first = 1 / (edges[1] - edges[0])
    last = 1 / (edges[-1] - edges[-2])
    print(f"sweep from {first / 1e9:.2f} to {last / 1e9:.2f} GHz in {len(edges) - 1} cycles")
    assert first == pytest.approx(toggle.SWEEP_START_HZ, rel=0.05)
    assert last == pytest.approx(toggle.SWEEP_STOP_HZ, rel=0.01)


# committed record

def record_row(value, figure="toggle_rate", netlist="build/extracted/sf_dff_1.spice"):
    return {"corner": "tt", "figure": figure, "value": value, "unit": "GHz", "run": "toggle/tt/step6",
            "netlist": netlist}


def test_record_within_and_just_past_two_percent(tmp_path):
    path = str(tmp_path / "t.csv")
    toggle.write_csv([record_row(18.0)], path)
    assert open(path).readline().startswith("# Generated by characterize/toggle.py")
    assert toggle.compare_record([record_row(18.0 * 1.0199)], path) == 1
    assert toggle.compare_record([record_row(18.0 * 0.9801)], path) == 1
    for factor in (1.0201, 0.9799):
        with pytest.raises(ToggleError, match="committed"):
            toggle.compare_record([record_row(18.0 * factor)], path)


def test_record_missing_garbled_or_from_another_netlist_fails(tmp_path):
    path = str(tmp_path / "t.csv")
    with pytest.raises(ToggleError, match="no committed table"):
        toggle.compare_record([record_row(18.0)], path)
    toggle.write_csv([record_row(18.0, netlist="cells/sf_dff_1.cdl")], path)
    with pytest.raises(ToggleError, match="comes from cells/sf_dff_1.cdl"):
        toggle.compare_record([record_row(18.0)], path)
    with pytest.raises(ToggleError, match="no row"):
        toggle.compare_record([record_row(258.0, figure="swing", netlist="cells/sf_dff_1.cdl")], path)
    write(tmp_path / "t.csv", "corner,figure,value,unit,run,netlist\ntt,toggle_rate,abc,GHz,x,cells/sf_dff_1.cdl\n")
    with pytest.raises(ToggleError, match="not a number"):
        toggle.compare_record([record_row(18.0, netlist="cells/sf_dff_1.cdl")], path)


def test_record_with_nan_or_inf_fails(tmp_path):
    path = tmp_path / "t.csv"
    for garbage in ("nan", "inf", "-inf"):
        print(f"committed value {garbage} must fail")
        write(path, f"corner,figure,value,unit,run,netlist\ntt,toggle_rate,{garbage},GHz,x,n.spice\n")
        with pytest.raises(ToggleError, match="not a finite number"):
            toggle.compare_record([record_row(18.0, netlist="n.spice")], str(path))
    toggle.write_csv([record_row(18.0)], str(path))
    for value in (math.nan, math.inf):
        with pytest.raises(ToggleError, match="not a finite number"):
            toggle.compare_record([record_row(value)], str(path))


@pytest.mark.parametrize("first, second", [(18.0, 36.0), (36.0, 18.0)])
def test_record_with_a_figure_twice_fails_in_either_order(tmp_path, first, second):
    path = str(tmp_path / "t.csv")
    toggle.write_csv([record_row(first), record_row(second)], path)
    print(f"committed toggle rate {first} then {second} GHz must fail")
    with pytest.raises(ToggleError, match="appears twice"):
        toggle.compare_record([record_row(18.0)], path)


# time-point limits

def test_time_point_limit_follows_the_asked_step():
    stop, step = 12e-9, 5e-12
    limit = toggle.point_limit(stop, step)
    print(f"{stop / step:.0f} steps of the asked size give a limit of {limit} points")
    assert limit == toggle.POINTS_MARGIN * (2400 + 2)


def test_decks_carry_their_time_point_limit(tmp_path):
    netlist = write(tmp_path / "n.spice", ".subckt sf_dff_1 D D_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE\n.ends\n")
    bias = write(tmp_path / "b.spice", ".subckt sf_bias VBIAS VCAS VCC VEE\n.ends\n")
    deck, edges = toggle.point_deck("toggle/tt/low", "tt", LOW_HZ, netlist, bias)
    step = 1 / (LOW_HZ * toggle.POINTS_PER_PERIOD)
    assert deck.points == toggle.point_limit(edges[-1], step)
    sweep, _ = toggle.sweep_deck("toggle/tt/sweep", netlist, bias)
    print(f"point run limit {deck.points}, sweep limit {sweep.points} time points")
    assert sweep.points > deck.points


def test_reference_run_steps_are_capped(tmp_path):
    netlist = write(tmp_path / "n.spice", ".subckt sf_dff_1 D D_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE\n.ends\n")
    bias = write(tmp_path / "b.spice", ".subckt sf_bias VBIAS VCAS VCC VEE\n.ends\n")
    capped, edges = toggle.point_deck("toggle/tt/low", "tt", LOW_HZ, netlist, bias, toggle.REFERENCE_STEP_S)
    step = f"{toggle.REFERENCE_STEP_S:.6e}"
    print(f"reference run at {LOW_HZ / 1e9:g} GHz asks for steps of {step} s and {capped.points} points")
    assert f"tran {step} " in capped.control and capped.control.split("\n")[3].endswith(f" 0 {step}")
    assert capped.points == toggle.point_limit(edges[-1], toggle.REFERENCE_STEP_S)

    # a cap above the period's own step leaves the step alone
    plain, _ = toggle.point_deck("toggle/tt/high", "tt", 40e9, netlist, bias, toggle.REFERENCE_STEP_S)
    assert f"tran {1 / (40e9 * toggle.POINTS_PER_PERIOD):.6e} " in plain.control


# second methods: tree current

@pytest.mark.parametrize("bounds", [(0.50, 0.52), (0.52, 0.50)])
def test_tail_inside_and_just_past_the_tolerance(bounds):
    low, high = min(bounds), max(bounds)
    assert toggle.check_tail(low * 1.0999, bounds) < 0.1
    assert toggle.check_tail(high * 0.9001, bounds) < 0.1
    for tail in (low * 1.1001, high * 0.8999, 2 * high, low / 2):
        print(f"tree current {tail:.4f} mA against the swing bench's {bounds} must fail")
        with pytest.raises(ToggleError, match="swing bench"):
            toggle.check_tail(tail, bounds)


def test_tail_catches_the_followers_left_out():
    supply, tree = 1.456, 0.518
    assert toggle.check_tail(supply / toggle.TAIL_UNITS, (tree, tree)) < 0.01
    print(f"cell current over 2 instead of {toggle.TAIL_UNITS:g} must fail")
    with pytest.raises(ToggleError, match="swing bench"):
        toggle.check_tail(supply / 2, (tree, tree))


@pytest.mark.parametrize("tail, bounds", [(math.nan, (0.5, 0.5)), (0.5, (math.nan, 0.5)), (0.5, (0.5, math.inf)),
                                          (0.0, (0.5, 0.5)), (0.5, (0.5, 0.0)), (-0.5, (-0.5, -0.5))])
def test_tail_refuses_garbage(tail, bounds):
    with pytest.raises(ToggleError, match="not a positive number"):
        toggle.check_tail(tail, bounds)


# second methods: least swing

def divider_columns(**options):
    """The ideal divider as Q and Q_N in volts about VCC - 0.15 V."""
    times, values, edges = divider_wave(**options)
    q = [2.35 + value / 2000 for value in values]
    q_n = [2.35 - value / 2000 for value in values]
    return times, values, q, q_n, edges


def point_from(times, values, q, q_n, edges):
    cycles = tuple(toggle.judge_cycles(times, values, edges, SWING_MIN_MV))
    return toggle.Point("tt", 1 / PERIOD, "toggle/tt/low", cycles, 1.456, (times, q, q_n), tuple(edges))


@pytest.mark.parametrize("levels", [{4: 280.0, 9: 300.0}, {4: 300.0, 9: 280.0}])
def test_swing_check_finds_the_least_half_period(levels):
    point = point_from(*divider_columns(levels=levels))
    second = toggle.check_swing(point)
    print(f"levels {levels}: judge {point.least_swing_mv:.1f} mV, half-periods {second:.1f} mV")
    assert second == pytest.approx(280.0) and point.least_swing_mv == pytest.approx(280.0)


@pytest.mark.parametrize("levels", [{4: 280.0, 9: 300.0}, {4: 300.0, 9: 280.0}])
def test_swing_check_catches_a_greatest_taken_for_the_least(monkeypatch, levels):
    point = point_from(*divider_columns(levels=levels))
    monkeypatch.setattr(toggle.Point, "least_swing_mv",
                        property(lambda self: max(cycle.peak_mv for cycle in self.cycles)))
    print(f"levels {levels}: a judge that keeps the greatest peak must fail")
    with pytest.raises(ToggleError, match="half-periods"):
        toggle.check_swing(point)


def test_swing_check_just_past_its_tolerance(monkeypatch):
    point = point_from(*divider_columns())
    for offset, passes in ((0.99, True), (1.01, False), (-1.01, False), (LEVEL_MV, False)):
        monkeypatch.setattr(toggle.Point, "least_swing_mv", property(lambda self, offset=offset: LEVEL_MV + offset))
        print(f"judge {offset:+.2f} mV off the waveform: {'passes' if passes else 'fails'}")
        if passes:
            assert toggle.check_swing(point) == pytest.approx(LEVEL_MV)
        else:
            with pytest.raises(ToggleError, match="half-periods"):
                toggle.check_swing(point)


def test_swing_check_refuses_a_scaled_waveform():
    times, values, q, q_n, edges = divider_columns()
    point = point_from(times, values, [value * 2 for value in q], [value * 2 for value in q_n], edges)
    print("Q and Q_N at twice their volts must fail")
    with pytest.raises(ToggleError, match="half-periods"):
        toggle.check_swing(point)


def test_swing_check_refuses_no_waveform_or_no_toggle():
    times, values, q, q_n, edges = divider_columns()
    point = point_from(times, values, q, q_n, edges)
    with pytest.raises(ToggleError, match="no waveform"):
        toggle.check_swing(toggle.Point("tt", 1e9, "x", point.cycles, 1.0))
    with pytest.raises(ToggleError, match="does not toggle"):
        toggle.lobe_swing_mv(times, q, q, edges[0], edges[-1])


# second methods: clock-to-Q against Liberty

LIBRARY = {"cell_rise": 34.0, "cell_fall": 37.0, "rise_transition": 43.0, "fall_transition": 26.0}


def test_liberty_check_inside_and_just_past_the_ratio():
    ratio = toggle.LIBERTY_RATIO
    good = {True: 43.0, False: 26.0}
    for factor in (ratio * 0.999, 1 / ratio * 1.001):
        toggle.check_liberty(37.0 * factor, good, LIBRARY)
    for factor in (ratio * 1.001, 1 / ratio * 0.999, 2.0, 0.5):
        print(f"clock-to-Q at {factor:.4f} of the Liberty's must fail")
        with pytest.raises(ToggleError, match="clock-to-Q"):
            toggle.check_liberty(37.0 * factor, good, LIBRARY)


def test_liberty_check_takes_the_slower_entry_in_either_order():
    swapped = dict(LIBRARY, cell_rise=37.0, cell_fall=34.0)
    for library in (LIBRARY, swapped):
        rows = toggle.check_liberty(31.0, {True: 43.0, False: 26.0}, library)
        assert rows[0] == ("clock-to-Q", 31.0, 37.0)


def test_liberty_check_catches_swapped_transitions_and_a_factor_of_two():
    for transitions in ({True: 26.0, False: 43.0}, {True: 86.0, False: 26.0}, {True: 43.0, False: 13.0}):
        print(f"Q transitions {transitions} must fail")
        with pytest.raises(ToggleError, match="transition"):
            toggle.check_liberty(31.0, transitions, LIBRARY)


@pytest.mark.parametrize("clock_to_q, library", [(math.nan, LIBRARY), (math.inf, LIBRARY), (0.0, LIBRARY),
                                                 (31.0, dict(LIBRARY, rise_transition=math.nan))])
def test_liberty_check_refuses_garbage(clock_to_q, library):
    with pytest.raises(ToggleError, match="not a positive number"):
        toggle.check_liberty(clock_to_q, {True: 43.0, False: 26.0}, library)


def ramp_q(rise, fall):
    """Single-ended Q of a divider with straight edges of the given 0-100 % times, and the clock edges."""
    edges = [PERIOD * 2 * (index + 1) for index in range(8)]
    times, q = [0.0], [2.2]
    level = 2.2
    for index, edge in enumerate(edges):
        target = 2.5 if level < 2.35 else 2.2
        length = rise if target > level else fall
        times += [edge + 10e-12, edge + 10e-12 + length]
        q += [level, target]
        level = target
    times.append(edges[-1] + 2 * PERIOD)
    q.append(level)
    return times, q, edges


@pytest.mark.parametrize("rise, fall", [(50e-12, 30e-12), (30e-12, 50e-12)])
def test_q_transitions_follow_each_sense(rise, fall):
    times, q, edges = ramp_q(rise, fall)
    found = toggle.q_transitions(times, q, edges)
    print(f"0-100 % edges {rise * 1e12:.0f} and {fall * 1e12:.0f} ps: 20-80 % {found[True] * 1e12:.1f} and "
          f"{found[False] * 1e12:.1f} ps")
    assert found[True] == pytest.approx(0.6 * rise) and found[False] == pytest.approx(0.6 * fall)


@pytest.mark.parametrize("rise, fall", [(50e-12, 30e-12), (30e-12, 50e-12)])
def test_q_transitions_read_the_settled_levels(rise, fall):
    times, q, edges = ramp_q(rise, fall)
    period = edges[1] - edges[0]

    # the falling clock edge lifts a low Q by 40 mV until the next rising edge
    lifted = []
    for time, value in zip(times, q):
        cycle = max((edge for edge in edges if edge <= time), default=None)
        late = cycle is not None and time - cycle > 0.5 * period
        lifted.append(value + 0.04 if late and value < 2.35 else value)
    late_times = sorted(set(times) | {edge + 0.5 * period for edge in edges})
    late_q = [toggle.value_at(times, lifted, time) if time not in times else lifted[times.index(time)]
              for time in late_times]
    found = toggle.q_transitions(late_times, late_q, edges)
    print(f"with the lift: 20-80 % {found[True] * 1e12:.1f} and {found[False] * 1e12:.1f} ps")
    assert found[True] == pytest.approx(0.6 * rise) and found[False] == pytest.approx(0.6 * fall)


def test_q_transitions_need_four_edges():
    times, q, edges = ramp_q(50e-12, 30e-12)
    with pytest.raises(ToggleError, match="four clock edges"):
        toggle.q_transitions(times, q, edges[:3])


def test_q_transitions_refuse_a_flat_q():
    times, q, edges = ramp_q(50e-12, 30e-12)
    with pytest.raises(ToggleError, match="does not pass"):
        toggle.q_transitions(times, [2.5] * len(q), edges)


LIBERTY_TEXT = """library (nokit) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("3, 10, 60");
    index_2 ("1, 10, 60");
  }
  cell (sf_dff_1) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template) { values ("1, 2, 3", "4, 34.5, 6", "7, 8, 9"); }
        rise_transition (delay_template) { values ("1, 2, 3", "4, 43.2, 6", "7, 8, 9"); }
        cell_fall (delay_template) { values ("1, 2, 3", "4, 37.6, 6", "7, 8, 9"); }
        fall_transition (delay_template) { values ("1, 2, 3", "4, 25.7, 6", "7, 8, 9"); }
      }
    }
  }
}
"""


def test_liberty_entry_is_read_at_10_ps_and_10_ff(tmp_path):
    path = write(tmp_path / "t.lib", LIBERTY_TEXT)
    found = toggle.liberty_q(path)
    print(f"entry read: {found}")
    assert found == {"cell_rise": 34.5, "cell_fall": 37.6, "rise_transition": 43.2, "fall_transition": 25.7}


@pytest.mark.parametrize("text, message", [
    (None, "no such Liberty file"),
    (LIBERTY_TEXT.replace("sf_dff_1", "sf_lat_1"), "no single rising_edge arc"),
    (LIBERTY_TEXT.replace("rising_edge", "falling_edge"), "no single rising_edge arc"),
    (LIBERTY_TEXT.replace("        fall_transition (delay_template) { values (\"1, 2, 3\", \"4, 25.7, 6\", \"7, 8, 9\"); }\n", ""),
     "0 fall_transition"),
    (LIBERTY_TEXT.replace('"3, 10, 60"', '"3, 12, 60"'), "no entry at 10"),
    (LIBERTY_TEXT.replace("34.5", "abc"), "not a list of numbers"),
    (LIBERTY_TEXT[:-3], "expected"),
])
def test_missing_or_garbled_liberty_fails(tmp_path, text, message):
    path = tmp_path / "t.lib"
    if text is not None:
        path.write_text(text)
    print(f"Liberty case must raise {message!r}")
    with pytest.raises(ToggleError, match=message):
        toggle.liberty_q(str(path))


def test_main_refuses_a_missing_limits_or_liberty_file(tmp_path):
    for cell in ("sf_dff_1", "sf_bias"):
        write(tmp_path / f"{cell}.spice", f".subckt {cell}\n.ends\n")
    common = ["--netlist", str(tmp_path / "sf_dff_1.spice"), "--bias", str(tmp_path / "sf_bias.spice"),
              "--work", str(tmp_path / "work"), "--record", "none"]
    assert toggle.main(common + ["--limits", str(tmp_path / "none.toml")]) == 1
    assert toggle.main(common + ["--liberty", str(tmp_path / "none.lib")]) == 1
