# Benches run by signoff, one small deck a cell copy

import pytest

from characterize import benches, limits, ngspice
from characterize.benches import BenchError
from slipflop import cdl


def read(cell):
    return cdl.read(f"cells/{cell}.cdl", cell)


def test_limits_cover_every_device_of_a_copy():
    schematic = read("sf_buf_1")
    circuit, control = benches.copy_deck("limits", "sf_buf_1", schematic, ({"A": 1}, False))
    print("checked the device-limit deck of a disabled sf_buf_1")
    assert "xdut1 a_1 a_n_1 en_off en_n_off vbias vcas z_1 z_n_1 vcc_1 0 sf_buf_1" in circuit
    assert "let hbt_vce_max_all = vector(2)" in control
    assert f"let nmos_vds_max_all = vector({len(schematic.of_model('sg13_lv_nmos'))})" in control
    assert "let hbt_vce_max_all[0] = v(z_n_1)-v(xdut1.tail)" in control
    assert control.splitlines()[0] == "op"


def test_limits_of_the_bias_read_its_own_devices():
    circuit, control = benches.copy_deck("limits", "sf_bias", read("sf_bias"), None)
    assert "@q.xbias.xqsense.qnpn13g2[ic]*1e3" in control
    assert "abs(v(vcas)-v(xbias.replica_s))" in control


def test_copies_cover_every_state_on_and_off():
    assert len(benches.copies("limits", "sf_buf_1")) == 4
    assert len(benches.copies("limits", "sf_lat_1")) == 6 + 4
    assert len(benches.copies("limits", "sf_dff_1")) == 8 + 4
    assert len(benches.copies("swing", "sf_dff_1")) == 8
    assert all(not enabled for _, enabled in benches.copies("disabled", "sf_dff_1"))


def test_swing_reads_the_low_output():
    schematic = read("sf_buf_1")
    for state, low in (({"A": 0}, "z_1"), ({"A": 1}, "z_n_1")):
        circuit, control = benches.copy_deck("swing", "sf_buf_1", schematic, (state, True))
        print(f"A={state['A']} reads {low}")
        assert f"let swing_min_all[0] = (v(vcc)-v({low}))*1e3" in control
        assert "vvee_cell vee_cell 0 {vee_offset}" in circuit


def test_held_bits_run_a_transient_from_initial_conditions():
    state = {"D": 1, "CLK": 0, "M": 1, "S": 0}
    circuit, control = benches.copy_deck("swing", "sf_dff_1", read("sf_dff_1"), (state, True))
    assert ".ic v(xdut1.m)=2.5 v(xdut1.m_n)=2.2 v(q_n_1)=2.5 v(q_1)=2.2" in circuit
    assert control.splitlines()[:2] == benches.SETTLE
    assert "let swing_min_all[0] = trace[last]" in control


def test_disabled_reads_the_cell_supply():
    circuit, control = benches.copy_deck("disabled", "sf_lat_1", read("sf_lat_1"),
                                         ({"D": 0, "CLK": 1}, False))
    assert "en_off en_n_off" in circuit and "-i(vcc_1)*1e6" in control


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
    state = benches.copies("limits", cell)[0]
    circuit, control = benches.copy_deck("limits", cell, schematic, state)
    _, nodes, _ = benches._copy(cell, schematic, 1, *state)
    expressions = gathered(control, "hbt_vbc_max_all")
    devices = schematic.of_model("npn13G2")
    assert len(expressions) == len(devices)
    for position, device in enumerate(devices):
        collector, base, _ = (benches._net(nodes, "xdut1", net) for net in device.nets[:3])
        print(f"{cell} {device.name}: VBC = {base} - {collector}")
        assert expressions[position] == f"{base}-{collector}"
        assert base != collector


def test_forward_vbc_sense_on_a_known_copy():
    circuit, control = benches.copy_deck("limits", "sf_buf_1", read("sf_buf_1"), ({"A": 1}, True))
    # XQ1 has its collector on Z_N and its base on A
    assert "let hbt_vbc_max_all[0] = v(a_1)-v(z_n_1)" in control
    assert "let hbt_vce_max_all[0] = v(z_n_1)-v(xdut1.tail)" in control


def test_combine_without_copies_fails():
    with pytest.raises(BenchError, match="no copy"):
        benches.combine("limits", [])


def test_bad_kind_or_cell_fails():
    with pytest.raises(BenchError, match="no bench kind"):
        benches.copies("noise", "sf_buf_1")
    with pytest.raises(BenchError, match="has no swing bench"):
        benches.copies("swing", "sf_bias")


def test_schematic_without_transistors_fails():
    empty = cdl.Subckt("sf_buf_1", read("sf_buf_1").ports, {}, [])
    with pytest.raises(BenchError, match="no npn13G2"):
        benches.copy_deck("limits", "sf_buf_1", empty, ({"A": 1}, True))


def test_port_without_role_fails():
    schematic = read("sf_buf_1")
    odd = cdl.Subckt("sf_buf_1", schematic.ports + ["SPARE"], {}, schematic.devices)
    with pytest.raises(BenchError, match="SPARE"):
        benches.copy_deck("swing", "sf_buf_1", odd, ({"A": 1}, True))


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


def test_command_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert benches.main(["limits", "sf_buf_1"]) == 1
    assert "not set" in capsys.readouterr().err


def test_command_with_missing_bias_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benches.main(["swing", "sf_buf_1", "--bias", str(tmp_path / "none.spice")]) == 1
    assert "missing" in capsys.readouterr().err


def test_command_with_garbled_netlist_fails(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param vdd=2.5\n")
    garbled = tmp_path / "cells.spice"
    garbled.write_text(".subckt sf_buf_1 A\nthis is not a netlist\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = benches.main(["disabled", "sf_buf_1", "--bias", str(garbled)])
    print("a garbled netlist gives status", status)
    assert status == 1
