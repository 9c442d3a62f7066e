import math

import pytest

from benches.comparator.levels import COLUMN, body, column_levels
from benches.comparator.offset import read_offset, statistics


def test_column_levels_by_corner():
    assert column_levels("ss_cold") == (1.158, 0.758)
    assert column_levels("ff_hot") == (1.667, 1.267)
    for reset, full in COLUMN.values():
        assert reset - full == pytest.approx(0.4)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        column_levels("sf")
    with pytest.raises(ValueError):
        column_levels("")


def test_levels_go_to_the_right_ends(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("vin in 0 {vlow}\n")
    text = body(deck, "tt")
    assert ".param vhigh=1.394 vlow=0.994" in text
    deck.write_text(".param vlow=1\n")
    with pytest.raises(ValueError):
        body(deck, "tt")


def test_offset_statistics_known_answer():
    offsets = [1.0, -1.0] * 15
    count, mean, sigma, worst = statistics(offsets)
    assert count == 30
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(30 / 29))
    shifted = [value + 2.0 for value in offsets]
    assert statistics(shifted)[1] == pytest.approx(2.0)
    assert statistics(shifted)[2] == pytest.approx(sigma)


def test_worst_keeps_its_sign_in_either_order():
    offsets = [0.5] * 28 + [-3.0, 2.0]
    assert statistics(offsets)[3] == -3.0
    assert statistics(list(reversed(offsets)))[3] == -3.0
    offsets = [0.5] * 28 + [3.0, -2.0]
    assert statistics(offsets)[3] == 3.0
    assert statistics(list(reversed(offsets)))[3] == 3.0


def test_too_few_dies_fail():
    with pytest.raises(ValueError):
        statistics([0.1] * 29)
    with pytest.raises(ValueError):
        statistics([])


def test_offset_log_lines():
    assert read_offset("trip = 1e-4\noffset_mv           =  -1.2345e+00\n") == pytest.approx(-1.2345)
    with pytest.raises(ValueError):
        read_offset("trip = 1e-4\n")
    with pytest.raises(ValueError):
        read_offset("offset_mv = 1\noffset_mv = 2\n")
    with pytest.raises(ValueError):
        read_offset("offset_mv = nan\n")
