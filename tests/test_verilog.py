# Verilog models from Liberty

import re
import shutil
import subprocess
from pathlib import Path

import pytest

from characterize import liberty, verilog
from characterize.liberty import Corner
from characterize.verilog import LibertyError

TT = Corner("tt", 2.5, 27)
MODELS = ("sf_buf_1", "sf_lat_1", "sf_dff_1", "sf_sdff_1", "sf_bias")


def entry_table(offset):
    """A table whose every entry is its own, so a value shows where it was read."""
    return {(slew, load): offset + 100 * row + column
            for row, slew in enumerate(liberty.SLEWS_PS) for column, load in enumerate(liberty.LOADS_FF)}


def expected(base, name):
    offset = base + 1000 * (liberty.TABLES + liberty.POWERS).index(name)
    return offset + 100 * liberty.SLEWS_PS.index(verilog.ENTRY_SLEW_PS) + \
        liberty.LOADS_FF.index(verilog.ENTRY_LOAD_FF)


def tables(base):
    return {name: entry_table(base + 1000 * number)
            for number, name in enumerate(liberty.TABLES + liberty.POWERS)}


def pins(names):
    return [(name, "output" if name.startswith(("Z", "Q")) else "input") for name in names]


def capacitance(names):
    return {name: (5.0, 6.0) for name, direction in pins(names) if direction == "input"}


def buffer_timing():
    names = ["A", "A_N", "EN", "EN_N", "VBIAS", "VCAS", "Z", "Z_N"]
    arcs = [{"related": "A", "output": "Z", "type": "combinational", "sense": "positive_unate", "tables": tables(1)},
            {"related": "A_N", "output": "Z_N", "type": "combinational", "sense": "positive_unate",
             "tables": tables(2)}]
    return {"cell": "sf_buf_1", "area": 241.92, "pins": pins(names), "functions": {"Z": "A", "Z_N": "A_N"},
            "arcs": arcs, "capacitance": capacitance(names), "leakage": {"!A": 1.2e6, "A": 1.2e6}}


def storage_timing(cell, storage, setup, hold):
    names = ["D", "D_N", "CLK", "CLK_N", "EN", "EN_N", "VBIAS", "VCAS", "Q", "Q_N"]
    slews = liberty.CONSTRAINT_SLEWS_PS
    edge = "falling" if storage == "latch" else "rising"
    constraints = []
    for kind, (rise, fall) in (("setup", setup), ("hold", hold)):
        constraints.append({"type": f"{kind}_{edge}",
                            "rise_constraint": {(d, c): rise + (0 if (d, c) == (10, 10) else 50)
                                                for d in slews for c in slews},
                            "fall_constraint": {(d, c): fall + (0 if (d, c) == (10, 10) else 50)
                                                for d in slews for c in slews}})
    arcs = [{"related": "CLK", "output": pin, "type": "rising_edge", "sense": None, "tables": tables(3 + number)}
            for number, pin in enumerate(("Q", "Q_N"))]
    if storage == "latch":
        arcs = [{"related": "D", "output": "Q", "type": "combinational", "sense": "positive_unate",
                 "tables": tables(5)},
                {"related": "D", "output": "Q_N", "type": "combinational", "sense": "negative_unate",
                 "tables": tables(6)}] + arcs
    energy = {name: {slew: 1.5 for slew in liberty.PIN_ENERGY_SLEWS_PS} for name in liberty.POWERS}
    return {"cell": cell, "area": 900.0, "pins": pins(names), "functions": {"Q": "IQ", "Q_N": "IQN"},
            "arcs": arcs, "capacitance": capacitance(names), "leakage": {"CLK & D": 2.2e6},
            "storage": storage, "clock": "CLK", "data": "D", "constraints": constraints,
            "hidden": {"CLK": energy, "D": energy}}


SCAN_CHECKS = {("D", "setup_rising", "!SE"): (11.0, 12.0), ("D", "hold_rising", "!SE"): (3.0, 2.0),
               ("SI", "setup_rising", "SE"): (14.0, 13.0), ("SI", "hold_rising", "SE"): (4.0, 5.0),
               ("SE", "setup_rising", ""): (70.0, 80.0), ("SE", "hold_falling", ""): (18.0, 17.0)}


def scan_timing(checks=SCAN_CHECKS):
    """sf_sdff_1 with made-up figures: each check's rise and fall at 10 ps and 10 ps, 50 ps more elsewhere."""
    names = ["D", "D_N", "SI", "SI_N", "SE", "SE_N", "CLK", "CLK_N", "EN", "EN_N", "VBIAS", "VCAS", "Q", "Q_N"]
    slews = liberty.CONSTRAINT_SLEWS_PS
    constraints = []
    for (pin, kind, when), (rise, fall) in checks.items():
        constraints.append({"pin": pin, "type": kind, "when": when,
                            "rise_constraint": {(d, c): rise + (0 if (d, c) == (10, 10) else 50)
                                                for d in slews for c in slews},
                            "fall_constraint": {(d, c): fall + (0 if (d, c) == (10, 10) else 50)
                                                for d in slews for c in slews}})
    arcs = [{"related": "CLK", "output": pin, "type": "rising_edge", "sense": None, "tables": tables(7 + number)}
            for number, pin in enumerate(("Q", "Q_N"))]
    energy = {name: {slew: 1.5 for slew in liberty.PIN_ENERGY_SLEWS_PS} for name in liberty.POWERS}
    return {"cell": "sf_sdff_1", "area": 1200.0, "pins": pins(names), "functions": {"Q": "IQ", "Q_N": "IQN"},
            "arcs": arcs, "capacitance": capacitance(names), "leakage": {"CLK & D & SE & SI": 2.9e6},
            "storage": "flop", "clock": "CLK", "data": "D", "next_state": "(D & !SE) | (SI & SE)",
            "constraints": constraints, "hidden": {pin: energy for pin in ("CLK", "D", "SI", "SE")}}


def bias_timing():
    return {"cell": "sf_bias", "area": 774.14, "pins": [("VBIAS", "output"), ("VCAS", "output")],
            "functions": {}, "arcs": [], "capacitance": {}, "leakage": {"": 2.9e6}}


def library(tmp_path, setup=(12.0, 14.0), hold=(3.0, 2.0)):
    path = tmp_path / "slipflop_tt.lib"
    timings = [buffer_timing(), storage_timing("sf_lat_1", "latch", setup, hold),
               storage_timing("sf_dff_1", "flop", setup, hold), scan_timing(), bias_timing()]
    path.write_text(liberty.library_text(TT, timings, "made-up figures"))
    return path


def models(tmp_path, **options):
    path = library(tmp_path, **options)
    assert verilog.main(["--lib", str(path), "--out", str(tmp_path / "verilog")]) == 0
    return {cell: (tmp_path / "verilog" / f"{cell}.v").read_text() for cell in MODELS}


def test_delays_are_the_stated_table_entry(tmp_path):
    print(f"check: every specify delay is the Liberty entry at {verilog.ENTRY_SLEW_PS} ps and "
          f"{verilog.ENTRY_LOAD_FF} fF, rise then fall")
    texts = models(tmp_path)
    rise, fall = expected(1, "cell_rise"), expected(1, "cell_fall")
    assert f"(A => Z) = ({rise:.4g}, {fall:.4g});" in texts["sf_buf_1"]
    rise, fall = expected(3, "cell_rise"), expected(3, "cell_fall")
    assert f"(posedge CLK => (Q : D)) = ({rise:.4g}, {fall:.4g});" in texts["sf_dff_1"]
    rise, fall = expected(4, "cell_rise"), expected(4, "cell_fall")
    assert f"(posedge CLK => (Q_N : D)) = ({rise:.4g}, {fall:.4g});" in texts["sf_dff_1"]
    rise, fall = expected(6, "cell_rise"), expected(6, "cell_fall")
    assert f"(D => Q_N) = ({rise:.4g}, {fall:.4g});" in texts["sf_lat_1"]
    print("check: each file says which generator made it, in its first lines")
    for text in texts.values():
        assert "Generated by characterize/verilog.py" in "\n".join(text.splitlines()[:3])
    print("check: EN, EN_N, VBIAS and VCAS are ports of each logic cell; VBIAS and VCAS are in no expression, "
          "and EN and EN_N only in the one that says whether the tree is on")
    for cell in ("sf_buf_1", "sf_lat_1", "sf_dff_1", "sf_sdff_1"):
        body = texts[cell].split(");", 1)[1]
        header = texts[cell].split(");", 1)[0].splitlines()[-1]
        for pin in ("EN", "EN_N", "VBIAS", "VCAS"):
            assert f" {pin}," in header
            uses = [line.strip() for line in body.splitlines()
                    if re.search(rf"\b{pin}\b", line) and not line.strip().startswith("//")]
            tree = ["assign tree_on = (EN & EN_N) ? 1'bx : EN | ~EN_N;"] if pin.startswith("EN") else []
            assert uses == [f"input {pin};"] + tree


def test_supplies_are_ports_under_the_power_macro(tmp_path):
    print(f"check: VCC and VEE are inout ports of every model only when {verilog.POWER_MACRO} is defined")
    texts = models(tmp_path)
    for cell, text in texts.items():
        guarded = re.findall(rf"`ifdef {verilog.POWER_MACRO}\n(.*?)`endif", text, re.DOTALL)
        assert guarded == ["  VCC, VEE,\n", "  inout VCC;\n  inout VEE;\n"], cell
        outside = re.sub(rf"`ifdef {verilog.POWER_MACRO}\n.*?`endif", "", text, flags=re.DOTALL)
        outside = re.sub(r"//.*", "", outside)
        assert not re.search(r"\bVCC\b|\bVEE\b", outside.split("\n", 2)[2]), cell


def test_bias_cell_model_has_its_ports_and_no_logic(tmp_path):
    print("check: sf_bias has a model with outputs VBIAS and VCAS, undriven")
    text = models(tmp_path)["sf_bias"]
    assert "  VBIAS, VCAS);" in text
    assert "  output VBIAS;\n  output VCAS;" in text
    code = "\n".join(line for line in text.splitlines() if not line.strip().startswith("//"))
    assert not re.search(r"\b(assign|buf|not|reg|specify)\b", code)


@pytest.mark.parametrize("setup, hold", [((12.0, 14.0), (3.0, 2.0)), ((14.0, 12.0), (2.0, 3.0))])
def test_setup_and_hold_take_the_larger_of_rise_and_fall(tmp_path, setup, hold):
    print(f"check: setups {setup} and holds {hold} give $setuphold limits 14 and 3")
    texts = models(tmp_path, setup=setup, hold=hold)
    assert "$setuphold(negedge CLK, D, 14, 3);" in texts["sf_lat_1"]
    assert "$setuphold(posedge CLK, D, 14, 3);" in texts["sf_dff_1"]


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not installed, so the models cannot be checked"
    return found


def icarus_lines(tmp_path, bench, files, word):
    """Lines holding WORD that Icarus Verilog prints when it runs BENCH with the model FILES."""
    (tmp_path / "bench.v").write_text(bench)
    compiled = subprocess.run([tool("iverilog"), "-gspecify", "-o", str(tmp_path / "bench.vvp"),
                               str(tmp_path / "bench.v")] + files, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = [line for line in run.stdout.splitlines() if word in line.split()]
    for line in lines:
        print(f"  {line}")
    return lines


BENCH = """`timescale 1ps / 10fs
module bench;
  reg a, clk, d;
  wire z, z_n, lq, lq_n, fq, fq_n;
  wire vbias, vcas;
  sf_bias reference (.VBIAS(vbias), .VCAS(vcas));
  sf_buf_1 buffer (.A(a), .A_N(~a), .EN(1'b1), .EN_N(1'b0), .VBIAS(vbias), .VCAS(vcas), .Z(z), .Z_N(z_n));
  sf_lat_1 latch (.D(d), .D_N(~d), .CLK(clk), .CLK_N(~clk), .EN(1'b1), .EN_N(1'b0), .VBIAS(vbias), .VCAS(vcas),
                  .Q(lq), .Q_N(lq_n));
  sf_dff_1 flop (.D(d), .D_N(~d), .CLK(clk), .CLK_N(~clk), .EN(1'b1), .EN_N(1'b0), .VBIAS(vbias), .VCAS(vcas),
                 .Q(fq), .Q_N(fq_n));
  task show;
    $display("buffer %b%b latch %b%b flop %b%b", z, z_n, lq, lq_n, fq, fq_n);
  endtask
  initial begin
    a = 0; clk = 0; d = 0;
    #5000 clk = 1;
    #5000 show; a = 1; d = 1;
    #5000 show; clk = 0;
    #5000 d = 0;
    #5000 show; d = 1;
    #5000 clk = 1;
    #5000 show; d = 0;
    #5000 show;
    $finish;
  end
endmodule
"""


def test_icarus_runs_the_models(tmp_path):
    print("check: Icarus Verilog compiles the models with their specify blocks, and the buffer follows A, "
          "the latch is transparent while CLK is high and the flop takes D on the rising edge")
    models(tmp_path)
    files = [str(tmp_path / "verilog" / f"{cell}.v") for cell in ("sf_buf_1", "sf_lat_1", "sf_dff_1", "sf_bias")]
    lines = icarus_lines(tmp_path, BENCH, files, "buffer")
    assert lines == ["buffer 01 latch 01 flop 01",
                     "buffer 10 latch 10 flop 01",
                     "buffer 10 latch 10 flop 01",
                     "buffer 10 latch 10 flop 10",
                     "buffer 10 latch 01 flop 10"]


def test_yosys_reads_the_models(tmp_path):
    print("check: Yosys reads each model, with and without its specify block")
    models(tmp_path)
    for cell in MODELS:
        path = tmp_path / "verilog" / f"{cell}.v"
        for option in ("", " -specify", f" -D{verilog.POWER_MACRO}"):
            run = subprocess.run([tool("yosys"), "-q", "-p", f"read_verilog{option} {path}"],
                                 capture_output=True, text=True)
            assert run.returncode == 0, run.stderr + run.stdout


def test_scan_model_reads_the_mux_and_its_checks(tmp_path):
    print("check: sf_sdff_1's model stores (D & ~SE) | (SI & SE) on the rising edge, and its clock path names it")
    text = models(tmp_path)["sf_sdff_1"]
    assert "  always @(posedge CLK or negedge tree_on)\n    if (tree_on !== 1'b1)\n      stored <= 1'bx;\n" \
           "    else\n      stored <= (D & ~SE) | (SI & SE);" in text
    rise, fall = expected(7, "cell_rise"), expected(7, "cell_fall")
    assert f"(posedge CLK => (Q : (D & ~SE) | (SI & SE))) = ({rise:.4g}, {fall:.4g});" in text
    print("check: D's checks hold while SE is low, SI's while SE is high, each the larger of rise and fall")
    assert "$setuphold(posedge CLK &&& ~SE, D, 12, 3);" in text
    assert "$setuphold(posedge CLK &&& SE, SI, 14, 5);" in text
    print("check: SE's setup is to the rising edge and its hold to the falling edge, never the other way")
    assert "$setup(SE, posedge CLK, 80);" in text and "$hold(negedge CLK, SE, 18);" in text
    specify = text.split("  specify\n", 1)[1]
    checks = [line.strip() for line in specify.splitlines() if re.search(r"[(,] ?SE,", line)]
    assert checks == ["$setup(SE, posedge CLK, 80);", "$hold(negedge CLK, SE, 18);"]
    assert "SE_N" not in text.split("specify", 1)[1]


@pytest.mark.parametrize("checks, message", [
    ({key: value for key, value in SCAN_CHECKS.items() if key != ("SE", "hold_falling", "")},
     "SE needs a setup and a hold to CLK"),
    ({key: value for key, value in SCAN_CHECKS.items() if key != ("D", "hold_rising", "!SE")},
     "D needs a setup and a hold to CLK while !SE"),
    ({**SCAN_CHECKS, ("SE", "setup_falling", ""): (1.0, 2.0)}, "SE has two setup checks"),
    ({**{key: value for key, value in SCAN_CHECKS.items() if key[0] != "SI"},
      ("SI", "setup_rising", "SE = 1"): (14.0, 13.0), ("SI", "hold_rising", "SE = 1"): (4.0, 5.0)},
     "uses more than"),
])
def test_scan_check_missing_or_doubled_fails(tmp_path, checks, message):
    print(f"check: a Liberty whose checks fail with '{message}'")
    path = tmp_path / "scan.lib"
    path.write_text(liberty.library_text(TT, [scan_timing(checks), bias_timing()], "made-up figures"))
    library = verilog.read_liberty(path)
    with pytest.raises(LibertyError, match=message):
        verilog.module(library, library.find("cell", "sf_sdff_1")[0], str(path))


SCAN_BENCH = """`timescale 1ps / 10fs
module bench;
  reg clk, d, si, se;
  wire q, q_n, vbias, vcas;
  sf_bias reference (.VBIAS(vbias), .VCAS(vcas));
  sf_sdff_1 flop (.D(d), .D_N(~d), .SI(si), .SI_N(~si), .SE(se), .SE_N(~se), .CLK(clk), .CLK_N(~clk),
                  .EN(1'b1), .EN_N(1'b0), .VBIAS(vbias), .VCAS(vcas), .Q(q), .Q_N(q_n));
  task tick;
    begin #5000 clk = 1; #5000 $display("scan %b%b", q, q_n); clk = 0; end
  endtask
  initial begin
    clk = 0; d = 1; si = 0; se = 0;
    tick; se = 1;
    tick; si = 1;
    tick; se = 0; d = 0;
    tick; d = 1; si = 0;
    #5000 clk = 1; #100 se = 1; #4900 $display("scan %b%b", q, q_n);
    $finish;
  end
endmodule
"""


def test_icarus_runs_the_scan_model(tmp_path):
    print("check: Icarus Verilog runs sf_sdff_1's model: D with SE low, SI with SE high, on each rising edge")
    models(tmp_path)
    files = [str(tmp_path / "verilog" / f"{cell}.v") for cell in ("sf_sdff_1", "sf_bias")]
    lines = icarus_lines(tmp_path, SCAN_BENCH, files, "scan")
    assert lines == ["scan 10", "scan 01", "scan 10", "scan 01", "scan 10"]


def test_missing_or_garbled_liberty_fails(tmp_path):
    print("check: a missing Liberty file, unbalanced braces and a short values row fail")
    with pytest.raises(LibertyError, match="no such Liberty file"):
        verilog.read_liberty(tmp_path / "none.lib")
    path = library(tmp_path)
    text = path.read_text()
    (tmp_path / "open.lib").write_text(text.rsplit("}", 1)[0])
    with pytest.raises(LibertyError, match="expected '}'"):
        verilog.read_liberty(tmp_path / "open.lib")
    start = text.index('"', text.index("values ( \\\n"))
    end = text.index('"', start + 1)
    (tmp_path / "short.lib").write_text(text[:start + 1] + text[start + 1:end].rsplit(",", 1)[0] + text[end:])
    short = verilog.read_liberty(tmp_path / "short.lib")
    with pytest.raises(LibertyError, match="values are not"):
        verilog.module(short, short.find("cell", "sf_buf_1")[0], "short.lib")


def test_a_table_without_the_stated_entry_fails(tmp_path, monkeypatch):
    print(f"check: a table with no entry at {verilog.ENTRY_SLEW_PS + 1} ps fails rather than reading a neighbour")
    path = library(tmp_path)
    monkeypatch.setattr(verilog, "ENTRY_SLEW_PS", verilog.ENTRY_SLEW_PS + 1)
    assert verilog.main(["--lib", str(path), "--out", str(tmp_path / "verilog")]) == 1


def test_empty_library_fails(tmp_path):
    print("check: a library with no cell gives no model and fails")
    path = tmp_path / "empty.lib"
    path.write_text(liberty.library_text(TT, [], "made-up figures"))
    assert verilog.main(["--lib", str(path), "--out", str(tmp_path / "verilog")]) == 1
    assert not (tmp_path / "verilog").exists()


def test_cell_without_supplies_fails(tmp_path):
    print("check: a cell with no pg_pin fails rather than giving a model without supply ports")
    path = library(tmp_path)
    text = re.sub(r"    pg_pin \((VCC|VEE)\) \{.*?\n    \}\n", "", path.read_text(), flags=re.DOTALL)
    assert "pg_pin" not in text
    (tmp_path / "bare.lib").write_text(text)
    assert verilog.main(["--lib", str(tmp_path / "bare.lib"), "--out", str(tmp_path / "verilog")]) == 1


def test_functionless_cell_with_a_state_fails(tmp_path):
    print("check: a cell with a ff group and no output function fails")
    path = library(tmp_path)
    text = path.read_text().replace('      function : "IQ";\n', "").replace('      function : "IQN";\n', "")
    (tmp_path / "state.lib").write_text(text)
    assert verilog.main(["--lib", str(tmp_path / "state.lib"), "--out", str(tmp_path / "verilog")]) == 1


ROOT = Path(__file__).resolve().parent.parent

# buffer, latch and flop on one EN pair
ENABLED_CELLS = """  sf_bias reference (.VBIAS(vbias), .VCAS(vcas));
  sf_buf_1 buffer (.A(a), .A_N(~a), .EN(en), .EN_N(en_n), .VBIAS(vbias), .VCAS(vcas), .Z(z), .Z_N(z_n));
  sf_lat_1 latch (.D(d), .D_N(~d), .CLK(clk), .CLK_N(~clk), .EN(en), .EN_N(en_n), .VBIAS(vbias), .VCAS(vcas),
                  .Q(lq), .Q_N(lq_n));
  sf_dff_1 flop (.D(d), .D_N(~d), .CLK(clk), .CLK_N(~clk), .EN(en), .EN_N(en_n), .VBIAS(vbias), .VCAS(vcas),
                 .Q(fq), .Q_N(fq_n));
"""

SHUT_OFF_BENCH = """`timescale 1ps / 10fs
module bench;
  reg a, clk, d, en, en_n;
  wire z, z_n, lq, lq_n, fq, fq_n;
  wire vbias, vcas;
""" + ENABLED_CELLS + """  task show;
    $display("buffer %b%b latch %b%b flop %b%b", z, z_n, lq, lq_n, fq, fq_n);
  endtask
  initial begin
    a = 0; clk = 0; d = 0; en = 1; en_n = 0;
    #5000 clk = 1;
    #5000 clk = 0;
    #5000 show; en = 0;
    #1000 en_n = 1;
    #5000 show; a = 1; d = 1;
    #5000 clk = 1;
    #5000 show; clk = 0;
    #5000 a = 0; d = 0;
    #5000 show;
    $finish;
  end
endmodule
"""


def test_committed_models_give_ones_with_the_tree_shut_off(tmp_path):
    print("check: the committed models of sf_buf_1, sf_lat_1 and sf_dff_1 give 1 on both outputs with EN low "
          "and EN_N high, as the transistors do, through a new input and a clock pulse")
    files = [str(ROOT / "verilog" / f"{cell}.v") for cell in ("sf_buf_1", "sf_lat_1", "sf_dff_1", "sf_bias")]
    lines = icarus_lines(tmp_path, SHUT_OFF_BENCH, files, "buffer")
    assert lines == ["buffer 01 latch 01 flop 01"] + ["buffer 11 latch 11 flop 11"] * 3


ENABLE_BENCH = """`timescale 1ps / 10fs
module bench;
  reg a, clk, d, en, en_n;
  wire z, z_n, lq, lq_n, fq, fq_n, sq, sq_n;
  wire vbias, vcas;
""" + ENABLED_CELLS + """  sf_sdff_1 scan (.D(d), .D_N(~d), .SI(1'b0), .SI_N(1'b1), .SE(1'b0), .SE_N(1'b1), .CLK(clk), .CLK_N(~clk),
                  .EN(en), .EN_N(en_n), .VBIAS(vbias), .VCAS(vcas), .Q(sq), .Q_N(sq_n));
  task show(input [8*8-1:0] label);
    $display("%0s buffer %b%b latch %b%b flop %b%b scan %b%b", label, z, z_n, lq, lq_n, fq, fq_n, sq, sq_n);
  endtask
  task pulse;
    begin #5000 clk = 1; #5000 clk = 0; end
  endtask
  initial begin
    a = 1; clk = 0; d = 1; en = 0; en_n = 0;
    pulse; #5000 show("low");
    a = 0; d = 0; en = 1; en_n = 0;
    pulse; #5000 show("on");
    en = 1; en_n = 1;
    #5000 show("high");
    en = 0; en_n = 1; a = 1; d = 1;
    pulse; #5000 show("off");
    en = 1; en_n = 0;
    #5000 show("woken");
    clk = 1; #5000 show("clock");
    clk = 0; d = 0; en = 0; en_n = 1'bx;
    #5000 show("unknown");
    $finish;
  end
endmodule
"""


def test_icarus_runs_the_enable_of_each_model(tmp_path):
    print("check: EN and EN_N at 0 and 0 or 1 and 0 leave every model working; 1 and 1 give x; 0 and 1 give 1 "
          "on both outputs and lose the stored bit until the latch is transparent or the flop is clocked again; "
          "an unknown EN_N with EN low gives x")
    models(tmp_path)
    files = [str(tmp_path / "verilog" / f"{cell}.v") for cell in MODELS]
    lines = icarus_lines(tmp_path, ENABLE_BENCH, files, "buffer")
    assert lines == ["low buffer 10 latch 10 flop 10 scan 10",
                     "on buffer 01 latch 01 flop 01 scan 01",
                     "high buffer x1 latch xx flop xx scan xx",
                     "off buffer 11 latch 11 flop 11 scan 11",
                     "woken buffer 10 latch xx flop xx scan xx",
                     "clock buffer 10 latch 10 flop 10 scan 10",
                     "unknown buffer 1x latch xx flop xx scan xx"]


def test_enable_pins_missing_from_the_liberty_cell_fail(tmp_path):
    print("check: a Liberty sf_buf_1 without EN_N, and a Liberty cell that the catalogue lacks, give no model")
    path = library(tmp_path)
    text = path.read_text()
    start = text.index("    pin (EN_N) {")
    bare = text[:start] + text[text.index("    }\n", start) + 6:]
    (tmp_path / "bare.lib").write_text(bare)
    library_read = verilog.read_liberty(tmp_path / "bare.lib")
    with pytest.raises(LibertyError, match="EN and EN_N are not both inputs"):
        verilog.module(library_read, library_read.find("cell", "sf_buf_1")[0], "bare.lib")
    (tmp_path / "other.lib").write_text(text.replace("cell (sf_buf_1)", "cell (sf_nocell_1)"))
    assert verilog.main(["--lib", str(tmp_path / "other.lib"), "--out", str(tmp_path / "other")]) == 1
    print("check: a Liberty cell with a function, named as a catalogue cell without an enable pair, fails")
    (tmp_path / "tap.lib").write_text(text.replace("cell (sf_buf_1)", "cell (sf_tap)"))
    tap = verilog.read_liberty(tmp_path / "tap.lib")
    with pytest.raises(LibertyError, match="a cell with logic needs an enable pair"):
        verilog.module(tap, tap.find("cell", "sf_tap")[0], "tap.lib")
