import pytest

from benches import spice
from benches.gain import bow_lsb, gain_error_pct


def test_gain_error_sign_and_size():
    assert gain_error_pct(32, 1056) == pytest.approx(0.0)
    assert gain_error_pct(32, 1071) == pytest.approx(1.465, abs=1e-3)
    assert gain_error_pct(32, 1041) == pytest.approx(-1.465, abs=1e-3)
    assert gain_error_pct(40, 1064) == pytest.approx(0.0)


def test_bow_against_the_end_point_line():
    assert bow_lsb(32, 1056, 0.075, 224) == pytest.approx(0.0)
    assert bow_lsb(32, 1056, 0.150, 419) == pytest.approx(3.0)
    assert bow_lsb(32, 1056, 0.150, 413) == pytest.approx(-3.0)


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


# ramp bench arithmetic

def test_ramp_slope_known_answer_and_sign():
    from benches.ramp import slope_uv_ns
    assert slope_uv_ns(1.0, 0.9, 1e-6) == pytest.approx(100.0)
    assert slope_uv_ns(0.9, 1.0, 1e-6) == pytest.approx(-100.0)
    with pytest.raises(ValueError):
        slope_uv_ns(1.0, 0.9, 0.0)


def test_slope_trim_word_from_probes():
    from benches.ramp import trim_word
    # 62.5 uV/ns at TS = 0 and 93.75 at 63: 78.0 lies 31.25 words up
    assert trim_word({0: 62.5, 63: 93.75}, target=78.0) == 31
    assert trim_word({63: 93.75, 0: 62.5}, target=78.0) == 31
    assert trim_word({0: 62.5, 63: 93.75}, target=70.0) == 15


def test_slope_trim_word_out_of_range_or_garbled_fails():
    from benches.ramp import trim_word
    with pytest.raises(ValueError, match="outside"):
        trim_word({0: 62.5, 63: 93.75}, target=100.0)
    with pytest.raises(ValueError, match="outside"):
        trim_word({0: 62.5, 63: 93.75}, target=50.0)
    with pytest.raises(ValueError, match="does not rise"):
        trim_word({0: 93.75, 63: 62.5}, target=78.0)
    with pytest.raises(ValueError, match="two probes"):
        trim_word({32: 78.0}, target=78.0)


def test_start_level_and_pedestal():
    from benches.ramp import pedestal_mv, start_level
    # 78 uV/ns over 100 ns back from 1.2 V is 1.2078 V, 7.8 mV above a 1.2 V rest
    assert start_level(1.2, 78.0, 100e-9) == pytest.approx(1.2078)
    assert pedestal_mv(1.2078, 1.2) == pytest.approx(7.8)
    assert pedestal_mv(1.2, 1.2078) == pytest.approx(-7.8)


# codes read from the logic's output levels

def _levels(plan, code, overflow=False, vddl=1.2):
    from benches import conversion
    values = {f"c0_code{bit}": vddl * ((code >> bit) & 1) for bit in range(conversion.CODE_BITS)}
    values["c0_ovf"] = vddl * overflow
    values["c0_trun"] = plan.run_start(0)
    values["c0_tcmp"] = plan.run_start(0) + 33 * conversion.PERIOD
    return values


def test_code_from_output_levels():
    from benches import conversion
    plan = conversion.Plan([conversion.Conversion(0.0, 1088)])
    (result,) = conversion.codes(plan, _levels(plan, 1056), 1.2)
    assert (result.code, result.overflow) == (1056, False)
    assert result.crossing == pytest.approx(33.0)
    (result,) = conversion.codes(plan, _levels(plan, 33, overflow=True), 1.2)
    assert (result.code, result.overflow) == (33, True)


def test_code_bit_between_rails_or_late_run_fails():
    from benches import conversion, spice
    plan = conversion.Plan([conversion.Conversion(0.0, 128)])
    values = _levels(plan, 32)
    values["c0_code3"] = 0.6
    with pytest.raises(spice.SimulationError, match="between the rails"):
        conversion.codes(plan, values, 1.2)
    values = _levels(plan, 32)
    values["c0_trun"] += 2 * conversion.PERIOD
    with pytest.raises(spice.SimulationError, match="RUN rose"):
        conversion.codes(plan, values, 1.2)
    values = _levels(plan, 32)
    del values["c0_code0"]
    with pytest.raises(KeyError):
        conversion.codes(plan, values, 1.2)


def test_every_conversion_is_read():
    from benches import conversion
    plan = conversion.Plan([conversion.Conversion(0.0, 128), conversion.Conversion(0.3, 1088)])
    values = _levels(plan, 40)
    values.update({key.replace("c0_", "c1_"): value for key, value in _levels(plan, 800).items()})
    values["c1_trun"] = plan.run_start(1)
    values["c1_tcmp"] = plan.run_start(1) + 768 * conversion.PERIOD
    first, second = conversion.codes(plan, values, 1.2)
    assert (first.code, second.code) == (40, 800)
