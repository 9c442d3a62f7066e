"""Readers for the flow's routing and DRC reports and for our corner timing logs."""

import math
import re
import xml.etree.ElementTree as ElementTree

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A slack past this many ns means that nothing was timed.
UNTIMED_NS = 1e6

# Density rules hold over a whole chip after its fill, so a block on its own fails them.
CHIP_DENSITY = re.compile(r"(?i)\bglobal\b.*\bdensity\b|coverage ratio for any .* chip area")


class ReportError(RuntimeError):
    pass


def route_violations(report, log):
    """Violations that the detailed router left, from its DRC report, checked against the count in its log."""
    entries = 0
    for number, line in enumerate(report.splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            entries += 1
        elif not (text.startswith("srcs:") or re.match(r"bbox = \(.*\) - \(.*\) on Layer \S+$", text)):
            raise ReportError(f"route DRC report line {number} is not understood: {text[:80]}")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise ReportError("the detailed router's log has no final violation count")
    if int(counts[-1]) != entries:
        raise ReportError(f"the router's log counts {counts[-1]} violations and its report lists {entries}")
    return entries


def antenna_violations(log, report):
    """Nets that break the antenna rule after detailed routing, from the last check in the router's log."""
    nets = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    pins = re.findall(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log)
    if not nets or not pins:
        raise ReportError("the router's log has no antenna check")
    count = int(nets[-1])
    if (count > 0) != bool(report.strip()):
        raise ReportError(f"the antenna check counts {count} nets but its report {'is empty' if count else 'lists some'}")
    return count


def drc_violations(text):
    """KLayout's DRC markers as (counted, chip_density): the block's own count and the density rules left to the chip."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("the DRC report is not a KLayout report database")
    rules = {category.findtext("name"): category.findtext("description") or ""
             for category in root.iter("category")}
    counted, density = 0, {}
    for item in root.find("items").iter("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in rules:
            raise ReportError(f"a DRC marker names the unknown rule {name!r}")
        multiplicity = int(item.findtext("multiplicity") or 1)
        if CHIP_DENSITY.search(rules[name]):
            density[name] = density.get(name, 0) + multiplicity
        else:
            counted += multiplicity
    return counted, density


def timing(log):
    """Worst setup and hold slack in ns from one corner's timing log, as {'setup': ns, 'hold': ns}."""
    units = re.findall(r"^bioslope time_unit (\S+)$", log, re.M)
    if not units:
        raise ReportError("the timing log gives no time unit")
    if abs(float(units[-1]) - 1e-9) > 1e-12:
        raise ReportError(f"the timing log's time unit is {units[-1]} s, not 1 ns")
    if not re.search(r"^bioslope end$", log, re.M):
        raise ReportError("the timing log stops before its end")
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^bioslope {check} (\S+)$", log, re.M)
        if len(found) != 1:
            raise ReportError(f"the timing log has {len(found)} {check} lines, not one")
        if not re.fullmatch(NUMBER, found[0]):
            raise ReportError(f"the {check} slack {found[0]!r} is not a number")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > UNTIMED_NS:
            raise ReportError(f"the {check} slack is {found[0]}: no path was timed")
        slacks[check] = value
    return slacks


def unannotated(log):
    """Drivers that have no parasitics in a report_parasitic_annotation -report_unannotated, less CTS dummy loads."""
    match = re.search(r"^Found (\d+) unannotated drivers\.\n((?:[ \t]+\S+\n)*)", log, re.M)
    if not match:
        raise ReportError("the timing log has no parasitic annotation report")
    pins = match.group(2).split()
    if len(pins) != int(match.group(1)):
        raise ReportError(f"the annotation report counts {match.group(1)} drivers and lists {len(pins)}")
    # The tree builder's dummy loads balance a leaf's load and drive no net.
    return [pin for pin in pins if not re.fullmatch(r"clkload\d+/\w+", pin)]


def worst(slacks):
    """The lowest of the slacks, with its check's name."""
    if not slacks:
        raise ReportError("no slack to judge")
    name = min(slacks, key=slacks.get)
    return name, slacks[name]
