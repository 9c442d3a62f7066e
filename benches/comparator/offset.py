"""Mean, sigma and worst input offset over the dies of a mismatch run of the offset bench."""

import math
import re
import sys
from pathlib import Path

OFFSET = re.compile(r"(?m)^offset_mv\s*=\s*([-+0-9.eE]+)\s*$")
LEAST_DIES = 30


def read_offset(log):
    """The offset in mV that one die's log prints; a log without exactly one value raises."""
    values = OFFSET.findall(log)
    if len(values) != 1:
        raise ValueError(f"expected one offset_mv line, found {len(values)}")
    return float(values[0])


def statistics(offsets, least=LEAST_DIES):
    """(count, mean, sigma, worst) in mV; worst is the offset farthest from zero, with its sign."""
    if len(offsets) < least:
        raise ValueError(f"{len(offsets)} dies, at least {least} needed")
    count = len(offsets)
    mean = sum(offsets) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in offsets) / (count - 1))
    worst = max(offsets, key=abs)
    return count, mean, sigma, worst


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m benches.comparator.offset RUN_FOLDER")
    logs = sorted(Path(argv[1]).glob("*_sample_*/run.log"))
    offsets = []
    for log in logs:
        try:
            offsets.append(read_offset(log.read_text(errors="replace")))
        except ValueError as error:
            raise SystemExit(f"{log}: {error}") from None
    count, mean, sigma, worst = statistics(offsets)
    print(f"dies = {count}")
    print(f"offset_mean_mv = {mean:.4g}")
    print(f"offset_sigma_mv = {sigma:.4g}")
    print(f"offset_worst_mv = {worst:.4g}")


if __name__ == "__main__":
    main(sys.argv)
