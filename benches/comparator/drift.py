"""Comparator delay drift from 0 to 85 C, each temperature at its own column levels, and offset drift from 27 C."""

import sys
from pathlib import Path

from benches import spice
from benches.comparator.levels import delay, run_at

TEMPERATURES = (0, 85)
TRIM_TEMP = 27
OFFSET_DECK = Path("benches/comparator/offset.sp")


def offset_mv(temperature):
    text = OFFSET_DECK.read_text().replace("$ROOT", str(Path.cwd()))
    lines = [line for line in text.strip().split("\n")[1:] if line.strip().lower() != ".end"]
    # The extracted netlist's first DC point can meet a singular matrix between two rppd
    # segments (ss_cold, 85 C). The sweep recovers with the same trip point, but the warning
    # voids the run, so every node gets 1 TOhm to ground, which moves no figure.
    lines.insert(0, ".option rshunt=1e12")
    name = f"offset_{temperature:g}c"
    values = run_at(name, f"{name}: comparator offset at {temperature:g} C", "\n".join(lines), temperature)
    if "offset_mv" not in values:
        raise spice.SimulationError(f"{name} measured no offset_mv")
    return values["offset_mv"]


def drifts(delays, offsets):
    """(delay drift in ns, offset drift in mV, signed, the larger one from the trim temperature)."""
    delay_drift = delays[TEMPERATURES[1]] - delays[TEMPERATURES[0]]
    moves = [offsets[temperature] - offsets[TRIM_TEMP] for temperature in TEMPERATURES]
    return delay_drift, max(moves, key=abs)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m benches.comparator.drift DECK")
    template = Path(argv[1])
    delays = {}
    for temperature in TEMPERATURES:
        levels, values = delay(template, temperature)
        delays[temperature] = values["delay_ns"]
        spice.figure(f"delay_{temperature}c_ns", values["delay_ns"])
        spice.figure(f"vcol_reset_{temperature}c_v", levels[0])
    offsets = {temperature: offset_mv(temperature) for temperature in (TRIM_TEMP,) + TEMPERATURES}
    for temperature, value in offsets.items():
        spice.figure(f"offset_{temperature}c_mv", value)
    delay_drift, offset_drift = drifts(delays, offsets)
    spice.figure("delay_drift_ns", abs(delay_drift))
    spice.figure("delay_drift_signed_ns", delay_drift)
    spice.figure("offset_drift_mv", offset_drift)


if __name__ == "__main__":
    main(sys.argv)
