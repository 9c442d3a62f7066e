"""The logic around the channel model in Icarus: a list of conversions in, their codes out."""

import dataclasses
import re
import subprocess
from pathlib import Path

from benches import spice

SOURCES = ["model/bioslope_model.sv", *sorted(str(path) for path in Path("rtl").glob("*.sv")), "benches/model/model_top.sv"]
LINE = re.compile(r"^conversion (\d+): dv_v = (\S+) code = (\d+) ovf = ([01]) expected = (\d+) expected_ovf = ([01]) "
                  r"crossing_ns = (\S+) model_ns = (\S+)$", re.M)
DONE = re.compile(r"^conversions done: (\d+)$", re.M)
EDGE_TIE_NS = 0.002          # a rise this close to a clock edge may go either way in a zero-delay simulation


@dataclasses.dataclass(frozen=True)
class Conversion:
    dv: float
    ts: int
    to: int
    level: float
    run_length: int = 1088
    inject: bool = False


@dataclasses.dataclass(frozen=True)
class Result:
    dv: float
    code: int
    overflow: bool
    expected: int
    expected_overflow: bool
    crossing_ns: float           # -1 with no rise in the run
    model_ns: float


def compile_model(folder):
    image = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_top", *SOURCES],
                          capture_output=True, text=True)
    if done.returncode or not image.is_file():
        raise spice.SimulationError(f"iverilog failed: {done.stdout[-400:]}{done.stderr[-400:]}")
    return image


def parse(text, count):
    """Results of a run that was given count conversions; anything missing or unread raises."""
    if re.search(r"(?mi)^\s*(fatal|error)\b", text):
        raise spice.SimulationError(f"the model run failed: {text[-400:]}")
    done = DONE.findall(text)
    if done != [str(count)]:
        raise spice.SimulationError(f"the model run ended after {done or 'no'} conversions, not {count}")
    lines = [line for line in text.splitlines() if line.startswith("conversion ")]
    found = LINE.findall(text)
    if len(found) != len(lines) or len(found) != count:
        raise spice.SimulationError(f"the model run printed {len(lines)} conversion lines, {len(found)} read, for {count}")
    results = []
    for index, (number, dv, code, overflow, expected, expected_overflow, crossing, model) in enumerate(found):
        if int(number) != index:
            raise spice.SimulationError(f"conversion {number} printed in place {index}")
        results.append(Result(float(dv), int(code), overflow == "1", int(expected), expected_overflow == "1",
                              float(crossing), float(model)))
    return results


def check(results, period_ns=5.0):
    """Fail unless every code is the one the model's equations give, but for a rise on a clock edge."""
    for index, result in enumerate(results):
        if (result.code, result.overflow) == (result.expected, result.expected_overflow):
            continue
        phase = result.model_ns / period_ns
        if abs(phase - round(phase)) * period_ns < EDGE_TIE_NS and abs(result.code - result.expected) <= 1:
            continue
        raise spice.SimulationError(f"conversion {index} at dV = {result.dv:.6f} V: the logic read code {result.code} "
                                    f"(ovf {int(result.overflow)}), the model's equations give {result.expected} "
                                    f"(ovf {int(result.expected_overflow)})")


def run(name, parameters, conversions, minutes=10):
    """Convert in Icarus with the model's parameter file; results in order."""
    folder = spice.folder()
    image = compile_model(folder)
    listing = folder / f"{name}.conversions"
    listing.write_text("".join(f"{int(c.inject)} {c.level:.9f} {c.dv:.9f} {c.ts} {c.to} {c.run_length}\n"
                               for c in conversions))
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}", f"+conversions={listing}"],
                              stdout=out, stderr=subprocess.STDOUT, timeout=minutes * 60)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise spice.SimulationError(f"vvp exit {done.returncode}: {text[-400:]}")
    results = parse(text, len(conversions))
    check(results)
    return results
