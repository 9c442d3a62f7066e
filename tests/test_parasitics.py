import pytest

from layout.parasitics import NetlistError, main, read, table, value

NETLIST = """* extracted comparator
X1 out1n INP tail1 tail1 sg13_hv_pmos w=24u l=0.6u
Cw1 INP VSS 4.0e-16
Cw2 INN VSS 6.0e-16
Cw3 INP out1n 2.5e-15
Cw4 INN out1p 1.0e-15
Cw5 INN INP 1.5e-15
Cw6 VDDA INP 2f
Cw7 out1n VSS 5e-15
Cw8 out1p VSS 3e-15
Cw9 out1n out1p 1e-15
Cw10 out2n VSS 1e-15
Cw11 out2p VSS 2e-15
Cw12 out1n out2p 0.5e-15
""".splitlines()


def row(rows, net):
    return next(entry for entry in rows if entry[0] == net)


def test_values_and_units():
    assert value("4.2e-15") == pytest.approx(4.2e-15)
    assert value("4.2f") == pytest.approx(4.2e-15)
    assert value("0.3p") == pytest.approx(3e-13)
    with pytest.raises(NetlistError):
        value("4.2x")


def test_each_net_against_its_own_partner():
    rows = table(read(NETLIST))
    inp, inn = row(rows, "INP"), row(rows, "INN")
    assert inp[1] == pytest.approx(0.4) and inn[1] == pytest.approx(0.6)
    assert inp[2] == pytest.approx(2.0) and inn[2] == pytest.approx(0.0)
    assert inp[3] == inn[3] == pytest.approx(1.5)
    assert (inp[4], inp[5]) == ("OUT1N", pytest.approx(2.5))
    assert (inn[4], inn[5]) == ("OUT1P", pytest.approx(1.0))
    assert inp[6] == pytest.approx(0.4 + 2.5 + 1.5 + 2.0)
    assert row(rows, "OUT1N")[5] == pytest.approx(0.5)
    assert row(rows, "OUT1P")[5] == pytest.approx(0.0)


def test_a_net_named_in_both_orders_adds_up():
    rows = table(read(NETLIST + ["Cw13 VSS INP 1e-16"]))
    assert row(rows, "INP")[1] == pytest.approx(0.5)


def test_missing_net_fails():
    with pytest.raises(NetlistError, match="OUT2P"):
        table(read([line for line in NETLIST if "out2p" not in line]))


def test_garbled_or_empty_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        read(NETLIST + ["Cw14 INP"])
    with pytest.raises(NetlistError):
        read(NETLIST + ["Cw14 INP VSS lots"])
    with pytest.raises(NetlistError):
        read(["* nothing here"])
    with pytest.raises(FileNotFoundError):
        main(str(tmp_path / "missing.spice"))
