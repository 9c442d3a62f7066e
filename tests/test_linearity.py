"""The near-zero linearity bench's bow."""

import pytest

from benches import linearity


def test_bow_against_the_line_through_zero_and_top():
    # line from 32 at 0 mV to 800 at 300 mV: 75 mV lies on it at 224
    assert linearity.bow_lsb(32, 800, 0.3, 0.075, 225) == pytest.approx(1.0)
    assert linearity.bow_lsb(32, 800, 0.3, 0.075, 223) == pytest.approx(-1.0)
    assert linearity.bow_lsb(32, 800, 0.3, 0.3, 800) == pytest.approx(0.0)
    assert linearity.bow_lsb(32, 800, 0.3, 0.0, 32) == pytest.approx(0.0)


def test_labels_keep_fractions():
    assert linearity.label(0.0125) == "12p5mv"
    assert linearity.label(0.006) == "6mv"
    assert linearity.label(0.0) == "0mv"


def test_points_rise_and_fit_their_runs():
    levels = [dv for dv, _ in linearity.POINTS]
    assert levels == sorted(levels) and len(set(levels)) == len(levels)
    for dv, length in linearity.POINTS:
        # a trimmed ramp within a few percent of nominal, with room for the offset
        assert 32 + dv / (0.4 / 1024) * 1.05 + 20 < length


def test_no_line_without_a_top_point():
    with pytest.raises(ValueError):
        linearity.bow_lsb(32, 32, 0.0, 0.0, 32)
