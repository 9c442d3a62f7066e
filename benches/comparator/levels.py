"""Column levels at each corner, and the ngspice run of a comparator delay deck at them."""

import os
import re
import sys
from pathlib import Path

from benches import spice

# Reset and full-scale column levels in V at each corner's own temperature, from the headroom
# bench on the schematic (vcol_reset_v, vcol_full_v). Benches that read this table trust it;
# the comparator's benches simulate the levels and fail when the table is stale.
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
TABLE_TEMP = {"tt": 27, "ss_cold": 0, "ff_hot": 85, "ss_cold_high": 0, "ff_hot_low": 85,
              "ss_cold_bcs": 0, "ff_hot_wcs": 85}
STALE_V = 0.005

# the blocks of the headroom deck; those the configuration doesn't list come from their schematics
LEVEL_CELLS = ("pixel3t", "colload", "storage", "rampgen", "comparator", "bias", "lsup")
LEVEL_DECK = Path("benches/headroom.sp")

FIGURES = ("delay_lo_ns", "delay_hi_ns", "delay_ns", "gain_preamp", "vsd_pair_lo_v", "vsd_pair_hi_v", "idd_ua")
EXTRA = ("rail_excess_v",)         # printed where the deck measures it


def column_levels(corner):
    """(reset, full scale) column levels of a corner from the table; an unknown corner raises."""
    try:
        return COLUMN[corner]
    except KeyError:
        raise ValueError(f"no column levels for corner {corner!r}") from None


def check_table(corner, temperature, levels):
    """Raise when the table's levels differ from simulated ones at the table's own temperature."""
    if corner not in COLUMN or TABLE_TEMP[corner] != temperature:
        return False
    for name, table, found in zip(("reset", "full-scale"), COLUMN[corner], levels):
        if abs(table - found) > STALE_V:
            raise spice.SimulationError(f"the {name} column level in the table is {table} V at {corner}, "
                                        f"but the headroom deck gives {found:.4f} V: the table is stale")
    return True


def defined_cells(netlist_text):
    return {name.lower() for name in re.findall(r"(?mi)^\s*\.subckt\s+(\S+)", netlist_text)}


def missing_cells(netlist_text, root):
    """Include lines for the level deck's blocks that the netlist lacks; a missing schematic raises."""
    lines = []
    have = defined_cells(netlist_text)
    for cell in LEVEL_CELLS:
        if cell in have:
            continue
        path = root / "build" / "cells" / f"{cell}.spice"
        if not path.exists():
            raise spice.SimulationError(f"no netlist of {cell} for the column levels: {path.name} is not built")
        lines.append(f".include {path}")
    return lines


def run_at(name, title, body, temperature, minutes=20):
    """Simulate a deck body at the corner's process and supplies and at TEMPERATURE, with the level
    deck's blocks that the configuration doesn't list, and return its measures."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    includes = missing_cells(netlist, Path.cwd())
    vdda, vddl = (float(os.environ[name]) for name in ("SIGNOFF_VDD", "SIGNOFF_VDDL"))
    return spice.run(name, title, "\n".join(includes + [body]), minutes=minutes, condition=(temperature, vdda, vddl))


def level_body():
    """The headroom deck without its title and end, with its library paths from the project's root."""
    lines = LEVEL_DECK.read_text().strip().split("\n")
    if lines[-1].strip().lower() != ".end":
        raise ValueError(f"{LEVEL_DECK} does not end with .end")
    body = "\n".join(lines[1:-1])
    return body.replace(".include benches/", f".include {Path.cwd()}/benches/")


def simulated(temperature):
    """(reset, full scale) column levels from the headroom deck at the corner's process and TEMPERATURE."""
    name = f"levels_{temperature:g}c".replace("-", "m")
    values = run_at(name, f"{name}: pixel and column load for the column levels", level_body(), temperature)
    for key in ("vcol_reset_v", "vcol_full_v"):
        if key not in values:
            raise spice.SimulationError(f"the level deck measured no {key}")
    return values["vcol_reset_v"], values["vcol_full_v"]


def levels_at(temperature):
    """Simulated column levels at the bench's corner and TEMPERATURE, checked against the table."""
    levels = simulated(temperature)
    check_table(os.environ["SIGNOFF_CORNER"], temperature, levels)
    return levels


def body(template, levels):
    """A deck body with the column levels as vhigh (reset) and vlow (full scale)."""
    reset, full = levels
    text = template.read_text()
    if ".param vlow" in text or ".param vhigh" in text:
        raise ValueError(f"{template} sets its own column levels")
    text = text.replace("$ROOT", str(Path.cwd()))
    return f".param vhigh={reset:.6g} vlow={full:.6g}\n{text}"


def delay(template, temperature):
    """The delay deck's measures at TEMPERATURE, at that temperature's own column levels."""
    levels = levels_at(temperature)
    name = f"{template.stem}_{temperature:g}c".replace("-", "m")
    values = run_at(name, f"{name}: comparator delay at the column levels of {temperature:g} C",
                    body(template, levels), temperature)
    missing = [key for key in FIGURES if key not in values]
    if missing:
        raise spice.SimulationError(f"{template} measured no {', '.join(missing)}")
    return levels, values


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m benches.comparator.levels DECK")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    levels, values = delay(Path(argv[1]), temperature)
    spice.figure("vcol_reset_v", levels[0])
    spice.figure("vcol_full_v", levels[1])
    for name in FIGURES + EXTRA:
        if name in values:
            spice.figure(name, values[name])


if __name__ == "__main__":
    main(sys.argv)
