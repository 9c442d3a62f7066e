"""ngspice runs for the command benches, in the sign-off run's folder."""

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", re.M)
DEVICE_VALUE = re.compile(rf"^(@[\w.]+\[\w+\])\s*=\s*({NUMBER})\s*$", re.M)
ERRORS = re.compile(r"(?mi)^(?:error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*|.*singular matrix.*|"
                    r"\s*measure .* failed.*|.*no such vector.*|.*meas\w* .*out of interval.*)$")


# ngspice's Icarus shim cannot roll the logic back when the analog solver rejects a step
# taken past a logic event: it prints this line and holds the logic until the analog time
# catches up. An input edge inside that window reaches the logic late by at most the gap.
REVERSAL = re.compile(r"^Error: time reversal \((\S+)->(\S+)\) in Icarus Shim VPI!\s*$", re.M)
REVERSAL_LIMIT = 5e-9       # one clock period: a late CMP edge then moves a code by one count at most


NOMINAL = (27.0, 3.3, 1.2)       # the tester's trim condition: C, VDDA, VDDL


class SimulationError(RuntimeError):
    pass


class TimestepError(SimulationError):
    """The transient stopped on 'timestep too small'."""


def reversals(text, limit=REVERSAL_LIMIT):
    """The logic's time reversals in a log, as (count, largest gap in s), and the log without them.

    A gap over the limit, or a reversal line that does not read as two times, raises."""
    gaps = []
    for line in re.findall(r"(?m)^.*time reversal.*$", text):
        match = REVERSAL.match(line)
        if not match:
            raise SimulationError(f"unread time reversal line: {line.strip()}")
        try:
            ahead, behind = float(match.group(1)), float(match.group(2))
        except ValueError:
            raise SimulationError(f"unread time reversal line: {line.strip()}") from None
        if behind > ahead:
            raise SimulationError(f"a time reversal that goes forward: {line.strip()}")
        gaps.append(ahead - behind)
    largest = max(gaps, default=0.0)
    if largest > limit:
        raise SimulationError(f"the logic ran {largest * 1e9:.3g} ns ahead of the analog time, over {limit * 1e9:.3g} ns")
    return len(gaps), largest, REVERSAL.sub("", text)


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def deck(title, body, nominal=False, condition=None):
    """The corner's header, the cells and the bench body; nominal runs at 27 C, 3.3 V and 1.2 V (the trim
    condition), and a CONDITION of (temperature, VDDA, VDDL) at those."""
    lines = [title, f".include {os.environ['SIGNOFF_HEADER']}"]
    if nominal:
        condition = NOMINAL
    if condition is not None:
        temperature, vdd, vddl = condition
        lines += [f".temp {temperature:g}", f".param vdd={vdd:g} vddl={vddl:g}"]
    lines += [f".include {os.environ['SIGNOFF_NETLIST']}", body.strip(), ".end"]
    return "\n".join(lines) + "\n"


def parse(text, temperature=None):
    """The measured values of an ngspice log, with device parameters printed as @dev[param] = value;
    any error, failed measure or wrong temperature raises."""
    if errors := ERRORS.findall(text):
        raise SimulationError("; ".join(line.strip() for line in errors[:3]))
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if not temperatures:
        raise SimulationError("the deck ran no analysis")
    if temperature is not None and any(abs(value - temperature) > 0.01 for value in temperatures):
        raise SimulationError(f"the run was at {sorted(temperatures)} C, not {temperature} C")
    values = {name.lower(): float(value) for name, value in MEASURE.findall(text)}
    values.update((name.lower(), float(value)) for name, value in DEVICE_VALUE.findall(text))
    return values


def run(name, title, body, nominal=False, minutes=20, condition=None):
    """Write NAME.sp in the run folder, simulate it in batch mode and return its measures."""
    path = folder() / f"{name}.sp"
    path.write_text(deck(title, body, nominal, condition))
    log = folder() / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder(), stdout=out, stderr=subprocess.STDOUT,
                              timeout=minutes * 60)
    text = log.read_text(errors="replace")
    if done.returncode:
        stop = re.search(r"(?mi)^.*timestep too small.*$", text)
        if stop:
            raise TimestepError(f"ngspice exit {done.returncode} on {path.name}: {stop.group(0).strip()}")
        raise SimulationError(f"ngspice exit {done.returncode} on {path.name}: {text[-400:]}")
    if nominal:
        temperature = NOMINAL[0]
    elif condition is not None:
        temperature = condition[0]
    else:
        temperature = float(os.environ["SIGNOFF_TEMP"])
    count, largest, text = reversals(text)
    if count:
        print(f"* {name}: the logic ran ahead of a rejected analog step {count} times, at most "
              f"{largest * 1e9:.3g} ns; an input edge there reaches it that much late", flush=True)
    return parse(text, temperature)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
