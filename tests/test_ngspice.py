# ngspice runner

import os

import pytest

from characterize import ngspice
from characterize.ngspice import Deck, NgspiceError
from support import fake_ngspice

DIVIDER = """v1 top 0 1
r1 top mid 1k
r2 mid 0 {lower}
"""


def divider(name, lower="1k", control=None, figures=("vmid",), timeout=30):
    control = control or "op\nlet vmid = v(mid)\nprint vmid"
    return Deck(name=name, circuit=DIVIDER.format(lower=lower), control=control,
                figures=figures, timeout=timeout)


def expect_failure(kind, deck, work, **options):
    with pytest.raises(NgspiceError) as caught:
        ngspice.run(deck, work, **options)
    print(f"  raised {caught.value.kind}: {caught.value}")
    assert caught.value.kind == kind
    return caught.value


def test_divider_returns_its_figure(tmp_path):
    print("check: a 1k/1k divider prints vmid = 0.5")
    figures = ngspice.run(divider("runner/good"), tmp_path)
    assert figures == {"vmid": pytest.approx(0.5, abs=1e-9)}

    print("check: the run folder holds the deck, the kit's .spiceinit and one-thread setting")
    folder = tmp_path / "runner" / "good"
    assert (folder / ".spiceinit").is_file()
    text = (folder / "deck.sp").read_text()
    assert text.startswith("* runner/good\n")
    assert f"\n.control\nset num_threads=1\nstop after {ngspice.POINTS}\n" in text


def test_model_lines_name_the_kit_sections():
    print("check: the corner helper names the kit's .LIB sections")
    expected = {
        "tt": ["mos_tt", "hbt_typ", "res_typ", "cap_typ"],
        "ss": ["mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"],
        "ff": ["mos_ff", "hbt_bcs", "res_bcs", "cap_bcs"],
    }
    for corner, sections in expected.items():
        lines = ngspice.model_lines(corner)
        print(f"  {corner}: {' '.join(line.split()[-1] for line in lines)}")
        assert [line.split()[-1] for line in lines] == sections
        for line in lines:
            assert line.startswith(".lib /") and os.path.isfile(line.split()[1])


def test_unknown_corner_and_missing_kit(tmp_path, monkeypatch):
    print("check: an unknown corner and a missing kit raise")
    with pytest.raises(NgspiceError):
        ngspice.model_lines("sf")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(NgspiceError) as caught:
        ngspice.model_lines("tt")
    assert caught.value.kind == "kit"
    expect_failure("kit", divider("runner/nokit"), tmp_path)
    monkeypatch.delenv("PDK_ROOT")
    expect_failure("kit", divider("runner/nokit"), tmp_path)


def test_missing_ngspice(tmp_path, monkeypatch):
    print("check: no ngspice on PATH raises")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    expect_failure("missing", divider("runner/missing"), tmp_path)


def test_non_zero_exit(tmp_path, monkeypatch):
    print("check: an ngspice that exits with 3 raises, though it printed the figure")
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'vmid = 0.5'\necho 'oops' >&2\nexit 3")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    error = expect_failure("exit", divider("runner/exit"), tmp_path)
    assert "3" in error.message


@pytest.mark.parametrize("printed", ["vmid = 0.5x", "vmid = ---", "vmid = 5,0"])
def test_garbled_value(tmp_path, monkeypatch, printed):
    print(f"check: garbled output {printed!r} raises")
    bin_folder = fake_ngspice(tmp_path / "bin", f"echo '{printed}'")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    expect_failure("value", divider("runner/garbled"), tmp_path)


def test_figure_printed_twice_with_different_values(tmp_path, monkeypatch):
    print("check: a figure printed twice with two values raises")
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'vmid = 0.5'\necho 'vmid = 0.4'")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    expect_failure("value", divider("runner/twice"), tmp_path)


@pytest.mark.parametrize("line, kind", [
    ("Error: unknown subckt: x1", "error"),
    ("OSDI(debug) n.x1: ERROR: bad parameter", "error"),
    ("fatal: cannot open file", "fatal"),
    ("doAnalyses: TRAN:  Timestep too small", "error"),
    ("vdelay              =  failed", "measure"),
    (" meas tran vdelay when v(out)=1.2 failed!", "measure"),
])
def test_error_lines_with_good_exit(tmp_path, monkeypatch, line, kind):
    print(f"check: {line!r} with exit 0 and a good figure raises {kind}")
    bin_folder = fake_ngspice(tmp_path / "bin", f"echo 'vmid = 0.5'\necho '{line}' >&2")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    expect_failure(kind, divider("runner/errorline"), tmp_path)


def test_harmless_notes_pass():
    print("check: the rppd vmax warning and a recovered gmin step are not errors")
    ngspice.check_output(
        "OSDI(debug) n.xr1.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax\n"
        "Warning: Dynamic gmin stepping failed\n"
        "Note: Starting true gmin stepping\n"
        "The temperature limiting function received NaN.\n")


def test_real_error_line(tmp_path):
    print("check: a deck whose expression ngspice rejects raises")
    control = "op\nlet vmid = v(mid)/0\nprint vmid"
    expect_failure("error", divider("runner/divide", control=control), tmp_path)


def test_failed_measure(tmp_path):
    print("check: a meas that finds no crossing raises")
    control = "dc v1 0 1 0.1\nmeas dc vmid when v(mid)=10"
    expect_failure("measure", divider("runner/meas", control=control), tmp_path)


def test_missing_figure(tmp_path):
    print("check: a requested figure that was not printed raises")
    deck = divider("runner/absent", figures=("vmid", "vlow"))
    expect_failure("absent", deck, tmp_path)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-inf"])
def test_non_finite_value(tmp_path, value):
    print(f"check: vmid = {value} raises")
    control = f"op\necho vmid = {value}"
    expect_failure("value", divider("runner/nan", control=control), tmp_path)


def test_point_limit_stops_a_long_transient(tmp_path):
    print("check: a transient of 1e12 steps stops at a limit of 1000 time points and raises")
    control = "tran 1p 1 0 1p\nlet vmid = v(mid)\nprint vmid"
    deck = Deck(name="runner/long", circuit=DIVIDER.format(lower="1k") + "c1 mid 0 1n\n",
                control=control, figures=("vmid",), points=1000)
    expect_failure("limit", deck, tmp_path)


def test_point_limit_just_past_the_count(tmp_path):
    circuit = DIVIDER.format(lower="1k") + "c1 mid 0 1n\n"
    control = "tran 1n 300n 0 1n\nlet steps = length(time)\nprint steps"
    free = ngspice.run(Deck(name="runner/count", circuit=circuit, control=control, figures=("steps",)),
                       tmp_path)
    steps = int(free["steps"])
    print(f"check: a transient of {steps} points passes at a limit of {steps} and fails at {steps - 1}")
    deck = Deck(name="runner/exact", circuit=circuit, control=control, figures=("steps",), points=steps)
    assert ngspice.run(deck, tmp_path) == {"steps": steps}
    deck = Deck(name="runner/short", circuit=circuit, control=control, figures=("steps",), points=steps - 1)
    expect_failure("limit", deck, tmp_path)


def test_point_limit_holds_for_each_analysis(tmp_path):
    print("check: a second, longer transient in one deck meets the limit on its own")
    circuit = DIVIDER.format(lower="1k") + "c1 mid 0 1n\n"
    control = "tran 1n 100n 0 1n\ntran 1n 300n 0 1n\nlet vmid = v(mid)\nprint vmid"
    expect_failure("limit", Deck(name="runner/second", circuit=circuit, control=control,
                                 figures=("vmid",), points=200), tmp_path)


def test_hung_ngspice_is_stopped(tmp_path, monkeypatch):
    print("check: an ngspice that hangs past its guard is stopped and raises")
    marker = tmp_path / "hung.pid"
    bin_folder = fake_ngspice(tmp_path / "bin", f"echo $$ > {marker}\nexec sleep 600")
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    deck = Deck(name="runner/hung", circuit=DIVIDER.format(lower="1k"), control="op",
                figures=(), timeout=1)
    expect_failure("timeout", deck, tmp_path)
    pid = int(marker.read_text())
    print(f"  process {pid} is gone: {not os.path.exists(f'/proc/{pid}')}")
    assert not os.path.exists(f"/proc/{pid}")


@pytest.mark.parametrize("points", [0, 1.5, "5", True])
def test_point_limit_must_be_a_whole_count(tmp_path, points):
    print(f"check: time-point limit {points!r} is refused")
    deck = Deck(name="runner/badcount", circuit=DIVIDER.format(lower="1k"), control="op",
                figures=(), points=points)
    expect_failure("deck", deck, tmp_path)


@pytest.mark.parametrize("timeout", [0, 1.5, "5", True])
def test_time_out_must_be_whole_seconds(tmp_path, timeout):
    print(f"check: time-out {timeout!r} is refused")
    expect_failure("deck", divider("runner/badtime", timeout=timeout), tmp_path)


@pytest.mark.parametrize("name", ["../outside", "runner//double", "/absolute", "a b"])
def test_run_name_stays_in_work(tmp_path, name):
    print(f"check: run name {name!r} is refused")
    expect_failure("deck", divider(name), tmp_path)


def test_control_lines_in_circuit_are_refused(tmp_path):
    print("check: a circuit part with its own .control is refused")
    deck = Deck(name="runner/control", circuit="r1 a 0 1k\n.control\nop\n.endc\n",
                control="op", figures=())
    expect_failure("deck", deck, tmp_path)


def test_run_many_keeps_deck_order(tmp_path):
    print("check: three dividers over two workers return in deck order")
    decks = [divider(f"runner/many/{lower}", lower=lower) for lower in ("1k", "3k", "9k")]
    results = ngspice.run_many(decks, tmp_path, workers=2, report=print)
    assert list(results) == [deck.name for deck in decks]
    values = [results[deck.name]["vmid"] for deck in decks]
    assert values == [pytest.approx(0.5), pytest.approx(0.75), pytest.approx(0.9)]


def test_run_many_raises_on_one_failure(tmp_path):
    print("check: one failing deck among good ones fails the batch")
    decks = [divider("runner/batch/good"),
             divider("runner/batch/bad", figures=("vnone",))]
    with pytest.raises(NgspiceError) as caught:
        ngspice.run_many(decks, tmp_path, workers=2)
    print(f"  raised {caught.value.kind}: {caught.value}")
    assert caught.value.run == "runner/batch/bad"


def test_run_many_refuses_repeated_names_and_bad_worker_counts(tmp_path):
    print("check: a repeated run name and zero workers are refused")
    with pytest.raises(NgspiceError):
        ngspice.run_many([divider("runner/same"), divider("runner/same")], tmp_path)
    with pytest.raises(NgspiceError):
        ngspice.run_many([divider("runner/zero")], tmp_path, workers=0)
    assert ngspice.default_workers() >= 1
