import pytest

from benches.gain import bow_lsb


def test_bow_of_crossing_times():
    # crossings at 32.99, 224.86 and 1058.52 clock periods, from the ff_hot run
    assert bow_lsb(32.99, 1058.52, 0.075, 224.86) == pytest.approx(-0.4169, abs=1e-3)
    assert bow_lsb(32.99, 1058.52, 0.150, 417.16 + 0.5) == pytest.approx(0.0963, abs=1e-3)
    # a bow bent the other way reads positive
    assert bow_lsb(32.0, 1056.0, 0.075, 224.5) == pytest.approx(0.5)
