"""Transition levels from the comparator's crossing times, and INL against the end-point line."""

import math


def transitions(dvs, crossings, period):
    """{code: dV} where the crossing reaches code x period, interpolated between neighbouring dV points.

    The crossings must rise with dV; every code from the first point's to the last point's is found."""
    if len(dvs) != len(crossings) or len(dvs) < 2:
        raise ValueError("transitions need two or more (dV, crossing) points of one length")
    if period <= 0:
        raise ValueError("the clock period must be positive")
    for value in list(dvs) + list(crossings):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"not a finite number: {value!r}")
    for (dv0, t0), (dv1, t1) in zip(zip(dvs, crossings), zip(dvs[1:], crossings[1:])):
        if dv1 <= dv0:
            raise ValueError(f"dV does not rise at {dv0} to {dv1}")
        if t1 <= t0:
            raise ValueError(f"the crossing does not rise with dV between {dv0} and {dv1}")
    found = {}
    first, last = math.floor(crossings[0] / period) + 1, math.floor(crossings[-1] / period)
    point = 0
    for code in range(first, last + 1):
        edge = code * period
        while crossings[point + 1] < edge:
            point += 1
        share = (edge - crossings[point]) / (crossings[point + 1] - crossings[point])
        found[code] = dvs[point] + share * (dvs[point + 1] - dvs[point])
    return found


def inl(levels, low, high):
    """INL in LSB of each code from low to high, against the straight line through the
    transition levels of low and high (end points)."""
    if high - low < 2:
        raise ValueError("INL needs at least three transitions")
    if missing := [code for code in range(low, high + 1) if code not in levels]:
        raise ValueError(f"no transition level for codes {missing[:5]}")
    step = (levels[high] - levels[low]) / (high - low)
    if step <= 0:
        raise ValueError("the transition levels do not rise with the code")
    return {code: (levels[code] - levels[low]) / step - (code - low) for code in range(low, high + 1)}


def peak(errors):
    """The largest |INL| and its code; the first of equal ones."""
    if not errors:
        raise ValueError("no INL values")
    code = max(errors, key=lambda key: (abs(errors[key]), -key))
    return abs(errors[code]), code
