import pytest

from benches import spice
from benches.gain import bow_lsb, gain_error_pct
from benches.wakeup import awake, wake_time


def test_gain_error_sign_and_size():
    assert gain_error_pct(32, 1056) == pytest.approx(0.0)
    assert gain_error_pct(32, 1071) == pytest.approx(1.465, abs=1e-3)
    assert gain_error_pct(32, 1041) == pytest.approx(-1.465, abs=1e-3)
    assert gain_error_pct(40, 1064) == pytest.approx(0.0)


def test_bow_against_the_end_point_line():
    assert bow_lsb(32, 1056, 0.075, 224) == pytest.approx(0.0)
    assert bow_lsb(32, 1056, 0.150, 419) == pytest.approx(3.0)
    assert bow_lsb(32, 1056, 0.150, 413) == pytest.approx(-3.0)


def test_awake_needs_code_and_slope():
    assert awake(33, 78.1e3, 32, 78.1e3)
    assert not awake(35, 78.1e3, 32, 78.1e3)
    assert not awake(29, 78.1e3, 32, 78.1e3)
    # 0.3 % slow: the full-scale code is 3 LSB off though zero is right
    assert not awake(32, 78.1e3 * 0.997, 32, 78.1e3)
    assert not awake(32, 78.1e3 * 1.003, 32, 78.1e3)
    assert awake(32, 78.1e3 * 0.999, 32, 78.1e3)


def test_wake_time_is_the_first_delay_from_which_all_pass():
    delays = [0.0, 0.5, 1.0, 2.0]
    assert wake_time(delays, [False, True, True, True]) == 0.5
    assert wake_time(delays, [True, False, True, True]) == 1.0
    assert wake_time(delays, [True, True, True, True]) == 0.0
    assert wake_time(delays, [True, True, True, False]) is None


REVERSAL_LOG = """Error: time reversal (5.0125e-06->5.012370849e-06) in Icarus Shim VPI!
c0_code0 = 1.2
Error: time reversal (5.1325e-06->5.132457798e-06) in Icarus Shim VPI!
"""


def test_reversals_counted_with_the_largest_gap():
    count, largest, rest = spice.reversals(REVERSAL_LOG)
    assert count == 2
    assert largest == pytest.approx(0.129151e-9, rel=1e-3)
    assert "reversal" not in rest and "c0_code0" in rest


def test_reversal_over_the_limit_fails():
    with pytest.raises(spice.SimulationError, match="ahead"):
        spice.reversals("Error: time reversal (5.0125e-06->5.0065e-06) in Icarus Shim VPI!\n")


def test_forward_or_garbled_reversal_fails():
    with pytest.raises(spice.SimulationError, match="forward"):
        spice.reversals("Error: time reversal (5.0115e-06->5.0125e-06) in Icarus Shim VPI!\n")
    with pytest.raises(spice.SimulationError, match="unread"):
        spice.reversals("Error: time reversal (5.0115e-06->) in Icarus Shim VPI!\n")
    with pytest.raises(spice.SimulationError, match="unread"):
        spice.reversals("Error: time reversal (a->b) in Icarus Shim VPI!\n")
