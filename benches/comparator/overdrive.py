"""Comparator delay against a step overdrive, at both ends of the corner's column range (datasheet curve)."""

import concurrent.futures
import os
from pathlib import Path

from benches import spice
from benches.comparator.levels import levels_at

OVERDRIVES_MV = (0.5, 1, 2, 5, 10, 20, 50, 100)
WORKERS = 2
SATURATED_V = 0.3           # preamp output, against about 0.6 V where it clips


def label(overdrive_mv):
    return f"{overdrive_mv:g}".replace(".", "p")


def body(template, level, overdrive_mv):
    text = template.read_text().replace("$ROOT", str(Path.cwd()))
    return f".param vlevel={level} overdrive={overdrive_mv * 1e-3:.6g}\n{text}"


def delay_ns(values, name):
    """The step's delay; a deck whose output had risen, or whose preamp sat clipped, before the step fails."""
    for key in ("delay_ns", "out_before", "preamp_before"):
        if key not in values:
            raise spice.SimulationError(f"{name} measured no {key}")
    if values["out_before"] > 0.1:
        raise spice.SimulationError(f"{name}: OUT was {values['out_before']:.3g} V before the step")
    if abs(values["preamp_before"]) > SATURATED_V:
        raise spice.SimulationError(f"{name}: the preamp sat at {values['preamp_before']:.3g} V before the step")
    return values["delay_ns"]


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    template = Path("benches/comparator/overdrive.sp")
    cases = [(end, level, overdrive) for end, level in zip(("hi", "lo"), levels_at(float(os.environ["SIGNOFF_TEMP"])))
             for overdrive in OVERDRIVES_MV]

    def one(case):
        end, level, overdrive = case
        name = f"overdrive_{end}_{label(overdrive)}mv"
        title = f"{name}: comparator delay at a {overdrive:g} mV step, column at {level} V"
        return delay_ns(spice.run(name, title, body(template, level, overdrive)), name)

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        delays = list(pool.map(one, cases))
    for (end, _, overdrive), delay in zip(cases, delays):
        spice.figure(f"delay_{end}_{label(overdrive)}mv_ns", delay)


if __name__ == "__main__":
    main()
