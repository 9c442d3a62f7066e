import pytest

from benches import ramp, spice


def _slopes(weights, base=62.5, step=0.5):
    """Slopes at 0, at each single bit and at 63, for bits with the given weights in steps."""
    found = {0: base, 63: base + step * sum(weights.values())}
    for bit, weight in weights.items():
        found[2 ** bit] = base + step * weight
    return found


def test_bit_weights_known_answer():
    ideal = {bit: 2 ** bit for bit in range(6)}
    assert ramp.bit_weights(_slopes(ideal)) == pytest.approx(ideal)
    # an MSB one step heavy: the average step grows by 1/63
    heavy = {**ideal, 5: 33}
    weights = ramp.bit_weights(_slopes(heavy))
    assert weights[5] == pytest.approx(33 * 63 / 64)
    assert weights[0] == pytest.approx(63 / 64)


def test_bit_weights_missing_or_falling_fails():
    slopes = _slopes({bit: 2 ** bit for bit in range(6)})
    del slopes[8]
    with pytest.raises(ValueError, match=r"\[8\]"):
        ramp.bit_weights(slopes)
    falling = {word: -value for word, value in _slopes({bit: 2 ** bit for bit in range(6)}).items()}
    with pytest.raises(ValueError, match="does not rise"):
        ramp.bit_weights(falling)


def test_settle_time_known_answer():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.5, 0.995, 0.9995, 1.0, 1.0]
    assert ramp.settle_time(times, values, 1.0, 1e-3, 0.0) == pytest.approx(2.0)
    assert ramp.settle_time(times, values, 1.0, 1e-2, 0.0) == pytest.approx(1.0)
    # measured from a later start
    assert ramp.settle_time(times, values, 1.0, 1e-3, 0.5) == pytest.approx(1.5)
    # a late excursion counts, whichever way it goes
    assert ramp.settle_time(times, [1, 1, 1, 1.01, 1, 1], 1.0, 1e-3, 0.0) == pytest.approx(3.0)
    assert ramp.settle_time(times, [1, 1, 1, 0.99, 1, 1], 1.0, 1e-3, 0.0) == pytest.approx(3.0)
    # a negative current settles the same way
    assert ramp.settle_time(times, [-v for v in values], -1.0, 1e-3, 0.0) == pytest.approx(2.0)


def test_settle_time_never_settled_or_garbled():
    assert ramp.settle_time([0.0, 1.0, 2.0], [0.0, 0.5, 0.9], 1.0, 1e-3, 0.0) is None
    with pytest.raises(ValueError):
        ramp.settle_time([0.0, 1.0], [0.0], 1.0, 1e-3, 0.0)
    with pytest.raises(ValueError):
        ramp.settle_time([], [], 1.0, 1e-3, 0.0)
    with pytest.raises(ValueError):
        ramp.settle_time([0.0, 1.0], [0.0, 0.0], 0.0, 1e-3, 0.0)


def test_error_at_known_answer():
    times, values = [0.0, 1.0, 2.0], [0.5, 0.998, 1.0]
    assert ramp.error_at(times, values, 1.0, 1.0) == pytest.approx(-0.002)
    assert ramp.error_at(times, values, 1.0, 0.5) == pytest.approx(-0.002)
    with pytest.raises(ValueError):
        ramp.error_at(times, values, 1.0, 3.0)


def test_temperatures_of_a_step():
    ramp.check_temperatures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 27.0)
    with pytest.raises(spice.SimulationError, match="not 85"):
        ramp.check_temperatures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", 85.0)
    with pytest.raises(spice.SimulationError, match="no analysis"):
        ramp.check_temperatures("ngspice 3 -> tran 2n 1u\n", 27.0)


STEP_LOG = """ngspice 30 -> meas tran inn_early find v(inn) at=5.3e-07
inn_early           =  1.412345e+00
ngspice 31 -> meas tran inn_late find v(inn) at=1.83e-06
inn_late            =  1.310000e+00
"""


def test_measures_of_a_step():
    assert ramp.read_measures(STEP_LOG, ["inn_early", "inn_late"]) == {"inn_early": 1.412345, "inn_late": 1.31}
    with pytest.raises(spice.SimulationError, match="ramp_open"):
        ramp.read_measures(STEP_LOG, ["inn_early", "ramp_open"])
    with pytest.raises(spice.SimulationError, match="failed"):
        ramp.read_measures(STEP_LOG + " meas tran ramp_open find v(ramp) at=3e-07 failed!\n", ["inn_early"])
    with pytest.raises(spice.SimulationError, match="too small"):
        ramp.read_measures(STEP_LOG + "Error: Transient op failed, timestep too small\n", ["inn_early"])


def test_trim_bits_most_significant_first():
    assert ramp.bits(34, 6) == [1, 0, 0, 0, 1, 0]
    assert ramp.bits(1, 5) == [0, 0, 0, 0, 1]
    with pytest.raises(ValueError):
        ramp.bits(64, 6)
    with pytest.raises(ValueError):
        ramp.bits(-1, 6)


HEADER = """* tt
.lib /pdk/cornerMOShv.lib mos_tt
.lib /pdk/cornerRES.lib res_typ
.lib /pdk/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 27
"""


def test_mismatch_header_as_a_sample():
    text = ramp.mismatch_header(HEADER, 50003)
    assert ".lib /pdk/cornerMOShv.lib mos_tt_mismatch\n" in text
    assert ".lib /pdk/cornerRES.lib res_typ_mismatch\n" in text
    assert ".lib /pdk/cornerDIO.lib dio_tt\n" in text
    assert ".option seed=50003 method=gear reltol=1e-4\n" in text
    # applied twice it changes nothing more
    assert ramp.mismatch_header(text, 50003) == text
    with pytest.raises(ValueError, match="seed"):
        ramp.mismatch_header(HEADER.replace("seed=1 ", ""), 50003)
