# Liberty cells of the fill and tap cells

import pytest

from characterize import physical
from characterize.liberty import Corner
from characterize.physical import PhysicalError

TT = Corner("tt", 2.5, 27)


def netlist(tmp_path, ports="VBIAS VCAS VCC VEE", cell="sf_tap"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f"* test\n.subckt {cell} {ports}\nC1 VBIAS VEE 1f\n.ends {cell}\n")
    return path


def figures(values):
    return {f"tt/sf_tap/{pin.lower()}": {"capacitance": value, "power": 0.5}
            for pin, value in zip(physical.PINS, values)}


def test_the_catalogue_gives_the_fill_and_tap_cells():
    print("check: the fill and tap cells are the catalogue's physical cells, in library order")
    assert physical.physical_cells() == ["sf_tap", "sf_fill_1", "sf_fill_2"]


@pytest.mark.parametrize("pin, other", [("VBIAS", "VCAS"), ("VCAS", "VBIAS")])
def test_a_charge_run_steps_one_pin_and_holds_the_other(tmp_path, pin, other):
    print(f"check: the {pin} run steps {pin} by {physical.STEP} V and holds {other} at its level")
    deck = physical.charge_deck(TT, "sf_tap", netlist(tmp_path), pin)
    lines = deck.circuit.splitlines()
    step = next(line for line in lines if line.startswith(f"v{pin.lower()} "))
    hold = next(line for line in lines if line.startswith(f"v{other.lower()} "))
    assert "pwl" in step and f"{physical.LEVELS[pin] + physical.STEP:g}" in step
    assert hold.split()[-1] == f"{physical.LEVELS[other]:g}"
    assert f"i(v{pin.lower()})" in deck.control
    assert lines[-1] == "xsf_tap vbias vcas vcc 0 sf_tap"


def test_ports_follow_the_netlist_order(tmp_path):
    print("check: the instance takes the netlist's own port order")
    deck = physical.charge_deck(TT, "sf_tap", netlist(tmp_path, "VEE VCC VCAS VBIAS"), "VBIAS")
    assert deck.circuit.splitlines()[-1] == "xsf_tap 0 vcc vcas vbias sf_tap"


@pytest.mark.parametrize("ports, message", [("VBIAS VCAS VCC", "not VBIAS, VCAS, VCC and VEE"),
                                            ("VBIAS VCAS VCC VEE EN", "not VBIAS, VCAS, VCC and VEE")])
def test_a_netlist_with_other_ports_fails(tmp_path, ports, message):
    print(f"check: ports {ports} fail")
    with pytest.raises(PhysicalError, match=message):
        physical.charge_deck(TT, "sf_tap", netlist(tmp_path, ports), "VBIAS")


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    print("check: a missing netlist and one without the cell fail")
    with pytest.raises(PhysicalError, match="run make extract first"):
        physical.charge_deck(TT, "sf_tap", tmp_path / "none.spice", "VBIAS")
    with pytest.raises(PhysicalError, match="no .subckt sf_tap"):
        physical.charge_deck(TT, "sf_tap", netlist(tmp_path, cell="sf_fill_1"), "VBIAS")


@pytest.mark.parametrize("values", [(300.0, 200.0), (200.0, 300.0)])
def test_each_pin_keeps_its_own_capacitance(values):
    print(f"check: capacitances {values} stay on their own pins, in either order")
    entry = physical.timing(TT, "sf_tap", 158.05, figures(values))
    assert entry["capacitance"] == {"VBIAS": (values[0], values[0]), "VCAS": (values[1], values[1])}
    assert entry["pins"] == [("VBIAS", "input"), ("VCAS", "input")]
    assert entry["arcs"] == [] and entry["functions"] == {}


@pytest.mark.parametrize("powers, expected", [((0.2, 0.7), 0.7), ((0.7, 0.2), 0.7), ((-0.1, -0.2), 0.0)])
def test_leakage_is_the_larger_supply_power(powers, expected):
    print(f"check: supply powers {powers} give a leakage of {expected} nW")
    found = {f"tt/sf_tap/{pin.lower()}": {"capacitance": 1.0, "power": power}
             for pin, power in zip(physical.PINS, powers)}
    assert physical.timing(TT, "sf_tap", 158.05, found)["leakage"] == {"": expected}


def test_a_missing_run_or_a_negative_charge_fails():
    print("check: a missing charge run and a negative charge fail")
    found = figures((1.0, 1.0))
    del found["tt/sf_tap/vcas"]
    with pytest.raises(PhysicalError, match="no charge run for VCAS"):
        physical.timing(TT, "sf_tap", 158.05, found)
    with pytest.raises(PhysicalError, match="a negative charge"):
        physical.timing(TT, "sf_tap", 158.05, figures((1.0, -0.01)))
