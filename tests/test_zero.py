"""The zero bench's search for a dark pixel's level and its choice of code."""

import math

import pytest

from benches import spice, zero


def soft_reset(level):
    """A line's change of PD like a soft reset's: steep below LEVEL (3 mV at 25 mV below, as at
    ff_hot), and a slow droop above it."""
    def change(start):
        below = level - start
        if below > 0:
            return min(0.002 * (math.exp(below / 0.025) - 1), 0.8 * below)
        return 0.04 * below
    return change


@pytest.mark.parametrize("level", [2.42, 2.7052, 2.91])
def test_fixed_point_finds_the_level(level):
    found, change = zero.fixed_point(soft_reset(level), first=2.0, steps=30)
    assert abs(found - level) < 1.5e-3
    assert abs(change) < zero.TOLERANCE


def test_fixed_point_from_above_the_level():
    # one line from the first guess overshoots, so the bracket is stepped out downwards
    calls = []

    def change(start):
        calls.append(start)
        return 1.0 if start < 2.5 else (2.6 - start) * 0.1
    found, _ = zero.fixed_point(change, first=2.0, steps=30)
    assert abs(found - 2.6) < 1e-3
    assert calls[1] == 3.0 and calls[2] < calls[1]


def test_fixed_point_needs_a_lift_from_the_first_guess():
    with pytest.raises(spice.SimulationError, match="does not lift"):
        zero.fixed_point(lambda start: -1e-3, first=2.0)


def test_fixed_point_gives_up():
    # a change that never turns sign has no level
    with pytest.raises(spice.SimulationError, match="did not settle"):
        zero.fixed_point(lambda start: 1e-3, first=2.0, steps=8)


def test_farther_picks_either_side():
    assert zero.farther({"inject": 32, "dark": 35}) == 35
    assert zero.farther({"inject": 35, "dark": 32}) == 35
    assert zero.farther({"inject": 30, "dark": 33}) == 30
    assert zero.farther({"inject": 31, "dark": 33}) == 31
    with pytest.raises(ValueError):
        zero.farther({})


def test_line_deck_reads_pd_one_line_apart_before_shs_opens():
    body = zero.line_body(2.7)
    line = zero.line_period()
    before = float(next(text for text in body.splitlines() if text.startswith(".meas tran pd_before")).split("at=")[1])
    after = float(next(text for text in body.splitlines() if text.startswith(".meas tran pd_after")).split("at=")[1])
    assert after - before == pytest.approx(line)
    sel = float(next(text for text in body.splitlines() if text.startswith("vsel ")).split()[5])
    assert before - sel == pytest.approx(348 * 5e-9)
    assert zero.DARK_OPTIONS in body
    assert "v(pd)=2.7" in body
    # SEL rises where the conversion deck's first SEL does, RST one period after SHS opens
    sel = next(text for text in body.splitlines() if text.startswith("vsel "))
    rst = next(text for text in body.splitlines() if text.startswith("vrst "))
    assert float(rst.split()[5]) - float(sel.split()[5]) == pytest.approx(350 * 5e-9)


def test_fixed_point_stops_where_the_creep_is_small():
    # at 27 C a line from a high start still lifts PD by 30 uV, and no start lowers it
    def creep(start):
        below = max(2.5 - start, 0.0)
        return min(0.002 * (math.exp(below / 0.025) - 1), 0.8 * below) + 30e-6
    found, change = zero.fixed_point(creep, first=2.0)
    assert 0 < change < zero.TOLERANCE
    assert 2.5 < found < 2.7


def test_fixed_point_takes_no_first_guess_as_settled():
    # a first guess that happens to change little is still far below the level
    calls = []

    def change(start):
        calls.append(start)
        return 0.0 if start == 2.0 else 0.6
    with pytest.raises(spice.SimulationError):
        zero.fixed_point(change, first=2.0, steps=6)
