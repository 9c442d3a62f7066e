"""ngspice runs for the command benches, in the sign-off run's folder."""

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.M)
ERRORS = re.compile(r"(?mi)^(?:error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*singular matrix.*|"
                    r"\s*measure .* failed.*|.*no such vector.*|.*meas\w* .*out of interval.*)$")


class SimulationError(RuntimeError):
    pass


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def deck(title, body, nominal=False):
    """The corner's header, the cells and the bench body; nominal runs at 27 C, 3.3 V and 1.2 V (the trim condition)."""
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}"]
    if nominal:
        lines += [".temp 27", ".param vdd=3.3 vddl=1.2"]
    lines += [f".include {os.environ['SIGNOFF_NETLIST']}", body.strip(), ".end"]
    return "\n".join(lines) + "\n"


def parse(text, temperature=None):
    """The measured values of an ngspice log; any error, failed measure or wrong temperature raises."""
    if errors := ERRORS.findall(text):
        raise SimulationError("; ".join(line.strip() for line in errors[:3]))
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures:
        raise SimulationError("the deck ran no analysis")
    if temperature is not None and any(abs(value - temperature) > 0.01 for value in temperatures):
        raise SimulationError(f"the run was at {sorted(temperatures)} C, not {temperature} C")
    return {name.lower(): float(value) for name, value in MEASURE.findall(text)}


def run(name, title, body, nominal=False, minutes=20):
    """Write NAME.sp in the run folder, simulate it in batch mode and return its measures."""
    path = folder() / f"{name}.sp"
    path.write_text(deck(title, body, nominal))
    log = folder() / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder(), stdout=out, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    if done.returncode:
        raise SimulationError(f"ngspice exit {done.returncode} on {path.name}: {text[-400:]}")
    temperature = 27.0 if nominal else float(os.environ["SIGNOFF_TEMP"])
    return parse(text, temperature)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
