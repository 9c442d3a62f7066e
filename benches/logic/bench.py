"""Failures of the logic's self-checking testbench around the channel model (Icarus)."""

import time
from pathlib import Path

from .. import spice
from . import icarus

PARAMETERS = "tests/cases/logic_bench.params"
SEED = 1
FIELDS = ["cases", "conversions", "overflows", "holds", "injects", "aborts", "failures"]


def count(text):
    """Failed cases from the testbench's printout. A run that left out conversions, overflows,
    latch holds, test inject or power-down aborts fails, as does a tally that disagrees with
    the failures printed."""
    found, tally = icarus.read(text, ["fail"], FIELDS)
    for field in FIELDS[:-1]:
        if tally[field] == 0:
            raise icarus.BenchError(f"the logic testbench ran no {field}")
    if tally["failures"] > tally["cases"]:
        raise icarus.BenchError(f"{tally['failures']} failures in {tally['cases']} cases")
    if tally["failures"] != len(found["fail"]):
        raise icarus.BenchError(f"the tally counts {tally['failures']} failures but {len(found['fail'])} were printed")
    for line in found["fail"]:
        print(f"* {line}", flush=True)
    return tally


def run(root=None):
    root = Path(root or Path.cwd())
    parameters = root / PARAMETERS
    if not parameters.is_file():
        raise icarus.BenchError(f"{parameters} is missing")
    image = icarus.build("logic", "logic_tb", "benches/logic/logic_tb.sv", ["model/bioslope_model.sv"], root=root)
    return count(icarus.simulate(image, [f"+model_params={parameters}", f"+seed={SEED}"], seconds=300))


def main():
    began = time.monotonic()
    tally = run()
    spice.figure("cases", tally["cases"])
    spice.figure("conversions", tally["conversions"])
    spice.figure("seconds", time.monotonic() - began)
    spice.figure("failures", tally["failures"])


if __name__ == "__main__":
    main()
