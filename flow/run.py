"""The logic through the kit's stock OpenROAD flow, then timed at the slow and the fast corner."""

import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from flow import reports

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "bioslope_logic"
LIBRARIES = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
# max RC at the slow corner and min RC at the fast one, about 11 % from the nominal rules as IHP's flow carries them
RC_FACTOR = {"slow": 1.12, "fast": 0.88}
RCX_RULES = "IHP_rcx_patterns.rules"
# The synchroniser's first flop samples the asynchronous CMP, whose input carries only a
# max-delay bound (flow/constraint.sdc), so its D pin has no clocked check.
ALLOWED_UNCONSTRAINED = {"cmp_synchroniser.first$_DFF_PN0_/D"}
ALLOWED_NO_INPUT_DELAY = {"cmp"}
FLOW_MINUTES = 20
TIMING_MINUTES = 5


def flow_home():
    return Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")


def cores():
    value = os.environ.get("NUM_CORES")
    if value:
        return int(value)
    return min(4, os.cpu_count() or 1)


def environment():
    env = dict(os.environ, FLOW_HOME=str(flow_home()), NUM_CORES=str(cores()))
    # Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
    env["TMPDIR"] = "/tmp"
    return env


def fail(message, log=None):
    print(f"flow: {message}", file=sys.stderr)
    if log and log.exists():
        print("".join(log.read_text(errors="replace").splitlines(True)[-30:]), file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    return path.read_text(errors="replace")


def run_flow():
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", "finish", "drc"]
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=WORK, env=environment(), stdout=out, stderr=subprocess.STDOUT,
                                  timeout=FLOW_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"the flow ran past {FLOW_MINUTES} minutes", log)
    if done.returncode:
        fail(f"the flow stopped with exit {done.returncode}", log)


def time_corner(corner, results, folder):
    log = folder / f"timing_{corner}.log"
    env = dict(environment(),
               BIOSLOPE_LIB=str(flow_home() / "platforms" / PLATFORM / "lib" / LIBRARIES[corner]),
               BIOSLOPE_ODB=str(results / "6_final.odb"),
               BIOSLOPE_SPEF=str(folder / f"{corner}.spef"),
               BIOSLOPE_RCX_RULES=str(flow_home() / "platforms" / PLATFORM / RCX_RULES),
               BIOSLOPE_RC_FACTOR=str(RC_FACTOR[corner]),
               BIOSLOPE_SDC=str(ROOT / "flow" / "constraint.sdc"))
    for name in ("BIOSLOPE_LIB", "BIOSLOPE_ODB", "BIOSLOPE_RCX_RULES"):
        if not Path(env[name]).is_file():
            fail(f"{env[name]} is missing")
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "slack.tcl")]
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT,
                                  timeout=TIMING_MINUTES * 60)
        except subprocess.TimeoutExpired:
            fail(f"timing at the {corner} corner ran past {TIMING_MINUTES} minutes", log)
    if done.returncode:
        fail(f"timing at the {corner} corner stopped with exit {done.returncode}", log)
    text = log.read_text(errors="replace")
    missing = reports.unannotated(text)
    if missing:
        fail(f"{len(missing)} drivers have no parasitics at the {corner} corner: {' '.join(missing[:5])}")
    reports.rc_factor(text, RC_FACTOR[corner])
    reports.setup_checks(text, ALLOWED_UNCONSTRAINED, ALLOWED_NO_INPUT_DELAY)
    reports.violators(text)
    return reports.timing(text)


def main():
    start = time.monotonic()
    run_flow()

    base = Path(PLATFORM) / DESIGN / "base"
    results, logs, flow_reports = (WORK / kind / base for kind in ("results", "logs", "reports"))
    folder = Path(os.environ.get("SIGNOFF_DIR") or WORK)

    # routing and DRC
    try:
        route_log = read(logs / "5_2_route.log")
        routing = reports.route_violations(read(flow_reports / "5_route_drc.rpt"), route_log)
        antenna = reports.antenna_violations(route_log, read(flow_reports / "drt_antennas.log"))
        drc, density = reports.drc_violations(read(flow_reports / "6_drc.lyrdb"), DESIGN)
    except reports.ReportError as error:
        fail(str(error))
    print(f"* routing {routing}, antenna {antenna}, DRC {drc}")
    if density:
        listed = ", ".join(f"{name} ({count})" for name, count in sorted(density.items()))
        print(f"* note: density rules left to the chip's fill, not counted: {listed}")

    # each corner in a session of its own
    slacks = {}
    for corner in LIBRARIES:
        try:
            slacks[corner] = time_corner(corner, results, folder)
        except reports.ReportError as error:
            fail(f"{corner} corner: {error}")
        check, value = reports.worst(slacks[corner])
        print(f"* {corner}: setup {slacks[corner]['setup']:.3f} ns, hold {slacks[corner]['hold']:.3f} ns, "
              f"worst is {check}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"* {cores()} cores, {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU; the flow's files are in {WORK.relative_to(ROOT)}")

    print(f"violations = {routing + antenna + drc}")
    print(f"density_markers = {sum(density.values())}")
    print(f"slack_slow_ns = {reports.worst(slacks['slow'])[1]:.4f}")
    print(f"slack_fast_ns = {reports.worst(slacks['fast'])[1]:.4f}")


if __name__ == "__main__":
    main()
