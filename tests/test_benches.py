# Bench decks generated from the schematics

import pytest

from characterize import benches, ngspice
from characterize.benches import BenchError
from slipflop import cdl


@pytest.fixture
def schematics():
    return {cell: cdl.read(f"cells/{cell}.cdl", cell) for cell in ("sf_buf_1", "sf_bias")}


def test_limits_deck_covers_every_device_in_every_copy(schematics):
    text = benches.limits(schematics)
    print("checked the device-limit deck's coverage")
    buf = schematics["sf_buf_1"]
    bias = schematics["sf_bias"]
    copies = 4
    assert text.count("xdut") >= copies
    assert f"let hbt_vce_max_all = vector({2 * copies + len(bias.of_model('npn13G2'))})" in text
    nmos = len(buf.of_model("sg13_lv_nmos")) * copies + len(bias.of_model("sg13_lv_nmos"))
    assert f"let nmos_vds_max_all = vector({nmos})" in text
    assert "@q.xbias.xqsense.qnpn13g2[ic]" in text
    assert "v(xdut3.tail)" in text and "en_off en_n_off" in text


def test_swing_deck_reads_the_low_output_of_each_state(schematics):
    text = benches.swing(schematics)
    print("checked which output each state reads")
    lines = text.splitlines()
    copy_a0 = lines.index("* copy 1: A=0, enabled")
    copy_a1 = lines.index("* copy 2: A=1, enabled")
    assert "va_1 a_1 0 {vdd-0.3}" in lines[copy_a0 + 1]
    assert "va_2 a_2 0 {vdd}" in lines[copy_a1 + 1]
    assert "let swing_min_all[0] = (v(vcc)-v(z_1))*1e3" in lines
    assert "let swing_min_all[1] = (v(vcc)-v(z_n_2))*1e3" in lines
    assert "vvee_cell vee_cell 0 {vee_offset}" in lines


def test_disabled_deck_holds_en_low(schematics):
    text = benches.disabled(schematics)
    assert "xdut1 a_1 a_n_1 en_off en_n_off" in text
    assert "let disabled_current = vecmax(disabled_current_all)" in text


def test_cell_without_roles_fails(tmp_path):
    path = tmp_path / "sf_odd_1.cdl"
    path.write_text(".SUBCKT sf_odd_1 A VCC VEE\n*.PININFO A:I VCC:B VEE:B\n.ENDS\n")
    with pytest.raises(BenchError, match="no pin roles"):
        benches.write(["sf_odd_1"], str(tmp_path / "out"), schematics=str(tmp_path / "{cell}.cdl"))


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(cdl.CdlError, match="no such schematic"):
        benches.write(["sf_buf_1"], str(tmp_path), schematics=str(tmp_path / "{cell}.cdl"))


def test_schematic_without_transistors_fails(tmp_path):
    empty = cdl.Subckt("sf_buf_1", ["A", "A_N", "EN", "EN_N", "VBIAS", "VCAS", "Z", "Z_N", "VCC", "VEE"],
                       {}, [])
    with pytest.raises(BenchError, match="no npn13G2"):
        benches.limits({"sf_buf_1": empty})


def test_port_without_role_fails(schematics):
    odd = cdl.Subckt("sf_buf_1", schematics["sf_buf_1"].ports + ["SPARE"], {},
                     schematics["sf_buf_1"].devices)
    with pytest.raises(BenchError, match="SPARE"):
        benches.swing({"sf_buf_1": odd})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_pick_takes_the_extreme_in_either_order(tmp_path, order):
    lines = benches._pick("top", [f"v({node})" for node in order], "vecmax")
    lines += benches._pick("bottom", [f"v({node})" for node in order], "vecmin")
    deck = ngspice.Deck(name=f"pick/{''.join(order)}",
                        circuit="v1 a 0 1.0\nr1 a b 1k\nr2 b 0 3k",
                        control="op\n" + "\n".join(lines) + "\nprint top bottom",
                        figures=("top", "bottom"), timeout=60)
    figures = ngspice.run(deck, str(tmp_path))
    print(f"order {order}: {figures}")
    assert figures["top"] == pytest.approx(1.0)
    assert figures["bottom"] == pytest.approx(0.75)


def test_committed_decks_are_current(schematics, tmp_path):
    benches.write(["sf_buf_1", "sf_bias"], str(tmp_path))
    for kind in benches.KINDS:
        assert (tmp_path / f"{kind}.sp").read_text() == open(f"benches/{kind}.sp").read(), kind
