# Benches run by signoff, copies of a cell side by side

import math

import pytest

from characterize import benches, limits, ngspice
from characterize.benches import BenchError, Copy
from slipflop import cdl
from support import fake_ngspice

SIGNOFF_HEADER = "* ss temp=27 vdd=2.625\n.temp 27\n.param vdd=2.625\n"
PINNED_HEADER = SIGNOFF_HEADER + ".param vee_offset=0\n"


def read(cell):
    return cdl.read(f"cells/{cell}.cdl", cell)


def deck(kind, cell, chosen):
    return benches.bench_deck(kind, cell, read(cell), chosen)


def test_limits_cover_every_device_of_a_copy():
    schematic = read("sf_buf_1")
    circuit, control = benches.bench_deck("limits", "sf_buf_1", schematic, [Copy(1, {"A": 1}, False)])
    print("checked the device-limit deck of a disabled sf_buf_1")
    assert "xdut1 a_1 a_n_1 en_off en_n_off vbias vcas z_1 z_n_1 vcc_1 0 sf_buf_1" in circuit
    assert circuit.count("xbias vbias vcas vcc 0 sf_bias") == 1
    assert "let hbt_vce_max_1_all = vector(2)" in control
    assert f"let nmos_vds_max_1_all = vector({len(schematic.of_model('sg13_lv_nmos'))})" in control
    assert "let hbt_vce_max_1_all[0] = v(z_n_1)-v(xdut1.tail)" in control
    assert control.splitlines()[0] == "op"


def test_limits_of_the_bias_read_its_own_devices():
    circuit, control = deck("limits", "sf_bias", benches.copies("limits", "sf_bias"))
    assert circuit.count("xbias vbias vcas vcc 0 sf_bias") == 1
    assert "@q.xbias.xqsense.qnpn13g2[ic]*1e3" in control
    assert "abs(v(vcas)-v(xbias.replica_s))" in control


def test_copies_cover_every_state_on_and_off():
    assert len(benches.copies("limits", "sf_buf_1")) == 4
    assert len(benches.copies("limits", "sf_lat_1")) == 6 + 4
    assert len(benches.copies("limits", "sf_dff_1")) == 8 + 4
    assert len(benches.copies("swing", "sf_dff_1")) == 8 * 3
    assert all(not copy.enabled for copy in benches.copies("disabled", "sf_dff_1"))
    chosen = benches.copies("limits", "sf_lat_1")
    assert [copy.index for copy in chosen] == list(range(1, len(chosen) + 1))


def test_swing_copies_every_state_at_every_offset():
    chosen = benches.copies("swing", "sf_lat_1", SIGNOFF_HEADER)
    for vee in ("-0.01", "0", "0.01"):
        states = [copy.state for copy in chosen if copy.vee == vee]
        print(f"VEE {vee} V: {len(states)} copies")
        assert states == [copy.state for copy in benches.copies("swing", "sf_lat_1", PINNED_HEADER)]
    assert {copy.vee for copy in chosen} == {"-0.01", "0", "0.01"}


def test_swing_offsets_sit_on_their_own_vee_nodes():
    circuit, control = deck("swing", "sf_buf_1", benches.copies("swing", "sf_buf_1", SIGNOFF_HEADER))
    lines = circuit.splitlines()
    for number, value in ((1, "-0.01"), (2, "0"), (3, "0.01")):
        assert f"vvee_{number} vee_{number} 0 {value}" in lines
    duts = [line for line in lines if line.startswith("xdut")]
    print("\n".join(duts))
    assert [line.split()[-2] for line in duts] == ["vee_1", "vee_1", "vee_2", "vee_2", "vee_3", "vee_3"]
    assert "{vee_offset}" not in circuit


def test_header_with_its_own_offset_runs_that_one():
    chosen = benches.copies("swing", "sf_buf_1", PINNED_HEADER)
    circuit, _ = deck("swing", "sf_buf_1", chosen)
    assert len(chosen) == 2
    assert "vvee_1 vee_1 0 {vee_offset}" in circuit.splitlines()
    assert "vvee_2" not in circuit
    assert benches.offsets(".PARAM VEE_OFFSET = -0.01") == ["{vee_offset}"]
    assert benches.offsets("* no vee_offset=1 here\n.param vdd=2.5") == ["-0.01", "0", "0.01"]


def test_swing_reads_the_low_output():
    for state, low in (({"A": 0}, "z_1"), ({"A": 1}, "z_n_1")):
        circuit, control = deck("swing", "sf_buf_1", [Copy(1, state, True, "0")])
        print(f"A={state['A']} reads {low}")
        assert f"let swing_min_1_all[0] = (v(vcc)-v({low}))*1e3" in control
        assert "let power_1_all[0] = -v(vcc_1)*i(vcc_1)*1e3" in control


def test_held_bits_run_a_transient_from_initial_conditions():
    state = {"D": 1, "CLK": 0, "M": 1, "S": 0}
    circuit, control = deck("swing", "sf_dff_1", [Copy(1, state, True, "0")])
    assert ".ic v(xdut1.m)=2.5 v(xdut1.m_n)=2.2 v(q_n_1)=2.5 v(q_1)=2.2" in circuit
    assert control.splitlines()[:2] == benches.SETTLE
    assert "let swing_min_1_all[0] = trace[last]" in control


def test_one_held_copy_runs_the_transient_for_all():
    chosen = benches.copies("limits", "sf_lat_1")
    held = [copy for copy in chosen if copy.enabled]
    free = [copy for copy in chosen if not copy.enabled]
    _, alone = deck("limits", "sf_lat_1", free)
    assert alone.splitlines()[0] == "op"
    circuit, control = deck("limits", "sf_lat_1", [held[0]] + free)
    print(f"one held copy among {len(free)} disabled ones: {control.splitlines()[:2]}")
    assert control.splitlines()[:2] == benches.SETTLE
    assert circuit.count(".ic ") == 1
    first = free[0].index
    assert f"let hbt_vce_max_{first}_all[0] = trace[last]" in control.splitlines()


def test_disabled_reads_each_copy_supply():
    chosen = benches.copies("disabled", "sf_lat_1")
    circuit, control = deck("disabled", "sf_lat_1", chosen)
    for copy in chosen:
        assert f"vcc_{copy.index} vcc_{copy.index} 0 {{vdd}}" in circuit
        assert f"let disabled_current_{copy.index}_all[0] = -i(vcc_{copy.index})*1e6" in control
    assert "en_off en_n_off" in circuit and "en_on" not in circuit.split("vcc vcc")[1]


# the side of each figure that the specification bounds, so the worst copy is the least or greatest
WORST = {
    "limits": {"hbt_vce_max": "greatest", "hbt_vbc_max": "greatest", "hbt_ic_max": "greatest",
               "nmos_vgs_max": "greatest", "nmos_vgd_max": "greatest", "nmos_vds_max": "greatest"},
    "swing": {"swing_min": "least", "swing_max": "greatest", "tail_min": "least",
              "tail_max": "greatest", "power": "greatest"},
    "disabled": {"disabled_current": "greatest"},
}


def test_every_figure_has_a_known_worst():
    assert {kind: set(names) for kind, names in benches.FIGURES.items()} == \
        {kind: set(names) for kind, names in WORST.items()}
    assert set(benches.TOLERANCES) == {name for names in WORST.values() for name in names}


@pytest.mark.parametrize("kind, cell", [("limits", "sf_lat_1"), ("swing", "sf_buf_1"),
                                        ("disabled", "sf_buf_1")])
def test_deck_picks_the_worst_copy_of_every_figure(kind, cell):
    chosen = benches.copies(kind, cell)
    _, control = deck(kind, cell, chosen)
    lines = control.splitlines()
    for name, side in WORST[kind].items():
        extreme = "vecmin" if side == "least" else "vecmax"
        assert f"let {name} = {extreme}({name}_all)" in lines, name
        assert gathered(control, f"{name}_all") == [f"{name}_{copy.index}" for copy in chosen]
        for copy in chosen:
            assert f"let {name}_{copy.index} = {extreme}({name}_{copy.index}_all)" in lines
    assert lines.count("print " + " ".join(benches.FIGURES[kind])) == 1
    print(f"{kind} of {cell}: {len(chosen)} copies, each figure's worst by its own side")


@pytest.mark.parametrize("kind", sorted(WORST))
@pytest.mark.parametrize("order", [(0.76, 1.2), (1.2, 0.76)])
def test_combine_takes_the_worst_in_either_order(kind, order):
    # unequal copies, as a disabled and an enabled copy of sf_buf_1 give at 2.625 V
    results = [{name: value for name in WORST[kind]} for value in order]
    combined = benches.combine(kind, results)
    print(f"{kind}, copies in order {order}: {combined}")
    for name, side in WORST[kind].items():
        assert combined[name] == (min(order) if side == "least" else max(order)), name


@pytest.mark.parametrize("order", [(1.2614e-06, 0.324068), (0.324068, 1.2614e-06)])
def test_combine_keeps_one_copy_per_figure(order):
    # each figure takes its own worst copy, never a whole copy's row
    first = {name: 1.0 for name in WORST["limits"]}
    second = dict(first)
    first["hbt_vbc_max"], second["hbt_vbc_max"] = order
    second["nmos_vgs_max"] = 1.2
    combined = benches.combine("limits", [first, second])
    assert combined["hbt_vbc_max"] == 0.324068
    assert combined["nmos_vgs_max"] == 1.2


def test_worst_side_agrees_with_the_specification():
    # a figure bounded from above must take the greatest copy, one bounded from below the least
    for kind, names in WORST.items():
        for name, side in names.items():
            bounded = limits.KINDS[name]
            print(f"{name}: spec bounds its {bounded}, bench takes the {side}")
            assert (bounded == "max") == (side == "greatest"), name


def gathered(control, vector):
    """Expressions gathered into VECTOR, by position, through a trace in a transient."""
    expressions, trace = {}, None
    for line in control.splitlines():
        if line.startswith("let trace = "):
            trace = line.removeprefix("let trace = ")
        elif line.startswith(f"let {vector}["):
            position, expression = line.removeprefix(f"let {vector}[").split("] = ")
            expressions[int(position)] = trace if expression == "trace[last]" else expression
    return [expressions[position] for position in sorted(expressions)]


@pytest.mark.parametrize("cell", ["sf_buf_1", "sf_lat_1", "sf_dff_1"])
def test_forward_vbc_is_base_less_collector(cell):
    schematic = read(cell)
    chosen = benches.copies("limits", cell)
    circuit, control = benches.bench_deck("limits", cell, schematic, chosen)
    devices = schematic.of_model("npn13G2")
    for copy in (chosen[0], chosen[-1]):
        _, nodes, _ = benches._copy(cell, schematic, copy)
        expressions = gathered(control, f"hbt_vbc_max_{copy.index}_all")
        assert len(expressions) == len(devices)
        for position, device in enumerate(devices):
            collector, base, _ = (benches._net(nodes, f"xdut{copy.index}", net) for net in device.nets[:3])
            print(f"{cell} copy {copy.index} {device.name}: VBC = {base} - {collector}")
            assert expressions[position] == f"{base}-{collector}"
            assert base != collector


def test_forward_vbc_sense_on_a_known_copy():
    circuit, control = deck("limits", "sf_buf_1", [Copy(3, {"A": 1}, True)])
    # XQ1 has its collector on Z_N and its base on A
    assert "let hbt_vbc_max_3_all[0] = v(a_3)-v(z_n_3)" in control
    assert "let hbt_vce_max_3_all[0] = v(z_n_3)-v(xdut3.tail)" in control


def test_decks_together_and_apart():
    schematic = read("sf_buf_1")
    netlists = ["build/extracted/sf_buf_1.spice", "build/extracted/sf_bias.spice"]
    together = benches.decks("swing", "sf_buf_1", schematic, SIGNOFF_HEADER, netlists)
    apart = benches.decks("swing", "sf_buf_1", schematic, SIGNOFF_HEADER, netlists, apart=True)
    print(f"together {len(together)} deck, apart {len(apart)} decks")
    assert [item.name for item in together] == ["swing_sf_buf_1/copies"]
    assert [item.name for item in apart] == [f"swing_sf_buf_1/copy{index}" for index in range(1, 7)]
    assert together[0].circuit.count(".include ") == 2
    assert together[0].circuit.count("\nxdut") == 6 and together[0].circuit.count("\nxbias") == 1
    assert together[0].figures[:5] == tuple(benches.FIGURES["swing"])
    assert len(together[0].figures) == 5 + 5 * 6
    assert all(item.circuit.count("\nxdut") == 1 for item in apart)
    assert benches.DIRECT_SKIPPED in together[0].circuit.splitlines()
    assert all(benches.DIRECT_SKIPPED not in item.circuit.splitlines() for item in apart)


def test_held_copies_get_decks_of_their_own():
    schematic = read("sf_lat_1")
    netlists = ["build/extracted/sf_lat_1.spice", "build/extracted/sf_bias.spice"]
    built = benches.decks("limits", "sf_lat_1", schematic, SIGNOFF_HEADER, netlists)
    names = [item.name for item in built]
    print(names)
    # six enabled copies hold a bit, four disabled ones do not
    assert names == ["limits_sf_lat_1/copies"] + [f"limits_sf_lat_1/copy{index}" for index in range(1, 7)]
    assert built[0].control.splitlines()[0] == "op"
    assert all(item.control.splitlines()[:2] == benches.SETTLE for item in built[1:])
    assert all(benches.DIRECT_SKIPPED in item.circuit.splitlines() for item in built)
    swing = benches.decks("swing", "sf_lat_1", schematic, SIGNOFF_HEADER, netlists)
    assert len(swing) == 18 and all(item.circuit.count("\nxdut") == 1 for item in swing)


def test_copy_figures_split_a_deck():
    chosen = benches.copies("disabled", "sf_buf_1")
    figures = {"disabled_current": 0.3, "disabled_current_1": 0.3, "disabled_current_2": 0.1}
    assert benches.copy_figures("disabled", chosen[1], figures) == {"disabled_current": 0.1}
    assert benches.copy_figures("disabled", Copy(7, {"A": 1}, False), figures) is None


def test_combine_without_copies_fails():
    with pytest.raises(BenchError, match="no copy"):
        benches.combine("limits", [])
    with pytest.raises(BenchError, match="no copies"):
        deck("limits", "sf_buf_1", [])


def test_bad_kind_or_cell_fails():
    with pytest.raises(BenchError, match="no bench kind"):
        benches.copies("noise", "sf_buf_1")
    with pytest.raises(BenchError, match="has no swing bench"):
        benches.copies("swing", "sf_bias")


def test_schematic_without_transistors_fails():
    empty = cdl.Subckt("sf_buf_1", read("sf_buf_1").ports, {}, [])
    with pytest.raises(BenchError, match="no npn13G2"):
        benches.bench_deck("limits", "sf_buf_1", empty, [Copy(1, {"A": 1}, True)])


def test_port_without_role_fails():
    schematic = read("sf_buf_1")
    odd = cdl.Subckt("sf_buf_1", schematic.ports + ["SPARE"], {}, schematic.devices)
    with pytest.raises(BenchError, match="SPARE"):
        benches.bench_deck("swing", "sf_buf_1", odd, [Copy(1, {"A": 1}, True, "0")])


# comparison of the shared deck with one deck a copy

def figures_of(kind, value):
    return {name: value for name in benches.FIGURES[kind]}


@pytest.mark.parametrize("kind", sorted(WORST))
@pytest.mark.parametrize("sign", [1, -1])
def test_comparison_flags_a_figure_just_past_its_tolerance(kind, sign):
    for name in benches.FIGURES[kind]:
        tolerance, unit = benches.TOLERANCES[name]
        base = figures_of(kind, 1.0)
        inside, outside = dict(base), dict(base)
        inside[name] = 1.0 + sign * tolerance * 0.99
        outside[name] = 1.0 + sign * tolerance * 1.01
        for first, second in ((base, inside), (inside, base)):
            assert benches.disagreements(kind, first, second) == [], name
        for first, second in ((base, outside), (outside, base)):
            found = benches.disagreements(kind, first, second)
            print(found[0])
            assert len(found) == 1 and found[0].startswith(f"{name}:"), name


@pytest.mark.parametrize("value", [None, float("nan"), math.inf, "0.3", True])
def test_comparison_with_missing_or_garbled_figures_fails(value):
    good = figures_of("swing", 300.0)
    bad = dict(good)
    if value is None:
        del bad["tail_min"]
    else:
        bad["tail_min"] = value
    for first, second in ((good, bad), (bad, good)):
        with pytest.raises(BenchError, match="tail_min"):
            benches.disagreements("swing", first, second)


# ngspice runs

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
@pytest.mark.parametrize("transient", [True, False])
def test_pick_takes_the_extreme_in_either_order(tmp_path, order, transient):
    lines = benches._pick("top", [f"v({node})" for node in order], "vecmax", transient)
    lines += benches._pick("bottom", [f"v({node})" for node in order], "vecmin", transient)
    analysis = benches.SETTLE if transient else ["op"]
    deck = ngspice.Deck(name=f"pick/{''.join(order)}{int(transient)}",
                        circuit="v1 a 0 1.0\nr1 a b 1k\nr2 b 0 3k\nc1 b 0 1f",
                        control="\n".join(analysis + lines) + "\nprint top bottom",
                        figures=("top", "bottom"), timeout=60)
    figures = ngspice.run(deck, str(tmp_path))
    print(f"order {order}, transient {transient}: {figures}")
    assert figures["top"] == pytest.approx(1.0)
    assert figures["bottom"] == pytest.approx(0.75)


@pytest.mark.parametrize("order", [(2.5, 1.25), (1.25, 2.5)])
def test_pick_over_copies_in_either_order(tmp_path, order):
    # copies' own figures are scalars, picked without a trace
    lines = [f"let power_{index} = {value}" for index, value in enumerate(order, 1)]
    lines += benches._pick("power", ["power_1", "power_2"], "vecmax", transient=False)
    lines += benches._pick("tail_min", ["power_1", "power_2"], "vecmin", transient=False)
    deck = ngspice.Deck(name=f"copies/{order[0]}", circuit="v1 a 0 1.0\nr1 a 0 1k",
                        control="\n".join(["op"] + lines + ["print power tail_min"]),
                        figures=("power", "tail_min"), timeout=60)
    figures = ngspice.run(deck, str(tmp_path))
    print(f"copies {order}: {figures}")
    assert figures == {"power": 2.5, "tail_min": 1.25}


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["limits", "sf_buf_1"]) == 1
    assert "not set" in capsys.readouterr().err


def signoff_environment(monkeypatch, tmp_path, header="* tt\n.param vdd=2.5\n"):
    (tmp_path / "header.spice").write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_command_with_missing_bias_netlist_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    assert benches.main(["swing", "sf_buf_1", "--bias", str(tmp_path / "none.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_with_garbled_netlist_fails(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    garbled = tmp_path / "cells.spice"
    garbled.write_text(".subckt sf_buf_1 A\nthis is not a netlist\n")
    status = benches.main(["disabled", "sf_buf_1", "--bias", str(garbled)])
    print("a garbled netlist gives status", status)
    assert status == 1


def test_command_missing_a_copy_figure_fails(monkeypatch, tmp_path, capsys):
    # an ngspice that prints the worst but not every copy's own figure
    signoff_environment(monkeypatch, tmp_path)
    (tmp_path / "cells.spice").write_text("* cells\n")
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'disabled_current = 0.1'\n"
                                                "echo 'disabled_current_1 = 0.1'")
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    status = benches.main(["disabled", "sf_buf_1", "--bias", str(tmp_path / "cells.spice")])
    error = capsys.readouterr().err
    print(error.strip())
    assert status == 1 and "disabled_current_2" in error


def test_command_prints_each_copy_and_the_worst(monkeypatch, tmp_path, capsys):
    signoff_environment(monkeypatch, tmp_path)
    (tmp_path / "cells.spice").write_text("* cells\n")
    bin_folder = fake_ngspice(tmp_path / "bin", "echo 'disabled_current = 0.3'\n"
                                                "echo 'disabled_current_1 = 0.3'\n"
                                                "echo 'disabled_current_2 = 0.1'")
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
    assert benches.main(["disabled", "sf_buf_1", "--bias", str(tmp_path / "cells.spice")]) == 0
    output = capsys.readouterr().out
    print(output)
    assert "# disabled_sf_buf_1/copies, copy 2 (A 1, disabled): disabled_current 0.1" in output
    assert output.splitlines()[-1] == "disabled_current = 0.3"


# the comparison command; its ngspice runs take longer than a test should

def stand_in_netlists(folder):
    """Empty netlists in place of the extracted ones, which a fresh clone has not made yet."""
    for cell in ("sf_buf_1", "sf_lat_1", "sf_bias"):
        (folder / f"{cell}.spice").write_text(f"* stand-in for {cell}\n")
    return str(folder / "{cell}.spice")


def test_compare_command_fails_on_a_disagreement(monkeypatch, tmp_path, capsys):
    def fake(kind, cell, point, work, netlists, schematic, workers=2):
        together = figures_of(kind, 1.0)
        apart = dict(together)
        if (kind, cell) == ("limits", "sf_lat_1"):
            apart["hbt_vce_max"] = 1.0 + 1.01 * benches.TOLERANCES["hbt_vce_max"][0]
        return together, apart, benches.disagreements(kind, together, apart)

    monkeypatch.setattr(benches, "compare", fake)
    status = benches.main(["compare", "--work", str(tmp_path), "--netlists", stand_in_netlists(tmp_path)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    assert status == 1
    assert "DISAGREE limits of sf_lat_1: hbt_vce_max" in captured.err
    assert captured.err.count("DISAGREE") == 1


def test_compare_command_passes_when_every_figure_agrees(monkeypatch, tmp_path, capsys):
    seen = []

    def fake(kind, cell, point, work, netlists, schematic, workers=2):
        seen.append((kind, cell, point))
        together = figures_of(kind, 1.0)
        return together, dict(together), []

    monkeypatch.setattr(benches, "compare", fake)
    assert benches.main(["compare", "--work", str(tmp_path), "--netlists", stand_in_netlists(tmp_path)]) == 0
    assert "every figure agrees" in capsys.readouterr().out
    assert {(kind, cell) for kind, cell, _ in seen} == \
        {(kind, cell) for kind in WORST for cell in ("sf_buf_1", "sf_lat_1")}


def test_compare_command_without_netlists_fails(tmp_path, capsys):
    status = benches.main(["compare", "--work", str(tmp_path),
                           "--netlists", str(tmp_path / "none" / "{cell}.spice")])
    assert status == 1 and "missing" in capsys.readouterr().err


# the scan flop: selects, the split tree and its idle half

def test_halves_of_the_scan_flop_follow_their_select_switches():
    found = benches.halves("sf_sdff_1", read("sf_sdff_1"))
    for half in found:
        print(f"on at SE = {half.on}: {sorted(half.devices)}, under the switch {half.below}")
    by_level = {half.on: half for half in found}
    assert by_level[0].devices == {"XQMD", "XQMD_N", "XQMCD", "XQMCD_N", "XMMCD", "XMMSD", "XMMMD"}
    assert by_level[1].devices == {"XQMS", "XQMS_N", "XQMCS", "XQMCS_N", "XMMCS", "XMMSS", "XMMMS"}
    assert (by_level[0].below, by_level[1].below) == ("MMIDD", "MMIDS")
    assert {half.select for half in found} == {"SE"}
    assert benches.halves("sf_dff_1", read("sf_dff_1")) == []


@pytest.mark.parametrize("select, idle, busy", [(0, "XQMS", "XQMD"), (1, "XQMD", "XQMS")])
def test_idle_half_is_the_one_the_select_leaves_off(select, idle, busy):
    schematic = read("sf_sdff_1")
    state = {"D": 1, "SI": 0, "CLK": 1, "SE": select, "M": 1, "S": 1}
    found = benches.idle_devices("sf_sdff_1", schematic, state)
    print(f"SE {select}: idle {sorted(found)}")
    assert idle in found and busy not in found
    assert "XQMH" not in found and "XQSC" not in found


def scan_copy(select, enabled=True):
    state = {"D": 1, "SI": 0, "CLK": 1, "SE": select}
    if enabled:
        state.update(M=1, S=1)
    return Copy(3, state, enabled)


@pytest.mark.parametrize("select", [0, 1])
def test_selects_are_driven_at_cmos_levels(select):
    circuit, _ = deck("limits", "sf_sdff_1", [scan_copy(select)])
    lines = circuit.splitlines()
    true, complement = ("1.2", "0") if select else ("0", "1.2")
    print([line for line in lines if line.startswith("vse")])
    assert f"vse_3 se_3 0 {true}" in lines and f"vse_n_3 se_n_3 0 {complement}" in lines
    assert not any(line.startswith("vse") and "vdd" in line for line in lines)
    assert "xdut3 d_3 d_n_3 si_3 si_n_3 se_3 se_n_3 clk_3 clk_n_3 en_on en_n_on vbias vcas " \
           "q_3 q_n_3 vcc_3 0 sf_sdff_1" in lines


@pytest.mark.parametrize("select, idle, busy", [(0, "xqms", "xqmd"), (1, "xqmd", "xqms")])
def test_idle_half_has_figures_of_its_own(select, idle, busy):
    schematic = read("sf_sdff_1")
    copy = scan_copy(select)
    _, control = benches.bench_deck("limits", "sf_sdff_1", schematic, [copy])
    _, nodes, _ = benches._copy("sf_sdff_1", schematic, copy)
    own = gathered(control, "idle_hbt_vbc_max_3_all")
    rest = gathered(control, "hbt_vbc_max_3_all")
    devices = {device.name.lower(): device for device in schematic.of_model("npn13G2")}

    def vbc(name):
        collector, base, _ = (benches._net(nodes, "xdut3", net) for net in devices[name].nets[:3])
        return f"{base}-{collector}"

    print(f"SE {select}: idle VBC {own}")
    assert len(own) == 4 and len(rest) == len(devices) - 4
    assert vbc(idle) in own and vbc(idle) not in rest
    assert vbc(busy) in rest and vbc(busy) not in own
    assert len(gathered(control, "idle_nmos_vds_max_3_all")) == 3
    assert len(gathered(control, "hbt_ic_max_3_all")) == len(devices)


def test_split_tree_current_is_all_four_clock_transistors():
    _, control = deck("swing", "sf_sdff_1", [Copy(1, scan_copy(1).state, True, "0")])
    currents = gathered(control, "tail_min_1_all")
    print(currents)
    assert currents[0] == ("(@q.xdut1.xqmcd.qnpn13g2[ic]+@q.xdut1.xqmcd_n.qnpn13g2[ic]"
                           "+@q.xdut1.xqmcs.qnpn13g2[ic]+@q.xdut1.xqmcs_n.qnpn13g2[ic])*1e6")
    assert currents[1] == "(@q.xdut1.xqsc.qnpn13g2[ic]+@q.xdut1.xqsc_n.qnpn13g2[ic])*1e6"


def test_scan_flop_copies_cover_both_selects():
    limits_copies = benches.copies("limits", "sf_sdff_1")
    print(f"{len(limits_copies)} device-limit copies")
    assert len([copy for copy in limits_copies if copy.enabled]) == 32
    assert len([copy for copy in limits_copies if not copy.enabled]) == 16
    assert len(benches.copies("swing", "sf_sdff_1")) == 32 * 3
    for enabled in (True, False):
        assert {copy.state["SE"] for copy in limits_copies if copy.enabled == enabled} == {0, 1}


def test_idle_figures_only_for_split_trees():
    names = benches.figures("limits", "sf_sdff_1")
    print(sorted(names))
    assert set(names) == set(benches.FIGURES["limits"]) | {f"idle_{name}" for name in benches.IDLE_FIGURES}
    assert "idle_hbt_ic_max" not in names
    assert benches.figures("limits", "sf_dff_1") == benches.FIGURES["limits"]
    assert benches.figures("swing", "sf_sdff_1") == benches.FIGURES["swing"]
    for name in names:
        assert limits.KINDS[name.removeprefix("idle_")] == "max"
        assert benches.tolerance(name) == benches.TOLERANCES[name.removeprefix("idle_")]


@pytest.mark.parametrize("order", [(0.31, 0.52), (0.52, 0.31)])
def test_combine_takes_the_worst_idle_figure_in_either_order(order):
    results = [{name: value for name in benches.figures("limits", "sf_sdff_1")} for value in order]
    combined = benches.combine("limits", results, "sf_sdff_1")
    print(f"copies {order}: {combined['idle_hbt_vbc_max']}")
    assert all(value == 0.52 for value in combined.values())
    with pytest.raises(KeyError):
        benches.combine("limits", [{name: 1.0 for name in benches.FIGURES["limits"]}], "sf_sdff_1")


def scan_schematic(change):
    """The scan flop's schematic with one device line changed, as a Subckt."""
    schematic = read("sf_sdff_1")
    devices = [cdl.Device(device.name, device.model, list(device.nets), device.params)
               for device in schematic.devices]
    change(devices)
    return cdl.Subckt("sf_sdff_1", schematic.ports, schematic.directions, devices)


def rewire(name, position, net):
    def change(devices):
        next(device for device in devices if device.name == name).nets[position] = net
    return change


@pytest.mark.parametrize("change, message", [
    (rewire("XMMSS", 1, "SE_N"), "not turned on by opposite levels"),
    (rewire("XMMSS", 1, "VCAS"), "has 0 select switches"),
    (rewire("XMMCS", 1, "SE"), "has 2 select switches"),
    (rewire("XQMCS_N", 2, "MTAILD"), "has emitters on"),
    (lambda devices: devices.remove(next(d for d in devices if d.name == "XQMCD")), "is not two npn13G2"),
    (rewire("XMMCS", 0, "MTAILD"), "has 2 select switches"),
])
def test_split_tree_that_does_not_trace_fails(change, message):
    schematic = scan_schematic(change)
    with pytest.raises(BenchError, match=message) as caught:
        benches.halves("sf_sdff_1", schematic)
    print(f"raised: {caught.value}")


def test_disabled_scan_copies_cool_down_from_the_hot_start():
    chosen = benches.copies("disabled", "sf_sdff_1")
    circuit, control = benches.bench_deck("disabled", "sf_sdff_1", read("sf_sdff_1"), chosen, temperature=27)
    lines = control.splitlines()
    print(lines[:2])
    assert lines[:2] == ["dc temp 125 27 -98", "let last = length(v(vcc)) - 1"]
    assert "let disabled_current_1_all[0] = trace[last]" in lines
    assert f".nodeset v(vbias)={benches.BIAS_GUESS} v(vcas)={benches.CASCODE_GUESS}" in circuit.splitlines()
    se_low = next(copy for copy in chosen if copy.state["SE"] == 0)
    assert f".nodeset v(xdut{se_low.index}.mmids)=0" in circuit.splitlines()
    _, hot = benches.bench_deck("disabled", "sf_sdff_1", read("sf_sdff_1"), chosen, temperature=125)
    assert hot.splitlines()[0] == "op" and "trace[last]" not in hot
    _, plain = deck("disabled", "sf_dff_1", benches.copies("disabled", "sf_dff_1"))
    assert plain.splitlines()[0] == "op"


@pytest.mark.parametrize("temperature", [None, float("nan"), "27", True])
def test_disabled_scan_copies_without_a_temperature_fail(temperature):
    with pytest.raises(BenchError, match="temperature"):
        benches.bench_deck("disabled", "sf_sdff_1", read("sf_sdff_1"),
                           benches.copies("disabled", "sf_sdff_1"), temperature=temperature)


@pytest.mark.parametrize("header, expected", [
    (SIGNOFF_HEADER, 27.0), ("* h\n.TEMP -40\n", -40.0), ("* h\n.temp 27\n.temp 125\n", None),
    ("* no temperature\n", None), ("* h\n.temp hot\n", None)])
def test_header_temperature(header, expected):
    print(f"{header!r} sets {expected}")
    assert benches.header_temperature(header) == expected


def test_decks_of_the_scan_flop_take_the_header_temperature():
    schematic = read("sf_sdff_1")
    netlists = ["build/extracted/sf_sdff_1.spice", "build/extracted/sf_bias.spice"]
    built = benches.decks("limits", "sf_sdff_1", schematic, "* h\n.temp -40\n.param vdd=2.375\n", netlists)
    print([item.name for item in built[:3]], built[0].control.splitlines()[0])
    assert built[0].name == "limits_sf_sdff_1/copies"
    assert built[0].control.splitlines()[0] == "dc temp 125 -40 -165"
    assert len(built) == 1 + 32
    with pytest.raises(BenchError, match="temperature"):
        benches.decks("disabled", "sf_sdff_1", schematic, "* h\n.param vdd=2.375\n", netlists)


def test_cooling_picks_the_last_point(tmp_path):
    # a diode's voltage after the sweep down is its voltage at the target temperature
    circuit = "vcc vcc 0 1\nr1 vcc a 100k\nd1 a 0 dmodel\n.model dmodel d is=1e-14\n.temp 27"
    lines = benches.cooling(27.0) + benches._pick("swept", ["v(a)"], "vecmax", transient=True)
    cooled = ngspice.Deck(name="cooling/swept", circuit=circuit, control="\n".join(lines + ["print swept"]),
                          figures=("swept",), timeout=60)
    direct = ngspice.Deck(name="cooling/direct", circuit=circuit, control="op\nlet direct = v(a)\nprint direct",
                          figures=("direct",), timeout=60)
    swept = ngspice.run(cooled, str(tmp_path))["swept"]
    plain = ngspice.run(direct, str(tmp_path))["direct"]
    print(f"diode at 27 C: {swept} V after the sweep, {plain} V directly")
    # the sweep's last point agrees to ngspice's own tolerance (reltol 1e-3); at 125 C the
    # diode sits about 0.2 V lower
    assert swept == pytest.approx(plain, rel=1e-3)
    assert benches.cooling(27.0)[0] == "dc temp 125 27 -98"


def test_limits_file_holds_the_scan_flop_as_the_flop():
    import tomllib
    with open(limits.LIMITS_FILE, "rb") as handle:
        data = tomllib.load(handle)
    rows = {row["name"]: row for row in data["spec"]}
    benches_named = {entry["name"]: entry for entry in data["bench"]}
    flop = [row for row in rows.values()
            if row["figure"].split(".")[0] in {f"{kind}_sf_dff_1" for kind in benches.FIGURES}]
    print(f"{len(flop)} rows of sf_dff_1's benches")
    assert len(flop) == 13
    for row in flop:
        twin = next(other for other in rows.values()
                    if other["figure"] == row["figure"].replace("sf_dff_1", "sf_sdff_1")
                    and other.get("stretch") == row.get("stretch"))
        for key in ("min", "max", "corners", "at", "unit"):
            assert twin.get(key) == row.get(key), (row["name"], key)
    for kind in ("swing", "limits", "disabled"):
        entry = benches_named[f"{kind}_sf_sdff_1"]
        assert entry["command"] == f"python3 -m characterize.benches {kind} sf_sdff_1"
    for name in benches.IDLE_FIGURES:
        idle = rows[f"idle_{name}_sf_sdff_1"]
        base = rows[f"{name}_sf_sdff_1"]
        print(f"idle_{name}: max {idle['max']} {idle['unit']}")
        assert idle["figure"] == f"limits_sf_sdff_1.idle_{name}"
        assert (idle["max"], idle["at"], idle.get("corners")) == (base["max"], base["at"], base.get("corners"))
    power = next(row for row in rows.values() if row["figure"] == "swing_sf_sdff_1.power")
    assert power["max"] == rows["flop_power"]["max"]
