"""Icarus runs of the logic's own testbenches, and the tallies that they print."""

import re
import subprocess
from pathlib import Path

from .. import spice

RTL = "rtl/*.sv"
TALLY = re.compile(r"^tally((?: \w+=\d+)+)$")
FIELD = re.compile(r" (\w+)=(\d+)")


class BenchError(RuntimeError):
    pass


def build(name, top, testbench, sources=(), root=None):
    """Compile the RTL with a testbench into NAME.vvp in the run folder; any compiler message fails."""
    root = Path(root or Path.cwd())
    files = sorted(root.glob(RTL))
    if not files:
        raise BenchError(f"no RTL under {root / RTL}")
    files += [root / path for path in (*sources, testbench)]
    for path in files:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    image = spice.folder() / f"{name}.vvp"
    image.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, *map(str, files)],
                          capture_output=True, text=True, timeout=120)
    messages = (done.stdout + done.stderr).strip()
    if done.returncode or messages or not image.is_file():
        raise BenchError(f"iverilog exit {done.returncode} on {top}: {messages[-800:]}")
    return image


def simulate(image, plusargs=(), seconds=300):
    """The testbench's printout; a non-zero exit, any message on stderr or a time-out fails."""
    try:
        done = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=spice.folder(),
                              capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{image.name} ran past {seconds} s") from None
    (spice.folder() / f"{image.stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode or done.stderr.strip():
        raise BenchError(f"vvp exit {done.returncode} on {image.name}: {(done.stderr or done.stdout)[-800:]}")
    return done.stdout


def read(text, kinds, fields):
    """The lines of each kind (first word) and the fields of the one closing tally line.

    Every line must be of one of the kinds or the tally, the tally must come last and hold
    exactly the fields named."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the testbench printed nothing")
    found = {kind: [] for kind in kinds}
    for line in lines[:-1]:
        kind = line.split(maxsplit=1)[0]
        if kind not in found:
            raise BenchError(f"unread line: {line}")
        found[kind].append(line)
    match = TALLY.match(lines[-1].strip())
    if not match:
        raise BenchError(f"the testbench ended without its tally: {lines[-1]}")
    tally = {key: int(value) for key, value in FIELD.findall(match.group(1))}
    if sorted(tally) != sorted(fields) or len(FIELD.findall(match.group(1))) != len(fields):
        raise BenchError(f"the tally holds {sorted(tally)}, not {sorted(fields)}")
    return found, tally
