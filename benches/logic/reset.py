"""Outputs of the logic still unknown or floating after reset (Icarus)."""

from .. import spice
from . import icarus

OUTPUTS = 16


def count(text):
    """Unknown outputs from the reset testbench's printout; a run that checked nothing fails."""
    found, tally = icarus.read(text, ["unknown"], ["checks", "outputs", "unknown_outputs"])
    if tally["checks"] == 0:
        raise icarus.BenchError("the reset testbench made no checks")
    if tally["outputs"] != OUTPUTS:
        raise icarus.BenchError(f"the reset testbench watched {tally['outputs']} outputs, not {OUTPUTS}")
    if tally["unknown_outputs"] != len(found["unknown"]):
        raise icarus.BenchError(f"the tally counts {tally['unknown_outputs']} unknown outputs "
                                f"but {len(found['unknown'])} were printed")
    for line in found["unknown"]:
        print(f"* {line}", flush=True)
    return tally["unknown_outputs"], tally["checks"]


def run(root=None):
    image = icarus.build("reset", "reset_tb", "benches/logic/reset_tb.sv", root=root)
    return count(icarus.simulate(image, seconds=60))


def main():
    unknown, checks = run()
    spice.figure("checks", checks)
    spice.figure("unknown_outputs", unknown)


if __name__ == "__main__":
    main()
