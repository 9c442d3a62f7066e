import pytest

from benches import spice
from benches.channel import worst_error
from benches.conversion import Result
from benches.drift import CONDITIONS, drifts, label, worst
from benches.zero import farther


def test_farther_code_from_32_in_either_order():
    assert farther({"inject": 31, "dark": 34}) == 34
    assert farther({"dark": 34, "inject": 31}) == 34
    assert farther({"inject": 29, "dark": 33}) == 29
    assert farther({"dark": 33, "inject": 29}) == 29
    assert farther({"inject": 32, "dark": 32}) == 32
    # a tie reads the lower code, whatever the order
    assert farther({"inject": 30, "dark": 34}) == 30
    assert farther({"dark": 34, "inject": 30}) == 30
    with pytest.raises(ValueError):
        farther({})


def test_drift_against_the_trim_condition():
    reference = CONDITIONS[0]
    hot, cold = CONDITIONS[3], CONDITIONS[1]
    found = drifts({reference: 32.5, hot: 31.7, cold: 33.0}, reference)
    assert found == {hot: pytest.approx(-0.8), cold: pytest.approx(0.5)}
    assert worst(list(found.values())) == pytest.approx(-0.8)
    assert worst([0.5, -0.8]) == worst([-0.8, 0.5])
    assert worst([0.9, -0.3]) == pytest.approx(0.9)


def test_drift_without_its_reference_or_a_crossing_fails():
    with pytest.raises(spice.SimulationError):
        drifts({CONDITIONS[1]: 32.0}, CONDITIONS[0])
    with pytest.raises(spice.SimulationError):
        drifts({CONDITIONS[0]: 32.0, CONDITIONS[1]: None}, CONDITIONS[0])
    with pytest.raises(ValueError):
        worst([])


def test_conditions_cover_both_temperatures_and_supply_ends():
    assert CONDITIONS[0] == spice.NOMINAL
    assert {(temp, vdd, vddl) for temp, vdd, vddl in CONDITIONS[1:]} == {
        (0.0, 3.15, 1.08), (0.0, 3.45, 1.32), (85.0, 3.15, 1.08), (85.0, 3.45, 1.32)}
    assert len({label(condition) for condition in CONDITIONS}) == len(CONDITIONS)


def _result(code, signal, reset):
    return Result(code, False, 0.0, signal=signal, reset=reset)


def test_worst_channel_error_keeps_its_sign():
    lsb = 0.4 / 1024
    near = _result(95, 1.375, 1.400)        # ideal 96
    full = _result(1052, 1.000, 1.400)      # ideal 1056
    assert worst_error({"": near, "full_": full}) == pytest.approx(-4.0)
    assert worst_error({"full_": full, "": near}) == pytest.approx(-4.0)
    high = _result(99, 1.400 - 64 * lsb, 1.400)   # ideal 96, error +3
    assert worst_error({"": high, "full_": _result(1054, 1.000, 1.400)}) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        worst_error({})


def test_deck_at_a_condition(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    text = spice.deck("title", "body", condition=(85.0, 3.15, 1.08))
    assert ".temp 85\n.param vdd=3.15 vddl=1.08" in text
    assert text.index("header.spice") < text.index(".temp 85") < text.index("cells.spice")
    assert ".temp 27\n.param vdd=3.3 vddl=1.2" in spice.deck("title", "body", nominal=True)
    assert ".temp" not in spice.deck("title", "body")


def test_run_at_a_condition_checks_its_temperature():
    log = "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\nc0_code0 = 1.2\n"
    assert spice.parse(log, 85.0)["c0_code0"] == pytest.approx(1.2)
    with pytest.raises(spice.SimulationError):
        spice.parse(log, 0.0)
