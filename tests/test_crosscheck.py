# Second methods for bench and Liberty figures

import math

import pytest

from characterize import crosscheck
from characterize.crosscheck import Copy, CrosscheckError

LIBERTY = """
library (slipflop_tt) {
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : 2.5;
  nom_temperature : 27;
  cell (sf_buf_1) {
    cell_leakage_power : 1.3173e+06;
    leakage_power () {
      when : "A";
      value : 1.3173e+06;
    }
    pin (EN) {
      direction : input;
      capacitance : 4.0703;
    }
    pin (EN_N) {
      direction : input;
      capacitance : 2.2121;
    }
  }
  cell (sf_dff_1) {
    cell_leakage_power : 3.6416e+06;
  }
}
"""


@pytest.mark.parametrize("first, second, agree", [
    (1.0, 1.0099, True), (1.0099, 1.0, True),
    (1.0, 1.0102, False), (1.0102, 1.0, False),
    (3.64, 1.82, False), (1.82, 3.64, False),
])
def test_relative_tolerance_in_both_orders(first, second, agree):
    result = crosscheck.compare("power", first, second, "mW", relative=0.01)
    print(result.text)
    assert result.agree is agree


@pytest.mark.parametrize("first, second, agree", [
    (0.324, 0.3289, True), (0.3289, 0.324, True),
    (0.324, 0.3291, False), (0.3291, 0.324, False),
])
def test_absolute_tolerance_in_both_orders(first, second, agree):
    result = crosscheck.compare("vbc", first, second, "V", absolute=0.005)
    print(result.text)
    assert result.agree is agree


@pytest.mark.parametrize("first, second", [(0.324, -0.324), (-0.11, 0.11), (1e-4, -1e-4)])
def test_swapped_sense_never_agrees(first, second):
    result = crosscheck.compare("vbc", first, second, "V", absolute=0.005)
    print(result.text)
    assert not result.agree


@pytest.mark.parametrize("first, second", [(None, 1.0), (1.0, "1.0"), (math.nan, 1.0),
                                           (1.0, math.inf), (True, 1.0)])
def test_missing_or_garbled_figure_fails(first, second):
    print(f"check: {first!r} against {second!r} raises")
    with pytest.raises(CrosscheckError):
        crosscheck.compare("x", first, second, "V", absolute=0.005)


def test_one_tolerance_only():
    with pytest.raises(CrosscheckError):
        crosscheck.compare("x", 1.0, 1.0, "V")
    with pytest.raises(CrosscheckError):
        crosscheck.compare("x", 1.0, 1.0, "V", relative=0.01, absolute=0.01)


def test_bench_figures_are_read():
    text = ("# limits_sf_buf_1/copy1: hbt_vce_max 0.85\n"
            "hbt_vce_max = 0.850874\nhbt_vbc_max = 0.3240682\n")
    figures = crosscheck.bench_figures(text, ["hbt_vce_max", "hbt_vbc_max"])
    assert figures == {"hbt_vce_max": 0.850874, "hbt_vbc_max": 0.3240682}


@pytest.mark.parametrize("text", [
    "hbt_vce_max = 0.85\n",
    "hbt_vce_max = 0.85\nhbt_vbc_max = 0.32.1\n",
    "hbt_vce_max = 0.85\nhbt_vbc_max = nan\n",
    "hbt_vce_max = 0.85\nhbt_vbc_max = 0.32\nhbt_vbc_max = 0.33\n",
    "",
])
def test_bench_output_missing_or_garbled_fails(text):
    print(f"check: bench output {text!r} fails")
    with pytest.raises(CrosscheckError):
        crosscheck.bench_figures(text, ["hbt_vce_max", "hbt_vbc_max"])


def test_liberty_figures_are_read_with_their_units():
    assert crosscheck.liberty_leakage_mw(LIBERTY, "sf_dff_1") == pytest.approx(3.6416)
    assert crosscheck.liberty_leakage_mw(LIBERTY.replace('"1nW"', '"1uW"'), "sf_buf_1") \
        == pytest.approx(1317.3)
    assert crosscheck.liberty_pin_capacitance_ff(LIBERTY, "sf_buf_1", "EN") == 4.0703
    assert crosscheck.liberty_pin_capacitance_ff(LIBERTY, "sf_buf_1", "EN_N") == 2.2121
    assert crosscheck.liberty_pin_capacitance_ff(LIBERTY.replace("(1, ff)", "(1, pf)"),
                                                 "sf_buf_1", "EN") == pytest.approx(4070.3)
    assert crosscheck.liberty_point(LIBERTY) == (2.5, 27.0)


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("cell (sf_dff_1)", "cell (sf_dff_2)"),
    lambda text: text.replace("cell_leakage_power : 3.6416e+06;", ""),
    lambda text: text.replace("3.6416e+06", "3.6416e+06x"),
    lambda text: text.replace('"1nW"', '"1kW"'),
    lambda text: text[:text.rindex("}")].rstrip().rstrip("}"),
])
def test_liberty_leakage_missing_or_garbled_fails(broken):
    with pytest.raises(CrosscheckError) as caught:
        crosscheck.liberty_leakage_mw(broken(LIBERTY), "sf_dff_1")
    print(f"  raised: {caught.value}")


@pytest.mark.parametrize("broken", [
    lambda text: text.replace("pin (EN)", "pin (EX)"),
    lambda text: text.replace("capacitance : 4.0703;", ""),
    lambda text: text.replace("capacitive_load_unit (1, ff);", ""),
    lambda text: text.replace("nom_voltage : 2.5;", ""),
])
def test_liberty_capacitance_missing_or_garbled_fails(broken):
    with pytest.raises(CrosscheckError) as caught:
        crosscheck.liberty_pin_capacitance_ff(broken(LIBERTY), "sf_buf_1", "EN")
        crosscheck.liberty_point(broken(LIBERTY))
    print(f"  raised: {caught.value}")


HBTS = [("z_n", "a", "x.tail"), ("z", "a_n", "x.tail")]
NMOS = [("x.tail", "vcas", "x.mid"), ("x.mid", "x.vg", "0")]


@pytest.mark.parametrize("order", [1, -1])
def test_device_voltages_take_the_greatest_in_both_orders(order):
    volts = {"z_n": 2.325, "z": 2.625, "a": 2.625, "a_n": 2.325, "x.tail": 1.774,
             "vcas": 1.243, "x.mid": 0.474, "x.vg": 0.769}
    figures = crosscheck.device_voltages(HBTS[::order], NMOS[::order], volts)
    print(f"order {order}: {figures}")
    assert figures["hbt_vce_max"] == pytest.approx(2.625 - 1.774)
    assert figures["hbt_vbc_max"] == pytest.approx(0.3)
    assert figures["nmos_vds_max"] == pytest.approx(1.774 - 0.474)
    assert figures["nmos_vgs_max"] == pytest.approx(0.769)
    assert figures["nmos_vgd_max"] == pytest.approx(1.774 - 1.243)


def test_forward_vbc_is_base_less_collector():
    # a collector above its base is a reverse-biased junction, so VBC is negative
    volts = {"z_n": 2.5, "z": 2.5, "a": 2.2, "a_n": 2.2, "x.tail": 1.4, "vcas": 1.2,
             "x.mid": 0.4, "x.vg": 0.7}
    assert crosscheck.device_voltages(HBTS, NMOS, volts)["hbt_vbc_max"] == pytest.approx(-0.3)


def test_device_voltages_without_a_node_or_device_fail():
    volts = {"z_n": 2.5, "z": 2.5, "a": 2.2, "a_n": 2.2, "vcas": 1.2, "x.mid": 0.4, "x.vg": 0.7}
    with pytest.raises(CrosscheckError):
        crosscheck.device_voltages(HBTS, NMOS, volts)
    with pytest.raises(CrosscheckError):
        crosscheck.device_voltages([], NMOS, dict(volts, **{"x.tail": 1.4}))


def test_copy_has_its_own_supply_bias_and_enable_sources():
    ports = ["a", "a_n", "en", "en_n", "vbias", "vcas", "z", "z_n", "vcc", "vee"]
    lines, nodes = crosscheck.copy_lines("sf_buf_1", Copy(2, {"A": 0}, False), ports)
    text = "\n".join(lines)
    print(text)
    assert "vvee2 vee2 0 0" in text and "vvcc2 vcc2 0 {vdd}" in text
    assert "vvbias2 vbias c2_vbias 0" in text
    assert "vin2_a c2_a 0 {vdd-0.3}" in text and "vin2_a_n c2_a_n 0 {vdd}" in text
    assert "ven2 c2_en 0 0" in text and "ven2_n c2_en_n 0 1.2" in text
    assert lines[-1] == "xc2 c2_a c2_a_n c2_en c2_en_n c2_vbias c2_vcas c2_z c2_z_n vcc2 vee2 sf_buf_1"
    assert crosscheck.copy_sources("sf_buf_1", Copy(2, {"A": 0}, False)) == \
        ["vin2_a", "vin2_a_n", "ven2", "ven2_n"]


def test_copy_with_a_loose_port_or_stored_bit_fails():
    ports = ["a", "a_n", "en", "en_n", "vbias", "vcas", "z", "z_n", "vcc", "vee", "spare"]
    with pytest.raises(CrosscheckError, match="spare"):
        crosscheck.copy_lines("sf_buf_1", Copy(1, {"A": 1}, True), ports)
    with pytest.raises(CrosscheckError, match="stores a bit"):
        crosscheck.copy_lines("sf_lat_1", Copy(1, {"D": 1, "CLK": 1, "S": 1}, True), ports)


@pytest.mark.parametrize("values, mean", [([2.0, 2.0, 2.0], 2.0), ([1.0, 2.0, 3.0, 4.0, 5.0], 3.0),
                                          ([0.0, 0.0625, 0.25, 0.5625, 1.0], 1 / 3)])
def test_simpson_mean(values, mean):
    # the last case is x squared on 0 to 1, which Simpson's rule integrates exactly
    assert crosscheck.simpson(values, 1.0) == pytest.approx(mean)


@pytest.mark.parametrize("values", [[1.0], [1.0, 2.0], [1.0, 2.0, 3.0, 4.0]])
def test_simpson_needs_an_odd_count(values):
    with pytest.raises(CrosscheckError):
        crosscheck.simpson(values, 1.0)


def test_bench_without_its_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(crosscheck, "EXTRACTED", tmp_path)
    monkeypatch.setattr(crosscheck, "RUNS", {})
    with pytest.raises(CrosscheckError, match="missing"):
        crosscheck.run_bench("limits", "sf_buf_1", crosscheck.LIMITS_POINT, tmp_path / "work")


def test_command_without_liberty_fails(tmp_path, capsys):
    status = crosscheck.main(["--work", str(tmp_path), "--liberty", str(tmp_path / "none.lib")])
    print("a missing Liberty gives status", status)
    assert status == 1
    assert "failed" in capsys.readouterr().err


# the scan flop

SPLIT = """* split master, as an extraction might list it
.subckt sf_sdff_1 D D_N SI SI_N SE SE_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE
XQMH m_n m mhold VEE npn13g2 nx=1
XQMH_N m m_n mhold VEE npn13g2 nx=1
XQMD m_n D mdata VEE npn13g2 nx=1
XQMD_N m D_N mdata VEE npn13g2 nx=1
XQMCD mdata clks_n mtaild VEE npn13g2 nx=1
XQMCD_N mhold clks mtaild VEE npn13g2 nx=1
XQMS m_n SI mscan VEE npn13g2 nx=1
XQMS_N m SI_N mscan VEE npn13g2 nx=1
XQMCS mscan clks_n mtails VEE npn13g2 nx=1
XQMCS_N mhold clks mtails VEE npn13g2 nx=1
XQSC sdata clks stail VEE npn13g2 nx=1
XQF VCC CLK clks VEE npn13g2 nx=1
X0 mtaild VCAS mseld VEE sg13_lv_nmos w=2u l=0.13u
X1 mseld VCAS mtaild VEE sg13_lv_nmos w=2u l=0.13u
X2 mmidd SE_N mseld VEE sg13_lv_nmos w=2u l=0.13u
X3 mmidd vg VEE VEE sg13_lv_nmos w=2u l=0.5u
X4 mtails VCAS msels VEE sg13_lv_nmos w=2u l=0.13u
X5 msels SE mmids VEE sg13_lv_nmos w=2u l=0.13u
X6 VEE vg mmids VEE sg13_lv_nmos w=2u l=0.5u
X7 stail VCAS smid VEE sg13_lv_nmos w=2u l=0.13u
X8 clks VCAS fmid VEE sg13_lv_nmos w=2u l=0.13u
.ends sf_sdff_1
"""


def split_devices(text=SPLIT, order=1):
    _, devices = crosscheck.parse_subckt(text, "sf_sdff_1")
    return devices[::order]


@pytest.mark.parametrize("order", [1, -1])
def test_scan_halves_are_traced_from_the_select_switches(order):
    halves = crosscheck.scan_halves(split_devices(order=order))
    for port, (names, tails) in sorted(halves.items()):
        print(f"{port}: {sorted(names)} on {tails}")
    assert halves["se_n"][0] == {"x0", "x1", "x2", "x3", "xqmcd", "xqmcd_n", "xqmd", "xqmd_n"}
    assert halves["se"][0] == {"x4", "x5", "x6", "xqmcs", "xqmcs_n", "xqms", "xqms_n"}
    assert (halves["se_n"][1], halves["se"][1]) == ({"mtaild"}, {"mtails"})


@pytest.mark.parametrize("change, message", [
    (("X5 msels SE mmids", "X5 msels VCAS mmids"), "no NMOS has its gate on se"),
    (("X4 mtails VCAS msels", "X4 mtailx VCAS msels"), "no HBT stands"),
    (("XQMCS mscan clks_n mtails", "XQMCS mhold clks_n mtails"), "no data pair"),
])
def test_scan_halves_that_do_not_trace_fail(change, message):
    with pytest.raises(CrosscheckError, match=message) as caught:
        crosscheck.scan_halves(split_devices(SPLIT.replace(*change)))
    print(f"raised: {caught.value}")


@pytest.mark.parametrize("order", [1, -1])
def test_tree_currents_put_both_master_tails_in_one_tree(order):
    devices = split_devices()
    cascodes = [(name, nets) for name, model, nets in devices if model == "sg13_lv_nmos" and nets[1] == "vcas"][::order]
    emitters = {nets[2] for _, model, nets in devices if model == "npn13g2" and nets[0] != "vcc"}
    current = {"x0": 100.0, "x1": 150.0, "x4": 0.01, "x7": 240.0, "x8": 200.0}
    trees = crosscheck.tree_currents(cascodes, {"mtaild", "mtails"}, emitters, current.__getitem__)
    print(trees)
    assert trees == {"master": pytest.approx(250.01), "stail": 240.0}
    with pytest.raises(CrosscheckError, match="not the master"):
        crosscheck.tree_currents(cascodes, set(), emitters, current.__getitem__)


@pytest.mark.parametrize("select", [0, 1])
def test_scan_copy_drives_selects_at_cmos_levels_and_holds_its_bits(select):
    ports = [port.lower() for port in "D D_N SI SI_N SE SE_N CLK CLK_N EN EN_N VBIAS VCAS Q Q_N VCC VEE".split()]
    state = {"D": 1, "SI": 0, "CLK": 1, "SE": select, "M": 1, "S": 1}
    lines, _ = crosscheck.scan_copy_lines(Copy(3, state, True), ports)
    text = "\n".join(lines)
    print(text)
    high, low = ("1.2", "0") if select else ("0", "1.2")
    assert f"vsel3_se c3_se 0 {high}" in text and f"vsel3_se_n c3_se_n 0 {low}" in text
    assert "v(xc3.m)=2.5 v(xc3.m_n)=2.2 v(c3_q)=2.5 v(c3_q_n)=2.2" in text
    lines, _ = crosscheck.scan_copy_lines(Copy(4, {"D": 1, "SI": 0, "CLK": 1, "SE": select}, False), ports)
    assert not any(line.startswith(".ic") for line in lines)
    with pytest.raises(CrosscheckError, match="spare"):
        crosscheck.scan_copy_lines(Copy(3, state, True), ports + ["spare"])
