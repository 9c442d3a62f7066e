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


def drc_violations(text, design):
    """KLayout's DRC markers as (counted, chip_density): the block's own count and the density rules left to the chip."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC report is not XML: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ReportError("the DRC report is not a KLayout report database")
    top = (root.findtext("top-cell") or "").strip()
    if top != design:
        raise ReportError(f"the DRC report is of the cell {top!r}, not {design!r}")
    deck = root.findtext("generator") or ""
    if not re.search(r"sg13g2\w*\.lydrc", deck):
        raise ReportError(f"the DRC report comes from another deck: {deck.strip()[:80]!r}")
    rules = {category.findtext("name"): category.findtext("description") or ""
             for category in root.iter("category")}
    # the kit's deck lists every rule it ran, markers or not
    if not rules:
        raise ReportError("the DRC report lists no rule: the deck checked nothing")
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


def section(log, name):
    """The lines between 'bioslope NAME begin' and 'bioslope NAME end' of a timing log."""
    match = re.search(rf"^bioslope {name} begin\n(.*?)^bioslope {name} end$", log, re.M | re.S)
    if not match:
        raise ReportError(f"the timing log has no {name} section")
    return match.group(1).splitlines()


def rc_factor(log, wanted):
    """Fail unless the corner's parasitics were scaled by WANTED."""
    found = re.findall(r"^bioslope rc_factor (\S+)$", log, re.M)
    if len(found) != 1:
        raise ReportError(f"the timing log has {len(found)} rc_factor lines, not one")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"the rc_factor {found[0]!r} is not a number") from None
    if abs(value - wanted) > 1e-9:
        raise ReportError(f"the parasitics were scaled by {value}, not {wanted}")
    return value


# check_setup's findings that a constraint may leave on purpose
SETUP_FINDINGS = {
    r"input ports? missing set_input_delay": "inputs",
    r"unconstrained endpoints?": "endpoints",
}


def setup_checks(log, endpoints, inputs):
    """check_setup -verbose: fail on any finding other than the listed unconstrained endpoints
    and inputs without an input delay."""
    allowed = {"endpoints": set(endpoints), "inputs": set(inputs)}
    lines = section(log, "checks")
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not line.strip():
            continue
        match = re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+)\.", line.strip())
        if not match:
            raise ReportError(f"check_setup says: {line.strip()[:80]}")
        kind = next((name for pattern, name in SETUP_FINDINGS.items() if re.fullmatch(pattern, match.group(2))), None)
        if kind is None:
            raise ReportError(f"check_setup finds {match.group(1)} {match.group(2)}")
        names = []
        while index < len(lines) and lines[index][:1] in (" ", "\t") and lines[index].strip():
            names.append(lines[index].strip())
            index += 1
        if len(names) != int(match.group(1)):
            raise ReportError(f"check_setup counts {match.group(1)} {match.group(2)} and lists {len(names)}")
        extra = [name for name in names if name not in allowed[kind]]
        if extra:
            raise ReportError(f"check_setup finds {match.group(2)} beyond the listed ones: {' '.join(extra[:5])}")


def violators(log):
    """report_check_types -violators prints nothing on a clean design: any line in its section fails."""
    found = [line.strip() for line in section(log, "violators") if line.strip()]
    if found:
        raise ReportError(f"slew, capacitance, fanout or pulse width violated: {' | '.join(found[:4])}")


def worst(slacks):
    """The lowest of the slacks, with its check's name."""
    if not slacks:
        raise ReportError("no slack to judge")
    name = min(slacks, key=slacks.get)
    return name, slacks[name]
