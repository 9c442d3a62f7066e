"""The datasheet's electrical table: least, typical and greatest of each figure over a signoff
run's corners, read from the benches' printouts in the run folder."""

import argparse
import re
from pathlib import Path

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)

# parameter, bench, figure(s), unit, condition
ROWS = [
    ("Full-scale gain error after trim", "gain", ["gain_error_pct"], "%", "VDDA 3.15 and 3.45 V, 0 and 85 C"),
    ("Zero-input code after trim", "zero", ["code"], "LSB", "eight dies a corner"),
    ("Whole-channel code error, pixel to code", "channel", ["code_error_lsb"], "LSB", "near zero input"),
    ("INL, referred to the column input", "inl", ["inl_lsb"], "LSB", "model"),
    ("Model against transistors, zero and full scale", "agree", ["model_error_lsb"], "LSB", "model and schematic"),
    ("Comparator delay at the nominal slope", "comp_delay", ["delay_ns"], "ns", "0 and 85 C"),
    ("Readout noise, full-scale input", "noise", ["vn_uv"], "uV rms", ".noise estimate"),
    ("Readout noise, zero input", "noise", ["vn_zero_uv"], "uV rms", ".noise estimate"),
    ("Wake-up, enable to a conversion within 2 LSB", "wakeup", ["wake_us"], "us", "from rest"),
    ("Active power, analog domain", "active", ["power_mw"], "mW", "converting"),
    ("Power-down current, analog domain", "powerdown", ["idd_na"], "nA", "bench reference counted"),
    ("Column load headroom", "headroom", ["headroom_v"], "V", "full-scale column"),
    ("Ramp slope at INN after trim", "ramp", ["slope_trimmed_uv_ns"], "uV/ns", "trimmed at 27 C"),
    ("Slope trim, TS = 0 against mid-code", "ramp", ["slope_trim_low_pct"], "%", ""),
    ("Slope trim, TS = 63 against mid-code", "ramp", ["slope_trim_high_pct"], "%", ""),
    ("Start trim, TO = 0 against mid-code", "ramp", ["start_trim_low_mv"], "mV", ""),
    ("Start trim, TO = 31 against mid-code", "ramp", ["start_trim_high_mv"], "mV", ""),
    ("Largest hv terminal voltage, converting", "active",
     ["vgs_max_hvn_v", "vds_max_hvn_v", "vgs_max_hvp_v", "vds_max_hvp_v"], "V", "V_GS or V_DS, magnitude"),
    ("Largest lv terminal voltage, converting", "active",
     ["vgs_max_lvn_v", "vds_max_lvn_v", "vgs_max_lvp_v", "vds_max_lvp_v"], "V", "V_GS or V_DS, magnitude"),
]


def read(path):
    """{name: value} of a printout; a missing file or one with no figures fails."""
    found = {name: float(value) for name, value in FIGURE.findall(Path(path).read_text())}
    if not found:
        raise ValueError(f"{path} holds no figures")
    return found


def printout(folder):
    """A bench's printout in one corner's folder: a command bench's log, else the deck's."""
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return folder / name
    raise FileNotFoundError(f"{folder} holds no printout")


def values(run, bench, names):
    """{corner folder: value} of a bench, the largest of names in each folder."""
    root = Path(run) / "spec" / bench
    folders = sorted(path for path in root.iterdir() if path.is_dir()) if root.is_dir() else []
    if not folders:
        raise FileNotFoundError(f"no corner folders under {root}")
    found = {}
    for folder in folders:
        figures = read(printout(folder))
        if missing := [name for name in names if name not in figures]:
            raise ValueError(f"{folder}: no {', '.join(missing)}")
        found[folder.name] = max(figures[name] for name in names)
    return found


def spread(found):
    """(least, typical, greatest); typical is the plain tt corner's, where the run has one."""
    return min(found.values()), found.get("tt"), max(found.values())


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(run):
    lines = ["| Parameter | Condition | Min | Typ | Max | Unit |", "|---|---|---|---|---|---|"]
    for parameter, bench, names, unit, condition in ROWS:
        least, typical, greatest = spread(values(run, bench, names))
        lines.append(f"| {parameter} | {condition} | {number(least)} | {number(typical)} | {number(greatest)} | {unit} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="a signoff run folder, such as build/signoff/bioslope")
    print(table(parser.parse_args().run))


if __name__ == "__main__":
    main()
