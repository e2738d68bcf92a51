# Review case runs

import os

import pytest

from characterize import cases
from support import fake_ngspice

LIMITS = """\
[[spec]]
name = "vce_sf_buf_1"
figure = "limits_sf_buf_1.hbt_vce_max"
max = 1.4

[[spec]]
name = "vbc_sf_buf_1"
figure = "limits_sf_buf_1.hbt_vbc_max"
max = 0.4

[[spec]]
name = "ic_sf_buf_1"
figure = "limits_sf_buf_1.hbt_ic_max"
max = 3

[[spec]]
name = "vgs_sf_buf_1"
figure = "limits_sf_buf_1.nmos_vgs_max"
max = 1.65

[[spec]]
name = "vgd_sf_buf_1"
figure = "limits_sf_buf_1.nmos_vgd_max"
max = 1.65

[[spec]]
name = "vds_sf_buf_1"
figure = "limits_sf_buf_1.nmos_vds_max"
max = 1.65
"""


def netlists(folder):
    for cell in ("sf_buf_1", "sf_bias"):
        (folder / f"{cell}.spice").write_text(f".subckt {cell}\n.ends\n")
    return str(folder / "{cell}.spice")


def run_with(tmp_path, monkeypatch, cold, other=("0.9", "1.2"), limits_text=LIMITS):
    """Run the cases on a stand-in ngspice that prints COLD (vce_on, vce_off) at -40 C."""
    body = (f"if grep -q '^.temp -40$' deck.sp; then echo 'vce_on = {cold[0]}'; echo 'vce_off = {cold[1]}';\n"
            f"else echo 'vce_on = {other[0]}'; echo 'vce_off = {other[1]}'; fi")
    bin_folder = fake_ngspice(tmp_path / "bin", body)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    limits_file = tmp_path / "limits.toml"
    limits_file.write_text(limits_text)
    status = cases.main(["--netlists", netlists(tmp_path), "--work", str(tmp_path / "work"),
                         "--limits", str(limits_file)])
    print(f"VCE {cold} at -40 C gives status {status}")
    return status


def test_missing_netlist_fails(tmp_path):
    status = cases.main(["--netlists", str(tmp_path / "{cell}.spice"), "--work", str(tmp_path)])
    print("a missing netlist gives status", status)
    assert status == 1


def test_decks_cover_three_temperatures(tmp_path):
    decks = cases.s1_decks(netlists(tmp_path))
    assert [deck.name for deck in decks] == ["cases/s1/tt/-40", "cases/s1/tt/27", "cases/s1/tt/125"]
    assert all(".temp" in deck.circuit and "{vdd-0.90}" in deck.circuit for deck in decks)


@pytest.mark.parametrize("cold", [("0.9", "1.401"), ("1.401", "0.9")])
def test_case_reproduces_just_past_the_limit(tmp_path, monkeypatch, cold):
    assert run_with(tmp_path, monkeypatch, cold) == 0


@pytest.mark.parametrize("cold", [("0.9", "1.399"), ("1.399", "0.9"), ("1.4", "1.4")])
def test_case_at_or_below_the_limit_fails(tmp_path, monkeypatch, cold):
    assert run_with(tmp_path, monkeypatch, cold, other=("1.7", "1.8")) == 1


def test_case_follows_the_limits_file(tmp_path, monkeypatch):
    print("a limit raised to 1.5 V turns 1.45 V into a miss")
    assert run_with(tmp_path, monkeypatch, ("0.9", "1.45")) == 0
    assert run_with(tmp_path, monkeypatch, ("0.9", "1.45"), limits_text=LIMITS.replace("max = 1.4\n", "max = 1.5\n")) == 1


@pytest.mark.parametrize("cold", [("0.9", "nan"), ("0.9", "1.8x"), ("0.9", "")])
def test_garbled_result_fails(tmp_path, monkeypatch, cold):
    assert run_with(tmp_path, monkeypatch, cold) == 1


def test_missing_limits_file_fails(tmp_path):
    status = cases.main(["--netlists", netlists(tmp_path), "--work", str(tmp_path / "work"),
                         "--limits", str(tmp_path / "none.toml")])
    assert status == 1


def test_judge_needs_the_judged_point():
    with pytest.raises(cases.CaseError, match="no result"):
        cases.s1_judge({"cases/s1/tt/27": {"vce_on": 1.8, "vce_off": 1.8}}, 1.4)
