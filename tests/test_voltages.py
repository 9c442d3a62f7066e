import pytest

from benches import conversion, spice
from benches.devices import Device, NetlistError, beyond, mismatch_vector, pairs, worst_voltages

SWITCH = Device("x.m1", "hvn", "col", "g", "inp")
LOAD = Device("x.m2", "hvp", "xb", "x", "vdda")
GATE = Device("x.m3", "hvn", "y", "x", "0")


def test_pairs_are_unique_and_skip_shorted_ends():
    diode = Device("x.m4", "hvn", "d", "d", "0")
    found = pairs([SWITCH, Device("x.m5", "hvn", "inp", "g", "col"), diode])
    assert sorted(found) == sorted([("col", "g"), ("g", "inp"), ("col", "inp"), ("0", "d")])


def _values(found, table):
    return {f"vp{index}": table[pair] for index, pair in enumerate(found)}


def test_worst_gate_and_drain_voltage_in_both_orders():
    first = Device("x.a", "hvn", "d1", "g1", "0")
    second = Device("x.b", "hvn", "d2", "g2", "0")
    table = {("0", "g1"): 3.3, ("d1", "g1"): 1.0, ("0", "d1"): 2.0,
             ("0", "g2"): 3.8, ("d2", "g2"): 0.5, ("0", "d2"): 3.4}
    for devices in ([first, second], [second, first]):
        found = pairs(devices)
        gate, drain, gate_path, drain_path = worst_voltages(devices, found, _values(found, table))["hvn"]
        assert (gate, drain, gate_path, drain_path) == (3.8, 3.4, "x.b", "x.b")
    table[("0", "d1")] = 3.6
    for devices in ([first, second], [second, first]):
        found = pairs(devices)
        assert worst_voltages(devices, found, _values(found, table))["hvn"] == (3.8, 3.6, "x.b", "x.a")


def test_gate_voltage_against_the_drain_counts():
    # a gate at 1.2 V over a drain pushed to -0.6 V is 1.8 V
    found = pairs([GATE])
    values = _values(found, {("0", "x"): 1.2, ("x", "y"): 1.8, ("0", "y"): 0.6})
    assert worst_voltages([GATE], found, values)["hvn"][0] == pytest.approx(1.8)


def test_missing_voltage_fails():
    found = pairs([LOAD])
    with pytest.raises(NetlistError, match="no measured"):
        worst_voltages([LOAD], found, {})


def test_beyond_takes_the_class_supply():
    assert beyond("hvn", 3.82, 3.3, 3.3, 1.2) == pytest.approx(0.52)
    assert beyond("hvp", 3.3, 3.87, 3.3, 1.2) == pytest.approx(0.57)
    assert beyond("lvn", 1.465, 1.2, 3.3, 1.2) == pytest.approx(0.265)
    assert beyond("lvp", 1.0, 1.32, 3.45, 1.32) == pytest.approx(0.0)
    assert beyond("hvn", 3.0, 3.1, 3.45, 1.32) == pytest.approx(-0.35)
    with pytest.raises(NetlistError, match="no supply"):
        beyond("npn", 1.0, 1.0, 3.3, 1.2)


def test_mismatch_vector_names_the_model_device():
    assert mismatch_vector(Device("xch.xcmp.xm6", "hvp", "d", "g", "s")) == "@n.xch.xcmp.xm6.nsg13_hv_pmos[delvto]"
    assert mismatch_vector(Device("xch.xls_eq.xm2", "lvn", "d", "g", "s")) == "@n.xch.xls_eq.xm2.nsg13_lv_nmos[delvto]"


# the die and the supplies of a conversion deck

LOG = """Circuit: bioslope trim
@n.xch.xcmp.xm6.nsg13_hv_pmos[delvto] = 2.0000000000e-03
@n.xch.xcmp.xm7.nsg13_hv_pmos[delvto] = -1.0000000000e-03
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
supply_vdda         =  3.299900e+00
supply_vddl         =  1.200000e+00
"""


def test_draws_read_from_the_log():
    values = spice.parse(LOG, 27.0)
    draws = conversion.die(values)
    assert draws == {"@n.xch.xcmp.xm6.nsg13_hv_pmos[delvto]": 2e-3, "@n.xch.xcmp.xm7.nsg13_hv_pmos[delvto]": -1e-3}
    assert conversion.die_probe_mv(draws) == pytest.approx((2.5e-6) ** 0.5 * 1e3)
    conversion.check_supplies(values, 3.3, 1.2)


def test_log_without_draws_fails():
    with pytest.raises(spice.SimulationError, match="no threshold"):
        conversion.die(spice.parse(LOG.replace("@n", "# n"), 27.0))


def test_another_die_fails():
    trimmed = {"@a[delvto]": 2e-3, "@b[delvto]": -1e-3}
    conversion.same_die(trimmed, dict(trimmed), "zero")
    with pytest.raises(spice.SimulationError, match="another die"):
        conversion.same_die(trimmed, {"@a[delvto]": 2e-3, "@b[delvto]": 1e-3}, "zero")
    with pytest.raises(spice.SimulationError, match="other devices"):
        conversion.same_die(trimmed, {"@a[delvto]": 2e-3}, "zero")


def test_supplies_off_their_level_fail():
    values = spice.parse(LOG, 27.0)
    with pytest.raises(spice.SimulationError, match="supply_vdda"):
        conversion.check_supplies(values, 3.15, 1.2)
    with pytest.raises(spice.SimulationError, match="supply_vddl"):
        conversion.check_supplies(values, 3.3, 1.08)
    del values["supply_vddl"]
    with pytest.raises(spice.SimulationError, match="no supply_vddl"):
        conversion.check_supplies(values, 3.3, 1.2)


def test_corner_supplies_have_no_default(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "3.15")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.08")
    assert conversion.corner_supplies() == (3.15, 1.08)
    monkeypatch.delenv("SIGNOFF_VDDL")
    with pytest.raises(spice.SimulationError, match="SIGNOFF_VDDL"):
        conversion.corner_supplies()
    monkeypatch.setenv("SIGNOFF_VDDL", "one")
    with pytest.raises(spice.SimulationError, match="not a number"):
        conversion.corner_supplies()


def test_gain_levels_by_corner():
    from benches.gain import reset_level
    assert reset_level("ss_cold") < reset_level("tt") < reset_level("ff_hot")
    with pytest.raises(spice.SimulationError, match="no column reset level"):
        reset_level("sf")
    with pytest.raises(spice.SimulationError):
        reset_level(None)
