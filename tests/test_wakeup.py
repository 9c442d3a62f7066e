import pytest

from benches.wakeup import Start, awake, code_error, wake_time, wake_up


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
    for order in (lambda pairs: pairs, lambda pairs: pairs[::-1]):
        assert wake_time(order(list(zip(delays, [False, True, True, True])))) == 0.5
        assert wake_time(order(list(zip(delays, [True, False, True, True])))) == 1.0
        assert wake_time(order(list(zip(delays, [True, True, True, True])))) == 0.0
        assert wake_time(order(list(zip(delays, [True, True, True, False])))) is None


def test_wake_time_needs_cold_and_warm_at_one_delay():
    # cold starts miss at 0.5 us, warm ones pass from 0: the pick is 1.0 in either order
    entries = [(0.5, False), (1.0, True), (1.5, True), (0.0, True), (0.5, True), (1.0, True), (1.5, True)]
    assert wake_time(entries) == 1.0
    assert wake_time(entries[::-1]) == 1.0
    assert wake_time([(2.0, True), (2.0, False)]) is None
    assert wake_time([(2.0, False), (2.0, True)]) is None


def test_wake_time_without_conversions_fails():
    with pytest.raises(ValueError):
        wake_time([])


def test_code_error_keeps_the_sign_of_the_largest():
    starts = [Start("cold", 0.5, 36, 1.0), Start("cold", 1.0, 29, 1.0), Start("warm", 1.0, 33, 1.0)]
    assert code_error(starts, 32, 1.0) == -3
    assert code_error(starts[::-1], 32, 0.5) == 4
    with pytest.raises(ValueError):
        code_error(starts, 32, 2.0)


def test_wake_up_is_the_later_sweep():
    assert wake_up({"cold": 0.5, "warm": 0.0}) == 0.5
    assert wake_up({"warm": 0.0, "cold": 0.5}) == 0.5
    assert wake_up({"cold": 1.0, "warm": 1.5}) == 1.5
    assert wake_up({"cold": None, "warm": 0.0}) is None
    assert wake_up({"warm": 0.0, "cold": None}) is None
    with pytest.raises(ValueError):
        wake_up({})


def test_cold_sweep_starts_below_half_a_microsecond():
    from benches.wakeup import COLD_DELAYS
    assert min(COLD_DELAYS) == 0.0
    assert COLD_DELAYS == sorted(COLD_DELAYS)
    # a start that misses at the first point and passes from the second picks the second
    flags = [False, True, True, True]
    entries = list(zip(COLD_DELAYS, flags))
    assert wake_time(entries) == COLD_DELAYS[1]
    assert wake_time(entries[::-1]) == COLD_DELAYS[1]
    # a late miss moves the pick above it in either order
    flags = [False, True, False, True]
    entries = list(zip(COLD_DELAYS, flags))
    assert wake_time(entries) == COLD_DELAYS[3]
    assert wake_time(entries[::-1]) == COLD_DELAYS[3]
    # every start awake: the pick is the start at enable
    entries = [(delay, True) for delay in COLD_DELAYS]
    assert wake_time(entries) == 0.0
    assert wake_time(entries[::-1]) == 0.0
