import pytest

from trim import TrimError, solve
from trim.procedure import Words


def test_slow_slope_needs_more_current():
    # slope 10 % low: 300 mV spans 768 / 0.9 = 853 counts, so 156 x 853 / 768 = 173.3 units
    assert solve([(0, 51), (300, 904)]).ts == 49


def test_fast_slope_needs_less_current():
    # slope 12 % high: 686 counts, so 139.3 units
    assert solve([(0, 51), (300, 737)]).ts == 15


def test_late_crossing_takes_pedestal_away():
    # +5 mV offset at the nominal slope: 12.2 codes above the TO = 24 pedestal of 50.8
    words = solve([(0, 63), (300, 831)])
    assert words == type(words)(32, 9)


def test_early_crossing_adds_pedestal():
    # -6 mV offset: 15.4 codes below the pedestal
    assert solve([(0, 35), (300, 803)]).to == 23


def test_offset_follows_the_new_slope():
    # 10 codes of offset read at a slope 10 % low are 8.9 codes at the trimmed slope
    assert solve([(0, 61), (300, 914)]).to == 11


def test_dies_at_the_trim_range_corners():
    # slope 16 % low with -12 mV: at TO = 24 zero reads 50.8 - 36.6 = 14, clear of the
    # counter's start, where TO = 16 would have put it at -3
    assert solve([(0, 14), (300, 928)]) == Words(62, 30)
    # slope 20 % high with +12 mV: 50.8 + 25.6 = 76, and 300 mV stays far below overflow
    assert solve([(0, 76), (300, 716)]) == Words(6, 1)


def test_order_of_readings_does_not_matter():
    assert solve([(300, 904), (0, 51)]) == solve([(0, 51), (300, 904)])


def test_codes_as_text_from_the_tester():
    assert solve([(0, "63"), (300, " 831\n")]) == solve([(0, 63), (300, 831)])


@pytest.mark.parametrize("readings, message", [
    ([(0, 51)], "no code at 300"),
    ([(0, None), (300, 831)], "no code at 0"),
    ([(0, 51), (300, 1087)], "overflow"),
    ([(0, 400), (300, 390)], "not above"),
    ([(0, 51), (300, 51)], "not above"),
    ([(0, "5x"), (300, 831)], "whole number"),
    ([(0, 50.5), (300, 831)], "whole number"),
    ([(0, -3), (300, 831)], "outside"),
    ([(0, 51), (300, 2000)], "outside"),
    ([(0, 51), (150, 500)], "dV"),
    ([(0, 51), (0, 52)], "dV"),
    ([51, 831], "pair"),
    ([(0, 51), (300, 1040)], "slope word"),
    ([(0, 200), (300, 968)], "start word"),
])
def test_bad_readings_fail_clearly(readings, message):
    with pytest.raises(TrimError, match=message):
        solve(readings)
