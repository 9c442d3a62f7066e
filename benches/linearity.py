"""Transistor linearity near zero after the 27 C trim, through the inject path (schematic)."""

from . import spice
from .gain import trimmed_conversions

# dV in V and the run that it needs
POINTS = [(0.0, 128), (0.006, 128), (0.0125, 128), (0.025, 128), (0.0375, 256), (0.075, 256), (0.150, 512),
          (0.300, 1088)]


def label(dv):
    return f"{dv * 1e3:g}".replace(".", "p") + "mv"


def bow_lsb(zero, top, top_dv, dv, value):
    """A reading less the straight line through the readings at 0 and at top_dv, in LSB."""
    if top_dv <= 0:
        raise ValueError(f"the line's top point must lie above zero input, not at {top_dv} V")
    return value - (zero + (top - zero) * dv / top_dv)


def main():
    _, results = trimmed_conversions("linearity", POINTS)
    codes = [result.code for result in results]
    crossings = [result.crossing for result in results]
    top_dv = POINTS[-1][0]
    for (dv, _), code, crossing in zip(POINTS, codes, crossings):
        spice.figure(f"code_{label(dv)}", code)
        spice.figure(f"crossing_{label(dv)}", crossing)
        spice.figure(f"bow_{label(dv)}_lsb", bow_lsb(codes[0], codes[-1], top_dv, dv, code))
        spice.figure(f"bow_{label(dv)}_crossing_lsb", bow_lsb(crossings[0], crossings[-1], top_dv, dv, crossing))


if __name__ == "__main__":
    main()
