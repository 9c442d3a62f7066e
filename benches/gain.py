"""Full-scale gain after trim at 27 C, through the inject path over one full ramp, with the bow at 75 and 150 mV (schematic)."""

import os

from . import conversion, spice
from .comparator.levels import column_levels

# dV in V and the run that it needs
POINTS = [(0.0, 128), (0.075, 256), (0.150, 512), (0.400, 1088)]


def reset_level(corner):
    """The corner's column reset level, so that the conversions span its own range down to full scale."""
    try:
        return column_levels(corner)[0]
    except ValueError:
        raise spice.SimulationError(f"no column reset level for corner {corner!r}") from None


def gain_error_pct(zero, full):
    return ((full - zero) / 1024 - 1) * 100


def bow_lsb(zero, full, dv, code):
    """Code minus the straight line through the codes at 0 and 400 mV."""
    return code - (zero + (full - zero) * dv / 0.4)


def trimmed_conversions(name, points):
    """Trim at 27 C, then convert each (dV, run length) through VTINJ from the corner's column
    reset level on the same die; a conversion that overflows fails."""
    level = reset_level(os.environ.get("SIGNOFF_CORNER"))
    words, trimmed = conversion.trim_words()
    plan = conversion.Plan([conversion.Conversion(dv, length) for dv, length in points], ts=words.ts, to=words.to,
                           level=level)
    results, _ = conversion.convert(name, plan, trimmed=trimmed)
    if any(result.overflow for result in results):
        raise spice.SimulationError(f"a conversion overflowed: codes {[result.code for result in results]}")
    return level, results


def main():
    level, results = trimmed_conversions("gain", POINTS)
    codes = [result.code for result in results]
    zero, full = codes[0], codes[-1]
    spice.figure("column_reset_v", level)
    spice.figure("code_0mv", zero)
    spice.figure("code_400mv", full)
    spice.figure("bow_75mv_lsb", bow_lsb(zero, full, 0.075, codes[1]))
    spice.figure("bow_150mv_lsb", bow_lsb(zero, full, 0.150, codes[2]))

    # The same bow from the comparator's crossing times, free of the codes' quantization,
    # which alone can put up to 1 LSB into the bow of three codes.
    crossings = [result.crossing for result in results]
    spice.figure("bow_75mv_crossing_lsb", bow_lsb(crossings[0], crossings[-1], 0.075, crossings[1]))
    spice.figure("bow_150mv_crossing_lsb", bow_lsb(crossings[0], crossings[-1], 0.150, crossings[2]))
    spice.figure("gain_error_pct", gain_error_pct(zero, full))


if __name__ == "__main__":
    main()
