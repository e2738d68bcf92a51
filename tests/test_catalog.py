# Cell catalogue and its readers

import os
import shutil
import subprocess
import sys
import tomllib
import types

import pytest

from characterize import cells, liberty, temperature
from slipflop import catalog, library
from slipflop.catalog import CatalogError, load
from support import fake_program

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def buffer(**changes):
    """A well-formed logic entry, with CHANGES applied."""
    entry = {"name": "sf_test_1", "generator": "buf.draw", "params": {"nx": 1},
             "roles": {"inputs": [("A", "A_N")], "outputs": [("Z", "Z_N")], "enable": ("EN", "EN_N"),
                       "function": {"Z": lambda state: state["A"]}, "trees": [("XQ1", "XQ2")]}}
    entry.update(changes)
    return entry


def latch(**roles):
    """A well-formed latch entry, with ROLES changed; a role given as None is left out."""
    entry = buffer(name="sf_testlat_1", generator="latch.draw_lat")
    entry["roles"] = dict(inputs=[("D", "D_N"), ("CLK", "CLK_N")], outputs=[("Q", "Q_N")],
                          stored={"S": (("Q", "Q_N"), lambda state: state["S"])}, enable=("EN", "EN_N"),
                          function={"Q": lambda state: state["S"]}, trees=[("XQC", "XQC_N")],
                          clock="CLK", data="D", storage="latch")
    for role, value in roles.items():
        if value is None:
            del entry["roles"][role]
        else:
            entry["roles"][role] = value
    return entry


REFERENCE = {"name": "sf_testbias", "generator": "bias.draw", "params": {}, "roles": {"bias": True}}


def use(monkeypatch, entries):
    """Let the library read ENTRIES as its catalogue."""
    cells = load(entries)
    monkeypatch.setattr(catalog, "cells", lambda: cells)


# the library's own catalogue

def test_catalogue_prints_its_cells_for_make():
    print("check: python3 -m slipflop.catalog prints every cell, one a line, in library order")
    python = shutil.which("python3")
    assert python, "python3 is not on PATH, and make runs the catalogue with it"
    result = subprocess.run([python, "-m", "slipflop.catalog"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == catalog.names()
    assert len(catalog.names()) >= 2


def test_catalogue_imports_without_klayout():
    print("check: the catalogue and the characteriser's roles import with klayout and pya unavailable")
    script = ("import sys\nsys.modules['klayout'] = None\nsys.modules['pya'] = None\n"
              "from slipflop import catalog\nfrom characterize import cells\n"
              "assert list(cells.CELLS) == [name for name in catalog.names() if name in catalog.electrical()]\n"
              "assert not any(name.startswith('klayout') for name in sys.modules if sys.modules[name])\n"
              "print(' '.join(catalog.names()))\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == catalog.names()


def test_readers_take_the_catalogue_order():
    print("check: roles, Liberty order, the fixture's cell and the temperature table follow the catalogue")
    names = list(catalog.electrical())
    assert names == [name for name in catalog.names() if name in names]
    assert list(cells.CELLS) == names
    assert list(liberty.CELL_ORDER) == names
    assert liberty.BIAS_CELL == catalog.reference()
    assert temperature.logic_cells() == [name for name in names if name != catalog.reference()]


def make(*arguments, path=None):
    env = dict(os.environ)
    if path:
        env["PATH"] = f"{path}{os.pathsep}{env['PATH']}"
    return subprocess.run(["make", "-n", *arguments], cwd=ROOT, env=env, capture_output=True, text=True)


def test_make_builds_the_catalogue():
    print("check: make gds, lef and extract name every catalogue cell, in order")
    result = make("gds", "extract")
    assert result.returncode == 0, result.stderr
    names = " ".join(catalog.names())
    assert f'-rd cells="{names}"' in result.stdout
    assert f"signoff extract signoff/slipflop.toml {names}" in result.stdout


@pytest.mark.parametrize("body, message", [
    ("echo 'catalog: garbled' >&2; exit 1", "python3 -m slipflop.catalog failed"),
    ("exit 0", "gave no cells"),
])
def test_make_stops_without_a_cell_list(tmp_path, body, message):
    print(f"check: a catalogue run that does '{body}' stops make before any recipe")
    result = make("gds", path=fake_program(tmp_path, "python3", body))
    assert result.returncode != 0
    assert message in result.stderr
    assert "klayout" not in result.stdout


# the sign-off configuration and the views of each cell

def test_signoff_lists_the_catalogue():
    print("check: signoff's [library] cells is the catalogue in order, each with a [[cell]] entry")
    with open(os.path.join(ROOT, "signoff", "slipflop.toml"), "rb") as handle:
        config = tomllib.load(handle)
    assert config["library"]["cells"] == catalog.names()
    entries = [entry["name"] for entry in config.get("cell", [])]
    assert sorted(entries) == sorted(catalog.names())
    assert len(set(entries)) == len(entries)


@pytest.mark.parametrize("name", catalog.names())
def test_every_cell_has_a_schematic_and_a_generator(name):
    print(f"check: {name} has cells/{name}.cdl and a generator that library finds")
    assert os.path.isfile(os.path.join(ROOT, "cells", f"{name}.cdl"))
    assert callable(library.generator(name))


# lookups

def test_unknown_cell_is_refused():
    print("check: an unknown cell fails in the catalogue and in the library")
    with pytest.raises(CatalogError, match="no cell named 'sf_nocell_1'"):
        catalog.cell("sf_nocell_1")
    with pytest.raises(library.CellError, match="no cell named 'sf_nocell_1'"):
        library.check_params("sf_nocell_1", {})


def test_a_missing_generator_is_refused(monkeypatch):
    print("check: an entry without a generator, and a generator that is not there, each fail")
    with pytest.raises(CatalogError, match="sf_test_1 has no generator"):
        load([{key: value for key, value in buffer().items() if key != "generator"}, REFERENCE])
    with pytest.raises(CatalogError, match="sf_test_1 has no generator"):
        load([buffer(generator=""), REFERENCE])

    use(monkeypatch, [buffer(generator="nocell.draw"), latch(), REFERENCE])
    with pytest.raises(library.CellError, match="sf_test_1: its generator slipflop/cells/nocell.py is missing"):
        library.generator("sf_test_1")
    use(monkeypatch, [buffer(generator="latch.draw_nothing"), REFERENCE])
    with pytest.raises(library.CellError, match="draw_nothing is missing from slipflop/cells/latch.py"):
        library.build("sf_test_1")


def test_drive_reaches_only_a_generator_that_takes_it(monkeypatch):
    print("check: Nx goes to a generator that takes it, is checked for one that does not, and needs a check")
    drawn = []
    module = types.ModuleType("slipflop.cells.fake")
    module.with_drive = lambda builder, nx=1: drawn.append(("with", nx))
    module.without = lambda builder: drawn.append(("without",))
    monkeypatch.setitem(sys.modules, "slipflop.cells.fake", module)
    use(monkeypatch, [buffer(name="sf_with_1", generator="fake.with_drive"),
                      buffer(name="sf_without_1", generator="fake.without"),
                      buffer(name="sf_odd_1", generator="fake.with_drive", params={"fingers": 2}), REFERENCE])
    library.draw(None, "sf_with_1", {"nx": "1"})
    library.draw(None, "sf_without_1", {})
    assert drawn == [("with", 1), ("without",)]
    for name in ("sf_with_1", "sf_without_1"):
        with pytest.raises(library.CellError, match="later drive"):
            library.draw(None, name, {"nx": "2"})
    with pytest.raises(library.CellError, match="no check for parameter fingers"):
        library.draw(None, "sf_odd_1", {})
    assert len(drawn) == 2


# garbled entries

def without(entry, field):
    return {key: value for key, value in entry.items() if key != field}


@pytest.mark.parametrize("entries, message", [
    ([], "holds no cell entries"),
    ({"sf_test_1": buffer()}, "holds no cell entries"),
    (["sf_test_1", REFERENCE], "entry 1 is 'sf_test_1'"),
    ([without(buffer(), "name"), REFERENCE], "entry 1 has the name None"),
    ([buffer(name="buf_1"), REFERENCE], "name 'buf_1'"),
    ([buffer(name="sf_"), REFERENCE], "name 'sf_'"),
    ([buffer(name="sf_Buf_1"), REFERENCE], "name 'sf_Buf_1'"),
    ([buffer(drive=1), REFERENCE], "unknown field\\(s\\) drive"),
    ([without(buffer(), "roles"), REFERENCE], "sf_test_1 has no roles"),
    ([buffer(generator="buf"), REFERENCE], "generator 'buf' is not module.function"),
    ([buffer(generator="cells.buf.draw"), REFERENCE], "generator 'cells.buf.draw'"),
    ([buffer(generator=("buf", "draw")), REFERENCE], "generator \\('buf', 'draw'\\)"),
    ([buffer(params=[("nx", 1)]), REFERENCE], "is not a table of defaults"),
    ([buffer(params={"nx": 1.0}), REFERENCE], "default 1.0, not a whole number"),
    ([buffer(params={"nx": True}), REFERENCE], "default True, not a whole number"),
    ([buffer(params={"nx": "1"}), REFERENCE], "default '1', not a whole number"),
    ([buffer(), buffer(), REFERENCE], "sf_test_1 is in the catalogue twice"),
    ([buffer()], "exactly one cell with the bias role, not none"),
    ([buffer(), REFERENCE, dict(REFERENCE, name="sf_otherbias")], "not \\['sf_testbias', 'sf_otherbias'\\]"),
    ([dict(REFERENCE, roles={"bias": True, "trees": []})], "has no other role"),
    ([dict(REFERENCE, roles={"bias": 1})], "has no other role"),
    ([dict(REFERENCE, roles=["bias"])], "roles \\['bias'\\] is not a table"),
])
def test_garbled_catalogue_is_refused(entries, message):
    print(f"check: a catalogue that fails with '{message}'")
    with pytest.raises(CatalogError, match=message):
        load(entries)


def roles(**changes):
    entry = buffer()
    entry["roles"] = dict(entry["roles"], **changes)
    for role in [role for role, value in changes.items() if value is None]:
        del entry["roles"][role]
    return [entry, REFERENCE]


@pytest.mark.parametrize("entries, message", [
    (roles(delay=1), "unknown role\\(s\\) delay"),
    (roles(trees=None), "needs the role\\(s\\) trees"),
    (roles(inputs=[("A", "A_N", "A_X")]), "inputs \\('A', 'A_N', 'A_X'\\) is not a pair"),
    (roles(inputs=[("A",)]), "inputs \\('A',\\) is not a pair"),
    (roles(inputs=[["A", "A_N"]]), "inputs \\['A', 'A_N'\\] is not a pair"),
    (roles(inputs=[("A", "")]), "is not a pair"),
    (roles(inputs=("A", "A_N")), "is not a list of pairs"),
    (roles(outputs=[]), "outputs \\[\\] is not a list of pairs"),
    (roles(enable="EN"), "enable 'EN' is not a pair"),
    (roles(outputs=[("Z", "A_N")]), "pin\\(s\\) A_N have more than one role"),
    (roles(function={}), "exactly the true outputs Z"),
    (roles(function={"Z": lambda state: 1, "Z_N": lambda state: 0}), "exactly the true outputs Z"),
    (roles(function={"Z": 1}), "must be a function of the state"),
    (roles(function=lambda state: state["A"]), "exactly the true outputs Z"),
    (roles(clock="A"), "clock without data, storage, stored"),
    (roles(trees=[("XQ1", "XQ2", "XQ3")]), "is not two or four clock-transistor names"),
    (roles(trees=[("XQ1",)]), "is not two or four clock-transistor names"),
    (roles(trees=("XQ1", "XQ2")), "is not a list of trees"),
    (roles(selects=("S", "S_N")), "selects \\('S', 'S_N'\\) is not a list of pairs"),
    (roles(selects=[("S",)]), "selects \\('S',\\) is not a pair"),
    (roles(selects=[("A", "S_N")]), "pin\\(s\\) A have more than one role"),
])
def test_garbled_roles_are_refused(entries, message):
    print(f"check: logic roles that fail with '{message}'")
    with pytest.raises(CatalogError, match=message):
        load(entries)


@pytest.mark.parametrize("changes, message", [
    ({"storage": None}, "without storage"),
    ({"stored": {}}, "stored \\{\\} is not a table of bits"),
    ({"stored": {"S": ("Q", "Q_N")}}, "stored bit S is not \\(node pair, settling function\\)"),
    ({"stored": {"S": (("Q",), lambda state: 0)}}, "stored bit S \\('Q',\\) is not a pair"),
    ({"stored": {"D": (("Q", "Q_N"), lambda state: 0)}}, "stored bit D has the name of an input"),
    ({"clock": "CLK_N"}, "clock 'CLK_N' is not a true input"),
    ({"data": "E"}, "data 'E' is not a true input"),
    ({"storage": "register"}, "storage 'register' is not one of latch, flop"),
])
def test_garbled_storage_is_refused(changes, message):
    print(f"check: latch roles that fail with '{message}'")
    with pytest.raises(CatalogError, match=message):
        load([latch(**changes), REFERENCE])


@pytest.mark.parametrize("select, expected", [(0, 1), (1, 0)])
def test_select_reads_as_an_input(select, expected):
    print(f"check: a select at {select} picks its data input, and the states hold both selects")
    entry = latch(inputs=[("D", "D_N"), ("SI", "SI_N"), ("CLK", "CLK_N")], selects=[("SE", "SE_N")],
                  stored={"S": (("Q", "Q_N"), lambda state: state["SI"] if state["SE"] else state["D"])},
                  trees=[("XQ1", "XQ2", "XQ3", "XQ4")])
    cell = load([entry, REFERENCE])[0]
    state = {"D": 1, "SI": 0, "CLK": 1, "SE": select}
    assert cell.roles["stored"]["S"][1](state) == expected
    assert {state["SE"] for state in cells.states("sf_sdff_1")} == {0, 1}


@pytest.mark.parametrize("roles, message", [
    ({"physical": "spacer"}, "physical cell has no other role"),
    ({"physical": "fill", "bias": True}, "physical cell has no other role"),
])
def test_garbled_physical_roles_are_refused(roles, message):
    print(f"check: physical roles {roles} fail with '{message}'")
    with pytest.raises(CatalogError, match=message):
        load([dict(REFERENCE, name="sf_testfill_1", generator="fill.draw_fill_1", roles=roles), REFERENCE])


def test_physical_cells_are_left_out_of_the_characteriser():
    print("check: fill and tap cells are catalogue cells, but not the characteriser's")
    physical = [cell.name for cell in catalog.cells() if "physical" in cell.roles]
    assert physical == ["sf_tap", "sf_fill_1", "sf_fill_2"]
    assert not set(physical) & set(cells.CELLS)


def test_well_formed_entries_load_in_order():
    print("check: a buffer, a latch and the reference load in the order given")
    cells = load([latch(), buffer(), REFERENCE])
    assert [cell.name for cell in cells] == ["sf_testlat_1", "sf_test_1", "sf_testbias"]
    assert (cells[0].module, cells[0].function, cells[0].params) == ("latch", "draw_lat", {"nx": 1})


def test_main_reports_a_garbled_catalogue(capsys):
    print("check: the command line prints the error and returns 1 for a garbled catalogue")
    capsys.readouterr()
    assert catalog.main([buffer(), buffer(), REFERENCE]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "catalog: sf_test_1 is in the catalogue twice" in captured.err
    assert catalog.main([buffer(), REFERENCE]) == 0
    assert capsys.readouterr().out.splitlines() == ["sf_test_1", "sf_testbias"]
