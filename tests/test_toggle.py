# Toggle-rate bench

import math
import os
import threading

import pytest

from characterize import ngspice, toggle
from characterize.ngspice import NgspiceError
from characterize.toggle import CYCLES, HIGH_HZ, LOW_HZ, STEPS, SWING_MIN_MV, ToggleError
from support import fake_ngspice

PERIOD = 100e-12
LEVEL_MV = 290.0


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
    cycles = toggle.judge_cycles(times, values, edges)
    print(f"{len(cycles)} cycles judged, least swing {min(c.peak_mv for c in cycles):.1f} mV")
    assert len(cycles) == CYCLES and all(cycle.ok for cycle in cycles)
    assert all(cycle.sampled_mv == pytest.approx(LEVEL_MV) for cycle in cycles)
    assert [cycle.rising for cycle in cycles] == [index % 2 == 0 for index in range(CYCLES)]


def test_judge_fails_exactly_the_cycle_that_misses_its_toggle():
    times, values, edges = divider_wave(misses=(5,))
    cycles = toggle.judge_cycles(times, values, edges)
    failed = [cycle.index for cycle in cycles if not cycle.ok]
    print(f"missed toggle in cycle 5, failed cycles {failed}: {cycles[5].reason}")
    assert failed == [5]
    assert "crosses 0 times" in cycles[5].reason


def test_judge_fails_a_double_toggle_and_ignores_a_glitch_inside_the_dead_band():
    times, values, edges = divider_wave(glitch=3)
    cycles = toggle.judge_cycles(times, values, edges)
    assert [cycle.index for cycle in cycles if not cycle.ok] == [3]
    assert "crosses 3 times" in cycles[3].reason

    times, values, edges = divider_wave()
    position = next(index for index, moment in enumerate(times) if moment > edges[4] + 60e-12)
    times[position:position] = [edges[4] + 59e-12, edges[4] + 60e-12, edges[4] + 61e-12]
    sign = 1 if values[position - 1] > 0 else -1
    values[position:position] = [sign * 10.0, -sign * 15.0, sign * LEVEL_MV]
    cycles = toggle.judge_cycles(times, values, edges)
    print("a 15 mV excursion past zero inside the dead band is not a toggle")
    assert all(cycle.ok for cycle in cycles)


def test_judge_swing_just_past_the_bound():
    for level, expected in ((SWING_MIN_MV + 0.1, True), (SWING_MIN_MV - 0.1, False)):
        times, values, edges = divider_wave(levels={7: level})
        cycles = toggle.judge_cycles(times, values, edges)
        print(f"cycle 7 at {level:.1f} mV: {'passes' if cycles[7].ok else cycles[7].reason}")
        assert cycles[7].ok is expected
        assert cycles[7].sampled_mv == pytest.approx(level)
        assert all(cycle.ok for cycle in cycles if cycle.index != 7)


def test_judge_refuses_a_waveform_that_ends_early():
    times, values, edges = divider_wave()
    with pytest.raises(ToggleError, match="covers"):
        toggle.judge_cycles(times[:-3], values[:-3], edges)


@pytest.mark.parametrize("delays, expected", [((20e-12, 30e-12), 30e-12), ((30e-12, 20e-12), 30e-12)])
def test_clock_to_q_takes_the_slower_direction(delays, expected):
    times, values, edges = divider_wave(delays=delays)
    delay = toggle.clock_to_q(toggle.judge_cycles(times, values, edges))
    print(f"rise and fall delays {delays}: clock-to-Q {delay * 1e12:.2f} ps")
    assert delay == pytest.approx(expected, abs=0.1e-12)


def test_clock_to_q_refuses_a_failing_cycle():
    times, values, edges = divider_wave(misses=(2,))
    with pytest.raises(ToggleError, match="failing cycle"):
        toggle.clock_to_q(toggle.judge_cycles(times, values, edges))


def test_sweep_rate_is_the_cycle_before_the_first_failure():
    times, values, edges = divider_wave(levels={index: 200.0 for index in range(9, CYCLES + 2)})
    cycles = toggle.judge_cycles(times, values, edges)
    frequency, failed = toggle.sweep_rate("sweep", cycles, edges)
    assert failed.index == 9 and frequency == pytest.approx(1 / PERIOD)

    with pytest.raises(ToggleError, match="passes up to"):
        toggle.sweep_rate("sweep", toggle.judge_cycles(*divider_wave()), edges)
    times, values, edges = divider_wave(levels={index: 200.0 for index in range(CYCLES + 2)})
    with pytest.raises(ToggleError, match="first judged cycle"):
        toggle.sweep_rate("sweep", toggle.judge_cycles(times, values, edges), edges)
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
    bench = toggle.Bench("unused", "unused", str(tmp_path / "work"), threading.BoundedSemaphore(1))
    deck = ngspice.Deck(name="toggle/fake", circuit="r1 a 0 1k", control="op", figures=("points",))
    print(f"fake ngspice must raise {message!r}")
    with pytest.raises(error, match=message):
        bench.simulate(deck)


def test_good_fake_ngspice_output_is_read(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'points = 12'\n" + WAVE)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    bench = toggle.Bench("unused", "unused", str(tmp_path / "work"), threading.BoundedSemaphore(1))
    deck = ngspice.Deck(name="toggle/fake", circuit="r1 a 0 1k", control="op", figures=("points",))
    figures, times, values = bench.simulate(deck)
    assert figures == {"points": 12.0} and len(times) == 12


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
    assert edges[0] == pytest.approx(50e-12 + 5e-12) and edges[1] - edges[0] == pytest.approx(100e-12)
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
