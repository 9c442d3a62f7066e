"""Wiring capacitance of the comparator's differential nets, read from an extracted netlist."""

import re
import sys

PAIRS = (("INP", "INN"), ("OUT1N", "OUT1P"), ("OUT2N", "OUT2P"))

# the drain that each net drives as a gate, where coupling acts as Miller capacitance
COUPLED = {"INP": "OUT1N", "INN": "OUT1P", "OUT1N": "OUT2P", "OUT1P": "OUT2N", "OUT2N": "DB", "OUT2P": "DA"}

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum]?)f?$", re.IGNORECASE)


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable capacitance {text!r}")
    number, unit = match.groups()
    if unit.lower() == "meg":
        return float(number) * 1e6
    return float(number) * SCALE[unit.lower()]


def read(lines):
    """Capacitors of the netlist as {(net, net): farads}, nets upper case and sorted."""
    coupling = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise NetlistError(f"line {number}: capacitor without two nets and a value: {line.strip()}")
        first, second = words[1].upper(), words[2].upper()
        key = tuple(sorted((first, second)))
        coupling[key] = coupling.get(key, 0.0) + value(words[3])
    if not coupling:
        raise NetlistError("no capacitors in the netlist")
    return coupling


def between(coupling, net, other):
    return coupling.get(tuple(sorted((net, other))), 0.0)


def total(coupling, net):
    return sum(farads for key, farads in coupling.items() if net in key and key[0] != key[1])


def table(coupling):
    """Rows of net, to VSS, to VDDA, to its partner, its drain, to its drain, and total, in fF."""
    nets = {net for key in coupling for net in key}
    rows = []
    for pair in PAIRS:
        for net in pair:
            if net not in nets:
                raise NetlistError(f"{net} has no capacitance in the netlist")
        for net, partner in (pair, pair[::-1]):
            rows.append((net,
                         between(coupling, net, "VSS") * 1e15,
                         between(coupling, net, "VDDA") * 1e15,
                         between(coupling, net, partner) * 1e15,
                         COUPLED[net], between(coupling, net, COUPLED[net]) * 1e15,
                         total(coupling, net) * 1e15))
    return rows


def main(path):
    with open(path) as netlist:
        rows = table(read(netlist))
    print("| net | to VSS (fF) | to VDDA (fF) | to its partner (fF) | its drain | to its drain (fF) | total (fF) |")
    print("|---|---|---|---|---|---|---|")
    for net, ground, supply, pair, other, cross, whole in rows:
        print(f"| {net} | {ground:.3f} | {supply:.3f} | {pair:.3f} | {other} | {cross:.3f} | {whole:.3f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: python3 -m layout.parasitics NETLIST")
    main(sys.argv[1])
