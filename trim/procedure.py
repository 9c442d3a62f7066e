"""Slope and start trim from the codes at dV = 0 and dV = 300 mV.

The slope sink is 124 + TS units, so the counts between the two readings scale as
1 / (124 + TS). The pedestal is a charge packet from the same trimmed current, so in
codes it is 0.4 + 2.1 TO whatever the slope. What is left of the zero code is the
channel's offset, a fixed voltage, so its code scales with the slope too.
"""

import dataclasses
import math

LSB_MV = 400 / 1024
STEP_MV = 300.0
ZERO_CODE = 32
OVERFLOW_CODE = 1087
SLOPE_BASE = 124
SLOPE_WORDS = range(64)
START_WORDS = range(32)
PEDESTAL_BASE = 0.4
PEDESTAL_STEP = 2.1

# Trim words in force while the two codes are read. TO = 24 keeps the zero-input
# code well above the counter's start on a die with an early crossing (-12 mV and a
# slope 20 % low would otherwise clip near code 3), and the 300 mV code stays below
# overflow (about 1049 at worst).
READ_TS = 32
READ_TO = 24


class TrimError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Words:
    ts: int
    to: int


def _code(value, label):
    if value is None:
        raise TrimError(f"no code at {label}")
    if isinstance(value, str):
        text = value.strip()
        if not (text.isascii() and text.isdigit()):
            raise TrimError(f"code at {label} is not a whole number: {value!r}")
        value = int(text)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value != int(value):
        raise TrimError(f"code at {label} is not a whole number: {value!r}")
    value = int(value)
    if value < 0 or value > OVERFLOW_CODE:
        raise TrimError(f"code at {label} is outside 0..{OVERFLOW_CODE}: {value}")
    if value == OVERFLOW_CODE:
        raise TrimError(f"code at {label} is the overflow code {OVERFLOW_CODE}: the ramp never crossed")
    return value


def _readings(readings):
    """The codes at 0 and 300 mV, from (dV in mV, code) pairs in any order."""
    found = {}
    for pair in readings:
        try:
            step, code = pair
        except (TypeError, ValueError):
            raise TrimError(f"a reading is not a (dV, code) pair: {pair!r}") from None
        if step not in (0, STEP_MV) or step in found:
            raise TrimError(f"readings must be one code at 0 mV and one at {STEP_MV:g} mV, got dV = {step!r}")
        found[step] = _code(code, f"{step:g} mV")
    for step in (0, STEP_MV):
        if step not in found:
            raise TrimError(f"no code at {step:g} mV")
    return found[0], found[STEP_MV]


def solve(readings, ts=READ_TS, to=READ_TO):
    """Trim words from the codes read with words ts and to in force."""
    zero, high = _readings(readings)
    span = high - zero
    if span <= 0:
        raise TrimError(f"the 300 mV code {high} is not above the zero code {zero}")

    # slope: counts for 300 mV go as 1 / (124 + TS)
    units = (SLOPE_BASE + ts) * span / (STEP_MV / LSB_MV)
    slope = round(units) - SLOPE_BASE
    if slope not in SLOPE_WORDS:
        raise TrimError(f"slope word {slope} is outside the trim range (span of {span} codes for {STEP_MV:g} mV)")

    # start: the offset's codes scale with the new slope
    offset = (zero - PEDESTAL_BASE - PEDESTAL_STEP * to) * (SLOPE_BASE + ts) / (SLOPE_BASE + slope)
    start = round((ZERO_CODE - PEDESTAL_BASE - offset) / PEDESTAL_STEP)
    if start not in START_WORDS:
        raise TrimError(f"start word {start} is outside the trim range (offset of {offset:.1f} codes)")
    return Words(slope, start)
