# Views that a block reads

import os
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from characterize import liberty, verilog
from characterize.cells import CELLS as ROLES
from slipflop import catalog, library
from test_build import run_build
from test_verilog import TT, bias_timing, buffer_timing, scan_timing, storage_timing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2")
NETLIST = os.path.join(ROOT, "tests", "cases", "every_cell.v")
TOP = "every_cell"
CELLS = tuple(catalog.names())
BIAS_NETS = ("vbias", "vcas")


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not installed, so the views cannot be checked"
    return found


# merged GDS

def layer_content(layout, cell, index):
    """Merged polygons and sorted labels of one layer of CELL, flattened."""
    shapes = db.Region(cell.begin_shapes_rec(index)).merged()
    texts = sorted((text.string, text.x, text.y) for text in db.Texts(cell.begin_shapes_rec(index)).each())
    return shapes, texts


def flat_differences(merged, own_path, name):
    """Layers on which cell NAME of layout MERGED differs from the same cell read alone."""
    own = db.Layout()
    own.read(own_path)
    mine, theirs = merged.cell(name), own.cell(name)
    if mine is None or theirs is None:
        return [f"no cell {name}"]
    infos = {merged.get_info(index).to_s() for index in merged.layer_indexes()}
    infos |= {own.get_info(index).to_s() for index in own.layer_indexes()}
    found = []
    for info in sorted(infos):
        parsed = db.LayerInfo.from_string(info)
        shapes_a, texts_a = layer_content(merged, mine, merged.layer(parsed))
        shapes_b, texts_b = layer_content(own, theirs, own.layer(parsed))
        if not (shapes_a ^ shapes_b).is_empty() or texts_a != texts_b:
            found.append(info)
    return found


def merge(paths):
    layout = db.Layout()
    for path in paths:
        layout.read(path)
    return layout


@pytest.fixture(scope="module")
def fresh_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    print(f"building {' '.join(CELLS)} into {out}")
    result = run_build(out, cells=" ".join(CELLS))
    assert result.returncode == 0, result.stderr
    return {cell: str(out / f"{cell}.gds") for cell in CELLS}


def test_cells_read_into_one_layout_keep_their_own_contents(fresh_gds):
    print("check: every cell's GDS read into one layout, in both orders, equals its own file when flattened")
    for order in (CELLS, tuple(reversed(CELLS))):
        merged = merge([fresh_gds[cell] for cell in order])
        assert sorted(cell.name for cell in merged.top_cells()) == sorted(CELLS)
        for cell in CELLS:
            differences = flat_differences(merged, fresh_gds[cell], cell)
            print(f"  {cell} after {', '.join(order)}: {differences or 'same'}")
            assert differences == []


def test_sub_cells_carry_their_own_cell_name(fresh_gds):
    print("check: every sub-cell of a cell's GDS starts with that cell's name")
    for cell, path in fresh_gds.items():
        layout = db.Layout()
        layout.read(path)
        subs = [layout.cell(index).name for index in layout.cell(cell).called_cells()]
        assert all(name.startswith(cell + "_") for name in subs), subs

        # only a fill cell may place no kit device at all
        assert subs or catalog.cell(cell).roles.get("physical") == "fill", cell


def write_with_sub(path, top, sub_width):
    layout = db.Layout()
    layout.dbu = 0.001
    parent = layout.create_cell(top)
    child = layout.create_cell("ptap1")
    child.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, sub_width, 100))
    parent.insert(db.CellInstArray(child.cell_index(), db.Trans()))
    layout.write(str(path))
    return str(path)


def test_merge_check_sees_colliding_sub_cells(tmp_path):
    print("check: two cells whose sub-cells share a name and differ are reported by the merge check")
    narrow = write_with_sub(tmp_path / "narrow.gds", "narrow", 1000)
    wide = write_with_sub(tmp_path / "wide.gds", "wide", 9000)
    merged = merge([wide, narrow])
    assert flat_differences(merged, narrow, "narrow") == ["1/0"]
    assert flat_differences(merged, narrow, "nocell") == ["no cell nocell"]


def test_renaming_refuses_a_taken_name():
    print("check: a sub-cell whose new name is already taken stops the build")
    layout = db.Layout()
    top = layout.create_cell("sf_x_1")
    for name in ("nmos", "sf_x_1_nmos"):
        top.insert(db.CellInstArray(layout.create_cell(name).cell_index(), db.Trans()))
    with pytest.raises(library.CellError, match="taken"):
        library.own_subcell_names(layout, top)


# Liberty and Verilog of a block

def cdl_ports(cell):
    return set(liberty.subckt_ports(os.path.join(ROOT, "cells", f"{cell}.cdl"), cell))


def lef_pins(cell):
    text = open(os.path.join(ROOT, "lef", f"{cell}.lef")).read()
    return set(re.findall(r"^\s*PIN\s+(\S+)", text, re.MULTILINE))


def liberty_pins(path):
    found = {}
    for cell in verilog.read_liberty(path).find("cell"):
        found[cell.arguments[0]] = {pin.arguments[0] for pin in cell.find("pin") + cell.find("pg_pin")}
    return found


def model_ports(folder, cell):
    """Ports of a model with the power macro defined."""
    text = open(os.path.join(folder, f"{cell}.v")).read()
    text = re.sub(r"`(ifdef|endif)\b.*", "", text)
    header = re.search(rf"\bmodule\s+{cell}\s*\((.*?)\);", text, re.DOTALL)
    assert header, f"{cell}.v has no module {cell}"
    return {port.strip() for port in header.group(1).split(",") if port.strip()}


def check_pins(lib, folder):
    print("  every CDL port is a LEF pin, a Liberty pin or pg_pin and a model port")
    pins = liberty_pins(lib)
    for cell in CELLS:
        ports = cdl_ports(cell)
        assert lef_pins(cell) == ports, cell
        assert pins.get(cell) == ports, cell
        assert model_ports(folder, cell) == ports, cell


def check_icarus(folder, tmp_path):
    models = [os.path.join(folder, f"{cell}.v") for cell in CELLS]
    for defines in ([], [f"-D{verilog.POWER_MACRO}"]):
        print(f"  iverilog {' '.join(defines)} compiles {os.path.basename(NETLIST)} with the models")
        run = subprocess.run([tool("iverilog"), "-gspecify", *defines, "-s", TOP, "-o", str(tmp_path / "top.vvp"),
                              NETLIST, *models], capture_output=True, text=True)
        assert run.returncode == 0, run.stderr
        assert "error" not in run.stderr.lower(), run.stderr


LINK = """read_liberty {lib}
read_verilog {netlist}
link_design {top}
foreach net {{{nets}}} {{ puts "pins $net [llength [get_pins -of_objects [get_nets $net]]]" }}
puts "linked"
exit
"""


def link_output(command, script, tmp_path):
    (tmp_path / "link.tcl").write_text(script)
    run = subprocess.run(command + [str(tmp_path / "link.tcl")], capture_output=True, text=True, cwd=tmp_path)
    output = run.stdout + run.stderr
    assert run.returncode == 0 and "linked" in output, output
    warnings = [line for line in output.splitlines() if re.search(r"warning|error", line, re.IGNORECASE)]
    counts = dict(re.findall(r"^pins (\w+) (\d+)$", output, re.MULTILINE))
    return warnings, counts


def check_sta(lib, tmp_path):
    print("  OpenSTA links the netlist with no warning, and every bias net reaches every cell")
    script = LINK.format(lib=lib, netlist=NETLIST, top=TOP, nets=" ".join(BIAS_NETS))
    warnings, counts = link_output([tool("sta"), "-no_init", "-exit"], script, tmp_path)
    assert warnings == []
    assert counts == {net: str(len(CELLS)) for net in BIAS_NETS}


def check_openroad(lib, tmp_path):
    print("  OpenROAD reads the LEF and the Liberty and links with no warning")
    technology = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
    assert os.path.isfile(technology), f"no technology LEF at {technology}"
    lefs = [technology, os.path.join(ROOT, "lef", "sf_site.lef")] + \
        [os.path.join(ROOT, "lef", f"{cell}.lef") for cell in CELLS]
    script = "".join(f"read_lef {path}\n" for path in lefs) + \
        LINK.format(lib=lib, netlist=NETLIST, top=TOP, nets=" ".join(BIAS_NETS))
    warnings, counts = link_output([tool("openroad"), "-no_init", "-exit"], script, tmp_path)
    assert warnings == []
    assert counts == {net: str(len(CELLS)) for net in BIAS_NETS}


def check_views(lib, folder, tmp_path):
    check_pins(lib, folder)
    check_icarus(folder, tmp_path)
    check_sta(lib, tmp_path)
    check_openroad(lib, tmp_path)


def generated_views(tmp_path):
    """Liberty from made-up figures on the pins the characteriser picks from each schematic, and its models."""
    timings = [buffer_timing(), storage_timing("sf_lat_1", "latch", (12.0, 14.0), (3.0, 2.0)),
               storage_timing("sf_dff_1", "flop", (12.0, 14.0), (3.0, 2.0)), scan_timing()]
    for timing in timings:
        timing["pins"] = liberty.logic_pins(liberty.subckt_ports(os.path.join(ROOT, "cells", f"{timing['cell']}.cdl"),
                                                                 timing["cell"]), ROLES[timing["cell"]])
        timing["capacitance"] = {pin: (5.0, 6.0) for pin, direction in timing["pins"] if direction == "input"}
    physical = [{"cell": cell, "area": 9.88, "pins": [("VBIAS", "input"), ("VCAS", "input")], "functions": {},
                 "arcs": [], "capacitance": {"VBIAS": (0.1, 0.1), "VCAS": (0.1, 0.1)}, "leakage": {}}
                for cell in ("sf_tap", "sf_fill_1", "sf_fill_2")]
    lib = tmp_path / "slipflop_tt.lib"
    lib.write_text(liberty.library_text(TT, timings + [bias_timing()] + physical, "made-up figures"))
    assert verilog.main(["--lib", str(lib), "--out", str(tmp_path / "verilog")]) == 0
    return str(lib), str(tmp_path / "verilog")


def test_generated_views_link_a_block(tmp_path):
    print("check: Liberty and models from the generators serve a netlist that uses every cell")
    lib, folder = generated_views(tmp_path)
    check_views(lib, folder, tmp_path)


def test_a_pin_left_out_of_the_liberty_is_caught(tmp_path):
    print("check: dropping VBIAS from sf_buf_1's Liberty fails both the pin comparison and the link")
    lib, folder = generated_views(tmp_path)
    text = open(lib).read()
    start = text.index("pin (VBIAS)", text.index("cell (sf_buf_1)"))
    end = text.index("    }\n", start) + len("    }\n")
    open(lib, "w").write(text[:text.rindex("\n", 0, start) + 1] + text[end:])
    with pytest.raises(AssertionError, match="sf_buf_1"):
        check_pins(lib, folder)
    with pytest.raises(AssertionError, match="clock_buffer port VBIAS"):
        check_sta(lib, tmp_path)


# listed miss: sf_sdff_1 has no committed Liberty or model until its characterisation fits CI
# (signoff/pending, plan:lib:sf_sdff_1), so the netlist with every cell cannot link
@pytest.mark.xfail(strict=True, reason="sf_sdff_1 has no committed Liberty or model yet (plan:lib:sf_sdff_1)")
def test_committed_views_link_a_block(tmp_path):
    print("check: the committed typical Liberty and models serve a netlist that uses every cell")
    check_views(os.path.join(ROOT, "lib", "slipflop_tt.lib"), os.path.join(ROOT, "verilog"), tmp_path)


def test_committed_views_agree_on_the_characterised_cells():
    print("check: every cell in the committed typical Liberty has the CDL's ports in its LEF, Liberty and model")
    pins = liberty_pins(os.path.join(ROOT, "lib", "slipflop_tt.lib"))
    assert set(pins) == set(CELLS) - {"sf_sdff_1"}
    for cell in pins:
        ports = cdl_ports(cell)
        assert lef_pins(cell) == ports, cell
        assert pins[cell] == ports, cell
        assert model_ports(os.path.join(ROOT, "verilog"), cell) == ports, cell

