# Cell generator under klayout, with the kit's PCells

import os
import shutil
import subprocess

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2")


def run_build(out, cells="sf_buf_1", params=""):
    assert shutil.which("klayout"), "klayout is not on PATH"
    assert os.path.isdir(KIT), f"the IHP SG13G2 kit is not at {KIT}"
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(KIT, "libs.tech", "klayout"))
    command = ["klayout", "-zz", "-r", os.path.join(ROOT, "slipflop", "build.py"),
               "-rd", f"cells={cells}", "-rd", f"out={out}", "-rd", f"params={params}"]
    print("running", " ".join(command))
    return subprocess.run(command, env=env, cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_good_cell_writes_one_top_cell(tmp_path):
    result = run_build(tmp_path)
    assert result.returncode == 0, result.stderr
    layout = db.Layout()
    layout.read(str(tmp_path / "sf_buf_1.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["sf_buf_1"]


@pytest.mark.parametrize("params, message", [
    ("nx=0", "outside"), ("nx=11", "outside"), ("nx=1.5", "outside"),
    ("nx=two", "not a number"), ("nx=2", "later drive"), ("drive=1", "no parameter"),
    ("nx", "name=value"),
])
def test_bad_parameter_stops_and_writes_no_gds(tmp_path, params, message):
    stale = tmp_path / "sf_buf_1.gds"
    stale.write_bytes(b"old")
    result = run_build(tmp_path, params=params)
    assert result.returncode == 1
    assert message in result.stderr
    assert not stale.exists()


def test_unknown_cell_fails(tmp_path):
    result = run_build(tmp_path, cells="sf_nocell_1")
    assert result.returncode == 1
    assert "no cell named" in result.stderr


def test_pcell_library_draws_and_refuses(tmp_path):
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(KIT, "libs.tech", "klayout"))
    command = ["klayout", "-zz", "-r", os.path.join(ROOT, "tests", "cases", "pcell_library.py"),
               "-rd", f"root={ROOT}", "-rd", "nx=1,0,11"]
    print("running", " ".join(command))
    result = subprocess.run(command, env=env, capture_output=True, text=True, timeout=300)
    lines = [line for line in result.stdout.splitlines() if line.startswith("pcell:")]
    assert lines[0] == "pcell: nx=1 bbox=(0,-600;13440,21180)"
    assert lines[1] == "pcell: nx=0 bbox=(0,0;0,0)"
    assert lines[2] == "pcell: nx=11 bbox=(0,0;0,0)"
    assert result.stderr.count("outside the whole numbers 1 to 10") == 2


def test_empty_cell_list_fails(tmp_path):
    print("check: a build given no cells fails rather than writing nothing")
    result = run_build(tmp_path, cells="")
    assert result.returncode == 1
    assert "no cells named" in result.stderr
