"""Readers of the figures that benches print in their run folders, for the datasheet curves."""

import re
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
WAKE = re.compile(r"^\* (cold|warm) start (\S+) us after enable .*: code (\d+) \(([-+]\d+)\)(?:,.*)?$", re.M)


def read_figures(path):
    """{name: value} of a bench's printout; a missing file, a file with none or an unread value fails."""
    text = Path(path).read_text()
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {value!r}") from None
    if not found:
        raise ValueError(f"{path} holds no figures")
    return found


def indexed(figures, pattern):
    """(index, value) pairs of the figures whose names match pattern's one group, by index."""
    rule = re.compile(pattern)
    points = sorted((int(match.group(1)), value) for name, value in figures.items() if (match := rule.fullmatch(name)))
    if len(points) < 2:
        raise ValueError(f"fewer than two figures match {pattern}")
    return points


def slope_points(figures):
    return indexed(figures, r"slope_ts(\d+)_uv_ns")


def pedestal_points(figures):
    return indexed(figures, r"ped_ramp_to(\d+)_mv")


def wake_points(path):
    """{'cold': [(delay_us, code_error)], 'warm': [...]} from a wakeup printout."""
    found = {"cold": [], "warm": []}
    for kind, delay, _, error in WAKE.findall(Path(path).read_text()):
        found[kind].append((float(delay), int(error)))
    if not found["cold"] or not found["warm"]:
        raise ValueError(f"{path} holds no cold and warm starts")
    return {kind: sorted(points) for kind, points in found.items()}


def overdrive_points(figures, end):
    rule = re.compile(rf"delay_{end}_(\d+(?:p\d+)?)mv_ns")
    points = sorted((float(match.group(1).replace("p", ".")), value)
                    for name, value in figures.items() if (match := rule.fullmatch(name)))
    if len(points) < 2:
        raise ValueError(f"fewer than two overdrive delays at the {end} end")
    return points
