"""Column levels at each corner, and the ngspice run of a comparator delay deck at them."""

import os
import sys
from pathlib import Path

from benches import spice

# Reset and full-scale column levels in V, from the headroom bench on the schematic:
# signoff sim signoff/bioslope.toml headroom --corner CORNER -j 2 (vcol_reset_v, vcol_full_v)
COLUMN = {
    "ss_cold": (1.158, 0.758),
    "tt": (1.394, 0.994),
    "ff_hot": (1.667, 1.267),
    # crossings outside CI: make crossings, headroom bench on the schematic
    "ss_cold_high": (1.383, 0.983),
    "ff_hot_low": (1.438, 1.038),
    "ss_cold_bcs": (1.158, 0.758),
    "ff_hot_wcs": (1.667, 1.267),
}

FIGURES = ("delay_lo_ns", "delay_hi_ns", "delay_ns", "gain_preamp", "vsd_pair_lo_v", "vsd_pair_hi_v", "idd_ua")
EXTRA = ("rail_excess_v",)         # printed where the deck measures it


def column_levels(corner):
    """(reset, full scale) column levels of a corner; an unknown corner raises."""
    try:
        return COLUMN[corner]
    except KeyError:
        raise ValueError(f"no column levels for corner {corner!r}") from None


def body(template, corner):
    """A deck body with the corner's column levels as vhigh (reset) and vlow (full scale)."""
    reset, full = column_levels(corner)
    text = template.read_text()
    if ".param vlow" in text or ".param vhigh" in text:
        raise ValueError(f"{template} sets its own column levels")
    text = text.replace("$ROOT", str(Path.cwd()))
    return f".param vhigh={reset} vlow={full}\n{text}"


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m benches.comparator.levels DECK")
    template = Path(argv[1])
    corner = os.environ["SIGNOFF_CORNER"]
    values = spice.run(template.stem, f"{template.stem}: comparator delay at the {corner} column levels",
                       body(template, corner))
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise spice.SimulationError(f"{template} measured no {', '.join(missing)}")
    for name in FIGURES + EXTRA:
        if name in values:
            spice.figure(name, values[name])


if __name__ == "__main__":
    main(sys.argv)
