# Hook-up study of sf_bias

import math
import os

import pytest

from characterize import hookup, limits, ngspice
from characterize.hookup import EVENT, HookupError, Event
from characterize.ngspice import NgspiceError
from support import fake_ngspice

BAND = limits.band()
BAND_MV = (BAND[0] * 1e3, BAND[1] * 1e3)
TAILS = (limits.bound("tail_min"), limits.bound("tail_max"))
VDD = 2.5
FINAL_UA = 500.0
TAU = 5e-9
END = 200e-9


def write(path, text):
    path.write_text(text)
    return str(path)


def event_wave(step=0.1e-9, end=END, tau=TAU, final=FINAL_UA, dip=0.02, swing=0.30, swing_dip=0.02,
               flip=False, wake=True, tail_drift=0.0, lose=False):
    """An ideal wake event: VBIAS and VCAS dip at EVENT and recover, the woken trees rise with TAU."""
    columns = {name: [] for name in ["time"] + hookup.WAVE_VECTORS}
    count = int(round(end / step)) + 1
    for index in range(count):
        when = index * step
        after = max(0.0, when - EVENT)
        recovery = math.exp(-after / 2e-9) if when > EVENT else 0.0
        columns["time"].append(when)
        columns["v(vbias)"].append(0.76 - dip * recovery)
        columns["v(vcas)"].append(1.18 - 2 * dip * recovery)
        columns["v(vcc)"].append(VDD)
        high, low = VDD, VDD - swing + swing_dip * recovery
        state = flip != (lose and when > EVENT + 1e-9)
        columns["v(q_run0)"].append(low if state else high)
        columns["v(q_n_run0)"].append(high if state else low)
        on = when >= EVENT + 50e-12
        columns["v(en_switch)"].append((1.2 if on else 0.0) if wake else (0.0 if on else 1.2))
        columns["v(en_n_switch)"].append((0.0 if on else 1.2) if wake else (1.2 if on else 0.0))
        current = final * (1 - math.exp(-after / tau)) if when > EVENT else 0.0
        current += tail_drift * when / end
        columns["tree_master"].append(current)
        columns["tree_slave"].append(current)
    return columns


def wave_text(columns):
    names = list(columns)
    lines = [" " + " ".join(names)]
    for index in range(len(columns["time"])):
        lines.append(" " + " ".join(f"{columns[name][index]:.9e}" for name in names))
    return "\n".join(lines) + "\n"


# waveform reading

def test_wave_reads_every_vector(tmp_path):
    wave = hookup.read_wave(write(tmp_path / "wave.txt", wave_text(event_wave(step=1e-9))))
    assert len(wave["time"]) == 201 and wave["v(vcc)"][0] == pytest.approx(VDD)


GOOD = wave_text(event_wave(step=1e-9))


@pytest.mark.parametrize("text, message", [
    (None, "no waveform"),
    ("", "empty"),
    (GOOD.replace("time", "when", 1), "header"),
    (GOOD.replace("v(vcas)", "v(vcasx)", 1), "no vector v\\(vcas\\)"),
    (GOOD.replace("\n", "\n 1.0\n", 2).replace("\n 1.0\n", "\n", 1), "values under"),
    (GOOD.replace("2.500000000e+00", "abc", 1), "not numbers"),
    (GOOD.replace("2.500000000e+00", "nan", 1), "not finite"),
    ("\n".join(GOOD.splitlines()[:20]) + "\n", "fewer than"),
    (GOOD + GOOD.splitlines()[5] + "\n", "runs backwards|does not rise"),
])
def test_missing_or_garbled_wave_fails(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    if text is not None:
        path.write_text(text)
    print(f"waveform case must raise {message!r}")
    with pytest.raises(HookupError, match=message):
        hookup.read_wave(path)


def test_wave_shorter_than_the_printed_points_fails(tmp_path):
    (tmp_path / "run").mkdir()
    write(tmp_path / "run" / "wave.txt", GOOD)
    assert len(hookup.load_wave(tmp_path, "run", {"points": 201.0})["time"]) == 201
    with pytest.raises(HookupError, match="printed 202"):
        hookup.load_wave(tmp_path, "run", {"points": 202.0})


WAVE = ("printf ' time v(vbias)\\n' > wave.txt\n"
        "for t in $(seq 0 59); do echo \" $t 0.76\" >> wave.txt; done")


@pytest.mark.parametrize("body, error, message", [
    ("exit 0", NgspiceError, "not printed"),
    ("echo 'points = sixty'\n" + WAVE, NgspiceError, "not a number"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\necho 'points = 60'\n" + WAVE, NgspiceError, "Timestep"),
    ("echo 'points = 60'", HookupError, "no waveform"),
    ("echo 'points = 61'\n" + WAVE, HookupError, "printed 61"),
])
def test_missing_or_garbled_ngspice_output_fails(tmp_path, monkeypatch, body, error, message):
    bin_folder = fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    deck = ngspice.Deck(name="hookup/fake", circuit="r1 a 0 1k", control="op", figures=("points",))
    print(f"fake ngspice must raise {message!r}")
    with pytest.raises(error, match=message):
        figures = ngspice.run_many([deck], str(tmp_path / "work"), workers=1)[deck.name]
        hookup.load_wave(tmp_path / "work", deck.name, figures, ["v(vbias)"])


def test_measure_only_refuses_a_missing_or_changed_run(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'points = 60'\n" + WAVE)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    deck = ngspice.Deck(name="hookup/fake", circuit="r1 a 0 1k", control="op", figures=("points",))
    with pytest.raises(HookupError, match="no earlier run"):
        hookup.saved_figures(tmp_path / "work", deck)
    ngspice.run_many([deck], str(tmp_path / "work"), workers=1)
    assert hookup.saved_figures(tmp_path / "work", deck) == {"points": 60.0}
    changed = ngspice.Deck(name="hookup/fake", circuit="r1 a 0 2k", control="op", figures=("points",))
    with pytest.raises(HookupError, match="another deck"):
        hookup.saved_figures(tmp_path / "work", changed)


# levels and times

def test_settled_level_just_past_its_limit():
    times = [index * 1e-9 for index in range(11)]
    values = [1.0] * 10 + [1.0 + 0.5e-3]
    assert hookup.settled(times, values, 0, 10e-9, 0.5e-3, "level") == pytest.approx(1.0, abs=1e-4)
    with pytest.raises(HookupError, match="still moving"):
        hookup.settled(times, values, 0, 10e-9, 0.49e-3, "level")
    with pytest.raises(HookupError, match="fewer than two"):
        hookup.settled(times, values, 20e-9, 30e-9, 1.0, "level")


def test_crossing_is_found_or_fails():
    times, values = [0.0, 1.0, 2.0], [0.0, 0.0, 1.2]
    assert hookup.crossing(times, values, 0.6, 0.0, "EN") == pytest.approx(1.5)
    with pytest.raises(HookupError, match="never crosses"):
        hookup.crossing(times, [0.0, 0.0, 0.5], 0.6, 0.0, "EN")


def test_wake_time_of_an_exponential():
    wave = event_wave()
    found, final = hookup.wake_time(wave["time"], wave["tree_master"], EVENT, "tree")
    assert final == pytest.approx(FINAL_UA, rel=1e-6)
    assert found == pytest.approx(TAU * math.log(1 / hookup.WAKE_SHARE), abs=0.2e-9)


def test_wake_time_just_past_the_two_percent_band():
    times = [index * 1e-9 for index in range(100)]
    final = 500.0
    for share, expected in ((0.0201, 39e-9), (0.0199, 38e-9)):
        current = [0.0] * 20 + [final * 0.5] * 19 + [final * (1 - share)] + [final] * 60
        found, _ = hookup.wake_time(times, current, 19.5e-9, "tree")
        assert found == pytest.approx(expected - 19.5e-9), share


@pytest.mark.parametrize("kind, message", [
    ("unsettled", "still moving"),
    ("asleep", "did not wake"),
    ("flat", "no wake was seen"),
])
def test_wake_time_that_cannot_be_measured_fails(kind, message):
    times = [index * 1e-9 for index in range(100)]
    if kind == "unsettled":
        current = [0.0] * 20 + [500.0 + index for index in range(80)]
    elif kind == "asleep":
        current = [0.0] * 100
        current[50] = 10.0
    else:
        current = [500.0] * 100
    with pytest.raises(HookupError, match=message):
        hookup.wake_time(times, current, 19.5e-9, "tree", floor=0.1 * TAILS[0])


@pytest.mark.parametrize("values, expected", [([3e-9, 7e-9], 7e-9), ([7e-9, 3e-9], 7e-9)])
def test_later_of_two_trees_in_either_order(values, expected):
    assert hookup.later(values, "wake") == expected


def test_later_refuses_a_missing_time():
    with pytest.raises(HookupError, match="not all numbers"):
        hookup.later([3e-9, None], "wake")
    with pytest.raises(HookupError, match="not all numbers"):
        hookup.later([3e-9, math.nan], "wake")


# events

def test_event_figures_of_an_ideal_wake():
    event = hookup.measure_event(event_wave(), "wake", "ideal", TAILS[0])
    assert event.vbias == pytest.approx(0.76) and event.vcas == pytest.approx(1.18)
    first = math.exp(-0.1e-9 / 2e-9)
    assert event.vbias_dip == pytest.approx(20.0 * first) and event.vcas_dip == pytest.approx(40.0 * first)
    assert event.vbias_rise == pytest.approx(0.0, abs=1e-6)
    assert event.swing_min == pytest.approx(300.0 - 20.0 * first) and event.swing_max == pytest.approx(300.0)
    assert event.wake == pytest.approx(TAU * math.log(50) - 50e-12, abs=0.2e-9)
    assert event.tree == pytest.approx(FINAL_UA)


def test_event_finds_the_low_output_of_either_state():
    first = hookup.measure_event(event_wave(flip=False), "wake", "q high", TAILS[0])
    second = hookup.measure_event(event_wave(flip=True), "wake", "q low", TAILS[0])
    assert first.swing_min == pytest.approx(second.swing_min) == pytest.approx(300.0 - 20.0 * math.exp(-0.05))


@pytest.mark.parametrize("flip", [False, True])
def test_event_sees_a_running_cell_lose_its_bit_in_either_state(flip):
    assert hookup.measure_event(event_wave(flip=flip), "wake", "kept", TAILS[0]).kept
    assert not hookup.measure_event(event_wave(flip=flip, lose=True), "wake", "lost", TAILS[0]).kept


def test_sleep_event_has_no_wake_time():
    event = hookup.measure_event(event_wave(wake=False), "sleep", "sleep", TAILS[0])
    assert event.wake is None and event.tree is None


@pytest.mark.parametrize("change, message", [
    (dict(swing=0.1), "holds no bit"),
    (dict(tail_drift=50.0), "still moving"),
    (dict(tau=100e-9), "still moving"),
    (dict(final=0.02 * TAILS[0]), "did not wake"),
])
def test_event_that_cannot_be_measured_fails(change, message):
    with pytest.raises(HookupError, match=message):
        hookup.measure_event(event_wave(**change), "wake", "bad", TAILS[0])


def test_event_with_a_moving_bias_before_it_fails():
    wave = event_wave()
    wave["v(vbias)"] = [value + (1e-3 if when < EVENT - 4e-9 else 0.0) for when, value in
                        zip(wave["time"], wave["v(vbias)"])]
    with pytest.raises(HookupError, match="VBIAS before the event"):
        hookup.measure_event(wave, "wake", "moving", TAILS[0])


# judging

def test_band_just_past_each_bound():
    low, high = BAND_MV
    assert hookup.in_band(low, high, BAND_MV)
    assert not hookup.in_band(low - 0.01, high, BAND_MV)
    assert not hookup.in_band(low, high + 0.01, BAND_MV)


def test_event_row_judges_the_running_swing_just_past_the_floor():
    for least, verdict in ((BAND_MV[0] + 0.01, "yes"), (BAND_MV[0] - 0.01, "no")):
        event = Event(0.76, 1.18, 20.0, 0.0, 40.0, least, 300.0, wake=10e-9, tree=500.0)
        row = hookup.event_row("wake", "together", 1, 4, 0.0, event, BAND, "run")
        assert row["in_band"] == verdict and row["wake_ns"] == pytest.approx(10.0) and row["bit_kept"] == "yes"


@pytest.mark.parametrize("passed, expected", [
    ({1: True, 8: True, 32: True}, 32),
    ({1: True, 8: True, 32: False}, 8),
    ({1: False, 8: True, 32: True}, 0),
    ({32: True, 8: False, 1: True}, 1),
])
def test_largest_group_stops_at_the_first_miss(passed, expected):
    assert hookup.largest_group(passed) == expected


def test_largest_group_needs_runs():
    with pytest.raises(HookupError, match="no wake runs"):
        hookup.largest_group({})


def event(swing_min, vbias_dip):
    return Event(0.76, 1.18, vbias_dip, 0.0, 40.0, swing_min, 300.0)


@pytest.mark.parametrize("first, second, expected", [
    (("make", event(250.0, 20.0)), ("break", event(280.0, 20.0)), "make"),
    (("break", event(280.0, 20.0)), ("make", event(250.0, 20.0)), "make"),
    (("make", event(280.0, 30.0)), ("break", event(280.0, 20.0)), "make"),
    (("break", event(280.0, 20.0)), ("make", event(280.0, 30.0)), "make"),
])
def test_worse_order_in_either_order(first, second, expected):
    assert hookup.worse_order(first, second) == expected


def test_worse_order_refuses_a_tie():
    with pytest.raises(HookupError, match="same figures"):
        hookup.worse_order(("make", event(280.0, 20.0)), ("break", event(280.0, 20.0)))


def fanout(tree, swing, vbias=0.76):
    return {"v(vbias)": vbias, "v(vcas)": 1.18, "tree": tree, "swing": swing}


def test_fanout_rows_just_past_the_tree_current_bounds():
    corner = hookup.Corner("tt", "tt", 2.5, 27.0)
    found = {1: fanout(500.0, 300.0), 8: fanout(TAILS[0] - 0.01, 300.0), 32: fanout(TAILS[0], 300.0),
             64: fanout(TAILS[1] + 0.01, 300.0)}
    rows = {row["cells"]: row for row in hookup.fanout_rows(corner, found, BAND, TAILS)}
    assert [rows[count]["in_band"] for count in (1, 8, 32, 64)] == ["yes", "no", "yes", "no"]
    assert rows[8]["tree_shift_pct"] == pytest.approx((TAILS[0] - 0.01) / 500.0 * 100 - 100)
    assert rows[1]["tree_shift_pct"] == rows[1]["vbias_dip_mv"] == ""


def test_fanout_rows_just_past_the_swing_band():
    corner = hookup.Corner("tt", "tt", 2.5, 27.0)
    found = {1: fanout(500.0, BAND_MV[0]), 8: fanout(500.0, BAND_MV[0] - 0.01),
             32: fanout(500.0, BAND_MV[1] + 0.01)}
    rows = {row["cells"]: row for row in hookup.fanout_rows(corner, found, BAND, TAILS)}
    assert [rows[count]["in_band"] for count in (1, 8, 32)] == ["yes", "no", "no"]


def test_fanout_needs_the_one_cell_run():
    corner = hookup.Corner("tt", "tt", 2.5, 27.0)
    with pytest.raises(HookupError, match="one-cell run"):
        hookup.fanout_rows(corner, {8: fanout(500.0, 300.0)}, BAND, TAILS)


def fanout_wave(q=2.5, q_n=2.2, drift=0.0, master=500.0, slave=510.0):
    times = [index * 10e-12 for index in range(301)]
    return {"time": times, "v(vbias)": [0.76] * 301, "v(vcas)": [1.18] * 301, "v(vcc)": [2.5] * 301,
            "v(q_on0)": [q] * 301, "v(q_n_on0)": [q_n] * 301,
            "tree_master": [master + drift * index for index in range(301)], "tree_slave": [slave] * 301}


@pytest.mark.parametrize("master, slave", [(500.0, 510.0), (510.0, 500.0)])
def test_fanout_takes_the_lower_tree_and_the_low_output(master, slave):
    figures = hookup.measure_fanout(fanout_wave(master=master, slave=slave), "fanout")
    assert figures["tree"] == pytest.approx(500.0) and figures["swing"] == pytest.approx(300.0)
    figures = hookup.measure_fanout(fanout_wave(q=2.2, q_n=2.5), "fanout")
    assert figures["swing"] == pytest.approx(300.0)


def test_fanout_that_cannot_be_measured_fails():
    with pytest.raises(HookupError, match="holds no bit"):
        hookup.measure_fanout(fanout_wave(q=2.35, q_n=2.35), "fanout")
    with pytest.raises(HookupError, match="still moving"):
        hookup.measure_fanout(fanout_wave(drift=0.02), "fanout")


# decks and inputs

@pytest.mark.parametrize("order, overlap", [
    ("together", 0.0), ("wake_en_n_first", 0.0), ("wake_en_first", hookup.SKEW),
    ("sleep_en_first", 0.0), ("sleep_en_n_first", hookup.SKEW),
])
def test_enable_orders_and_their_overlap(order, overlap):
    lines, found = hookup.enable_sources(order)
    assert found == overlap
    en, en_n = lines
    assert en.startswith("ven_switch en_switch 0 pwl(") and en_n.startswith("ven_n_switch en_n_switch 0 pwl(")


def test_ports_follow_the_subckt_line(tmp_path):
    path = write(tmp_path / "n.spice", "* x\n.subckt sf_dff_1 D D_N CLK CLK_N EN EN_N\n+ VBIAS VCAS Q Q_N VCC VEE\n"
                 "X1 a b c\n.ends\n")
    ports = hookup.subckt_ports(path, "sf_dff_1")
    assert ports == ["D", "D_N", "CLK", "CLK_N", "EN", "EN_N", "VBIAS", "VCAS", "Q", "Q_N", "VCC", "VEE"]
    line = hookup.instance("xbias", "sf_bias", ["VCC", "VBIAS", "VEE", "VCAS"],
                           {"VBIAS": "vbias", "VCAS": "vcas", "VCC": "vcc", "VEE": "0"})
    assert line == "xbias vcc vbias 0 vcas sf_bias"


def test_ports_missing_or_unknown_fail(tmp_path):
    path = write(tmp_path / "n.spice", ".subckt sf_bias VBIAS VCAS VCC VEE SUB\n.ends\n")
    with pytest.raises(HookupError, match="SUB"):
        hookup.instance("xbias", "sf_bias", hookup.subckt_ports(path, "sf_bias"),
                        {"VBIAS": "vbias", "VCAS": "vcas", "VCC": "vcc", "VEE": "0"})
    with pytest.raises(HookupError, match="no .subckt"):
        hookup.subckt_ports(path, "sf_dff_1")
    with pytest.raises(HookupError, match="missing"):
        hookup.subckt_ports(str(tmp_path / "none.spice"), "sf_bias")


def test_corners_come_from_the_limits_file(tmp_path):
    corners = {corner.name: corner for corner in hookup.read_corners()}
    assert corners["tt"].vdd == 2.5 and corners["ss"].temp == 125.0 and corners["ss"].process == "ss"
    path = write(tmp_path / "limits.toml", '[[corner]]\nname = "tt"\nvdd = "high"\ntemp = 27\n')
    with pytest.raises(HookupError, match="no numeric"):
        hookup.read_corners(["tt"], path)
    with pytest.raises(HookupError, match="no corner ss"):
        hookup.read_corners(["ss"], path)
    with pytest.raises(HookupError, match="no limits file"):
        hookup.read_corners(["tt"], str(tmp_path / "none.toml"))


def test_decks_hold_every_cell_and_the_held_bits(tmp_path):
    corner = hookup.Corner("ss", "ss", 2.375, 125.0)
    netlists = {"sf_bias": "build/extracted/sf_bias.spice", "sf_dff_1": "build/extracted/sf_dff_1.spice"}
    ports = {"sf_bias": ["VBIAS", "VCAS", "VCC", "VEE"],
             "sf_dff_1": ["D", "D_N", "CLK", "CLK_N", "EN", "EN_N", "VBIAS", "VCAS", "Q", "Q_N", "VCC", "VEE"]}
    deck, overlap = hookup.event_deck(corner, "wake_en_first", 3, 2, netlists, ports)
    lines = deck.circuit.splitlines()
    assert sum(line.endswith(" sf_dff_1") for line in lines) == 5 and overlap == hookup.SKEW
    assert ".ic v(xrun0.m)=2.375 v(xrun0.m_n)=2.075 v(xrun1.m)=2.375 v(xrun1.m_n)=2.075" in lines
    assert not any(line.startswith((".ic", ".nodeset")) and "xswitch" in line for line in lines)
    assert f"tran {hookup.PRINT_STEP:.3e} {hookup.LENGTH['ss']:.6e} 0 {hookup.MAX_STEP:.3e}" in deck.control


def test_main_refuses_too_many_workers(capsys):
    assert hookup.main(["--workers", str(hookup.MAX_WORKERS + 1)]) == 1
    assert "workers" in capsys.readouterr().err


# repeat of a collapsed time step

STEP_DECK = ngspice.Deck(name="hookup/fake", circuit="r1 a 0 1k",
                         control=f"tran 1e-10 3e-7 0 {hookup.MAX_STEP:.3e}\nprint points", figures=("points",))
COLLAPSE = (f"if grep -q ' 0 {hookup.RETRY_STEP:.3e}' deck.sp; then echo 'points = 60'; exit 0; fi\n"
            "echo 'doAnalyses: TRAN:  Timestep too small; time = 2.16e-08' >&2\n"
            "echo 'Error: incomplete or empty netlist' >&2\nexit 1")


def test_repeat_takes_the_finer_step_and_a_name_of_its_own():
    again = hookup.retried(STEP_DECK)
    assert again.name == "hookup/fake" + hookup.RETRY_SUFFIX and again.circuit == STEP_DECK.circuit
    assert f" 0 {hookup.RETRY_STEP:.3e}" in again.control and f" 0 {hookup.MAX_STEP:.3e}" not in again.control
    with pytest.raises(HookupError, match="no single transient"):
        hookup.retried(ngspice.Deck(name="hookup/op", circuit="r1 a 0 1k", control="op", figures=("points",)))


def test_collapsed_step_is_repeated_once(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", COLLAPSE)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    figures, name = hookup.run_one(STEP_DECK, str(tmp_path / "work"))
    assert figures == {"points": 60.0} and name.endswith(hookup.RETRY_SUFFIX)
    assert hookup.earlier_run(str(tmp_path / "work"), STEP_DECK) == (figures, name)


COLLAPSE_TWICE = (f"if grep -q ' 0 {hookup.RETRIES[1][0]:.3e}' deck.sp; then echo 'points = 60'; exit 0; fi\n"
                  "echo 'doAnalyses: TRAN:  Timestep too small; time = 2.01e-08' >&2\n"
                  "echo 'Error: incomplete or empty netlist' >&2\nexit 1")


def test_second_collapse_takes_the_finest_step(tmp_path, monkeypatch):
    bin_folder = fake_ngspice(tmp_path / "bin", COLLAPSE_TWICE)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    figures, name = hookup.run_one(STEP_DECK, str(tmp_path / "work"))
    print(f"collapsed at {hookup.MAX_STEP:.1e} and {hookup.RETRY_STEP:.1e} s, ran as {name}")
    assert figures == {"points": 60.0} and name == "hookup/fake" + hookup.RETRIES[1][1]
    assert f" 0 {hookup.RETRIES[1][0]:.3e}" in hookup.retried(STEP_DECK, 1).control
    assert hookup.earlier_run(str(tmp_path / "work"), STEP_DECK) == (figures, name)


@pytest.mark.parametrize("body, message", [
    ("echo 'Error: no such model' >&2\nexit 1", "no such model"),
    ("echo 'doAnalyses: TRAN:  Timestep too small' >&2\nexit 1", "exited with 1"),
])
def test_other_failures_or_a_second_collapse_fail(tmp_path, monkeypatch, body, message):
    bin_folder = fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    with pytest.raises(NgspiceError, match=message):
        hookup.run_one(STEP_DECK, str(tmp_path / "work"))
    assert not (tmp_path / "work" / "hookup" / "fake_fine").exists() or "Timestep" in body


def test_table_names_its_generator_and_the_wake_limit(tmp_path):
    rows = [{"case": "wake", "corner": "ss", "cells": count, "in_band": verdict}
            for count, verdict in ((1, "yes"), (2, "no"), (4, "yes"))]
    rows += hookup.summary_rows(rows, {"ss": ["wake_en_first"]})
    assert rows[3] == {"case": "wake_limit", "corner": "ss", "cells": 1, "running": hookup.RUNNING}
    assert rows[4]["order"] == "wake_en_first"
    path = tmp_path / "hookup.csv"
    hookup.write_csv(rows, path, {"sf_bias": "a.spice", "sf_dff_1": "b.spice"})
    first, header = path.read_text().splitlines()[:2]
    assert first.startswith("# Generated by characterize/hookup.py (make hookup)") and header.startswith("case,corner")


def test_a_wake_limit_of_no_cells_is_reported():
    rows = [{"case": "wake", "corner": "ss", "cells": count, "in_band": verdict}
            for count, verdict in ((1, "no"), (2, "no"))]
    rows += hookup.summary_rows(rows, {"ss": ["sleep_en_first"]})
    lines = [hookup.summary_line(row) for row in rows[2:]]
    print("\n".join(lines))
    assert lines == ["hookup: ss wake_limit: 0 cells", "hookup: ss worse_order: sleep_en_first"]
