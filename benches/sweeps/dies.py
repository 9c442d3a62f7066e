"""Dies of a mismatch run that sit near a trim limit or miss a row, from each run's printed figures."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SAMPLED = re.compile(r"_sample_\d+$")
TS_TOP, TO_TOP = 63, 31
# a die is listed with a trim word within MARGIN of an end, or a zero code outside ZERO_CODE,
# which is the row's 29 to 35 less 1 LSB of margin a side
MARGIN = 8
ZERO_CODE = (30, 34)
GAIN_PCT = 1.5


class ReportError(ValueError):
    pass


def figures(text):
    """The figures a run printed, as {name: value}; a value that is not a number raises."""
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise ReportError(f"figure {name} is not a number: {value!r}") from None
    return found


def flags(values):
    """Why a die is listed: trim words within MARGIN of an end, or a missed row."""
    found = []
    for name, top in (("ts_word", TS_TOP), ("to_word", TO_TOP)):
        if name in values and (values[name] < MARGIN or values[name] > top - MARGIN):
            found.append(f"{name} {values[name]:g} within {MARGIN} of its range's end")
    if "code" in values and not ZERO_CODE[0] <= values["code"] <= ZERO_CODE[1]:
        found.append(f"zero code {values['code']:g} outside {ZERO_CODE[0]} to {ZERO_CODE[1]}")
    if "code_dark" in values and not ZERO_CODE[0] <= values["code_dark"] <= ZERO_CODE[1]:
        found.append(f"dark-pixel code {values['code_dark']:g} outside {ZERO_CODE[0]} to {ZERO_CODE[1]}")
    if "gain_error_pct" in values and abs(values["gain_error_pct"]) > GAIN_PCT:
        found.append(f"gain error {values['gain_error_pct']:+.2f} % outside +-{GAIN_PCT}")
    return found


def runs(folder):
    """(bench, run name, figures) for every sampled run under a signoff run folder's spec/."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise ReportError(f"{spec} is missing")
    found = []
    for log in sorted(spec.glob("*/*/command.log")):
        if not SAMPLED.search(log.parent.name):
            continue
        values = figures(log.read_text(errors="replace"))
        if not values:
            raise ReportError(f"{log} holds no figures: the run failed")
        found.append((log.parent.parent.name, log.parent.name, values))
    if not found:
        raise ReportError(f"no sampled runs under {spec}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    arguments = parser.parse_args(argv)
    listed = 0
    for folder in arguments.folders:
        for bench, name, values in runs(folder):
            words = " ".join(f"{key} {values[key]:g}" for key in ("ts_word", "to_word", "code", "code_dark", "gain_error_pct") if key in values)
            print(f"{bench} {name}: {words}")
            for reason in flags(values):
                print(f"  listed: {reason}")
                listed += 1
    print(f"{listed} findings")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        sys.exit(f"dies: {error}")
