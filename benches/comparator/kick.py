"""Charge that the comparator kicks onto its floating INN store when it decides."""

import os
import sys
from pathlib import Path

from benches import spice
from benches.comparator.levels import levels_at

STORE_F = 1e-12
BEFORE_NS = (-45.0, -25.0)      # fit windows against the decision, ns
AFTER_NS = (15.0, 35.0)
STEP_NS = 0.1


def read_table(path):
    """Columns of a wrdata file with its header line, by name; a short or garbled file raises."""
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise spice.SimulationError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        try:
            for name, field in zip(header, fields):
                columns[name].append(float(field))
        except ValueError:
            raise spice.SimulationError(f"{path}:{number}: unread line {line.strip()!r}") from None
    if not columns or len(next(iter(columns.values()))) < 10:
        raise spice.SimulationError(f"{path} holds no waveform")
    return columns


def crossing(time, values, level, after):
    """First time after AFTER that VALUES rises through LEVEL, interpolated."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise spice.SimulationError(f"no rise through {level:g} after {after:g} s")


def interpolate(time, values, at):
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    return values[low] + (values[high] - values[low]) * (at - time[low]) / span


def line_at(time, values, start, stop, at):
    """Least-squares line through VALUES on a uniform grid from START to STOP, read at AT."""
    if start < time[0] or stop > time[-1]:
        raise spice.SimulationError(f"fit window {start:g} to {stop:g} s outside the waveform")
    count = int(round((stop - start) / (STEP_NS * 1e-9))) + 1
    xs = [start + (stop - start) * index / (count - 1) for index in range(count)]
    ys = [interpolate(time, values, x) for x in xs]
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    return mean_y + slope * (at - mean_x)


def kick_fc(time, store, decision):
    """Step of the store's voltage at the decision, from lines fitted before and after, as charge in fC."""
    before = line_at(time, store, decision + BEFORE_NS[0] * 1e-9, decision + BEFORE_NS[1] * 1e-9, decision)
    after = line_at(time, store, decision + AFTER_NS[0] * 1e-9, decision + AFTER_NS[1] * 1e-9, decision)
    return (after - before) * STORE_F * 1e15


def measure(columns, vddl, start):
    """Signed kicks at the low and high ends of the range, in fC."""
    time = columns["time"]
    kicks = {}
    for end in ("lo", "hi"):
        for name in (f"store_{end}", f"out_{end}"):
            if name not in columns:
                raise spice.SimulationError(f"the waveform has no {name}")
        decision = crossing(time, columns[f"out_{end}"], vddl / 2, start)
        kicks[end] = kick_fc(time, columns[f"store_{end}"], decision)
    return kicks


def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: python3 -m benches.comparator.kick")
    corner = os.environ["SIGNOFF_CORNER"]
    reset, full = levels_at(float(os.environ["SIGNOFF_TEMP"]))
    template = Path("benches/comparator/kick.sp")
    text = template.read_text().replace("$ROOT", str(Path.cwd()))
    spice.run("kick", f"kick: comparator kick onto INN at the {corner} column levels",
              f".param vhigh={reset:.6g} vlow={full:.6g}\n{text}")
    vddl = float(os.environ.get("SIGNOFF_VDDL", "1.2"))
    kicks = measure(read_table(spice.folder() / "kick.dat"), vddl, 700e-9)
    spice.figure("kick_lo_fc", kicks["lo"])
    spice.figure("kick_hi_fc", kicks["hi"])
    spice.figure("kick_fc", max(abs(value) for value in kicks.values()))


if __name__ == "__main__":
    main(sys.argv)
