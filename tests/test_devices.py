import pytest

from benches.devices import Device, NetlistError, flatten, subcircuits

NETLIST = """
.subckt inner A B VSS
XM1 A B n1 VSS sg13_hv_nmos w=1u l=1u
XM2 n1 A VSS VSS sg13_lv_pmos w=1u
+ l=0.13u
XC1 n1 VSS cparasitic C=1f
.ends
.subckt outer P Q VSS
x1 P mid VSS inner
x2 mid Q VSS inner
.ends
"""


def test_flattened_names_follow_ngspice():
    devices = list(flatten(subcircuits(NETLIST), "outer", "xtop", ["p", "q", "0"]))
    assert devices[0] == Device("xtop.x1.xm1", "hvn", "p", "xtop.mid", "xtop.x1.n1")
    assert devices[1] == Device("xtop.x1.xm2", "lvp", "xtop.x1.n1", "p", "0")
    assert devices[3].gate == "xtop.mid" and devices[3].drain == "xtop.x2.n1"
    assert len(devices) == 4


def test_unknown_cell_fails():
    with pytest.raises(NetlistError, match="neither"):
        list(flatten(subcircuits(NETLIST.replace("x2 mid Q VSS inner", "x2 mid Q VSS other")), "outer", "x", ["p", "q", "0"]))


def test_wrong_port_count_fails():
    with pytest.raises(NetlistError, match="ports"):
        list(flatten(subcircuits(NETLIST), "outer", "x", ["p", "q"]))
