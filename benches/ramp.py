"""Ramp generator on one die: slope trim at 27 C, then trim ranges and wake-up at the corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

from benches import spice
from benches.conversion import LSB, PERIOD

TARGET_SLOPE = LSB / PERIOD * 1e-3          # uV/ns: one LSB a clock on INN
SLOPE_BITS, START_BITS = 6, 5
SLOPE_LOW, SLOPE_MID, SLOPE_HIGH = 0, 32, 63
START_LOW, START_MID, START_HIGH = 0, 16, 31
RESET_LEVEL = 1.4                           # column at SHR
SIGNAL_LEVEL = 1.1                          # column at SHS: the crossing comes after the slope window
NOMINAL = {"temp": 27.0, "vdd": 3.3, "vddl": 1.2}

# conversion timing from the start of the transient
IDLE_FROM = 100e-9                          # SHS opens
HOLD = 300e-9                               # RRST opens
SHR_OPEN = HOLD + PERIOD
RUN_START = SHR_OPEN + 20 * PERIOD          # STEP is high for the 20 T before
RUN_END = RUN_START + 300 * PERIOD
LATCH_FREE = RUN_START + 4 * PERIOD
EARLY = RUN_START + 20 * PERIOD             # slope window
LATE = RUN_START + 280 * PERIOD
STOP = RUN_START + 285 * PERIOD

# wake-up: RAMP held at a mid-run level while the sink settles from power-down
ASLEEP = 50e-9
ENABLE = 2.5e-6
WAKE_STOP = ENABLE + 10e-6
WAKE_FINAL = 0.5e-6                         # the last stretch is the settled current
WAKE_CHECK = 1.5e-6                         # after enable
WAKE_TOLERANCE = 0.1 / 1024                 # 0.1 LSB of full scale
HOLD_LEVEL = 1.1                            # about mid-run at every corner


# measurement arithmetic

def bits(word, width):
    """Bits of a trim word, most significant first."""
    if not 0 <= word < 2 ** width:
        raise ValueError(f"trim word {word} does not fit in {width} bits")
    return [(word >> bit) & 1 for bit in range(width - 1, -1, -1)]


def slope_uv_ns(early, late, span):
    """Falling slope in uV/ns from two levels in V taken span seconds apart."""
    if span <= 0:
        raise ValueError("the slope window must have a positive length")
    return (early - late) / span * 1e-3


def start_level(early, slope, lead):
    """The ramp's line, from its early level back by lead seconds to the start of RUN."""
    return early + slope * 1e3 * lead


def pedestal_mv(start, before):
    return (start - before) * 1e3


def change_pct(value, reference):
    if reference == 0:
        raise ValueError("no reference slope")
    return (value / reference - 1) * 100


def trim_word(slopes, target=TARGET_SLOPE, width=SLOPE_BITS):
    """Slope trim word nearest the target, from a straight line fitted through {word: slope}."""
    if len(slopes) < 2:
        raise ValueError("a slope trim needs at least two probes")
    words, values = list(slopes), list(slopes.values())
    mean_word, mean_value = sum(words) / len(words), sum(values) / len(values)
    spread = sum((word - mean_word) ** 2 for word in words)
    if spread == 0:
        raise ValueError("the probes share one trim word")
    gain = sum((word - mean_word) * (value - mean_value) for word, value in zip(words, values)) / spread
    if gain <= 0:
        raise ValueError("the slope does not rise with the trim word")
    word = round(mean_word + (target - mean_value) / gain)
    if not 0 <= word < 2 ** width:
        raise ValueError(f"the slope needs trim word {word}, outside the {width}-bit range")
    return word


def bit_weights(slopes, width=SLOPE_BITS):
    """Weight of each slope bit in average steps, from the slopes at 0, at each single bit and at full code."""
    full = 2 ** width - 1
    needed = [0, full] + [2 ** bit for bit in range(width)]
    if missing := [word for word in needed if word not in slopes]:
        raise ValueError(f"no slope at trim words {missing}")
    step = (slopes[full] - slopes[0]) / full
    if step <= 0:
        raise ValueError("the slope does not rise with the trim word")
    return {bit: (slopes[2 ** bit] - slopes[0]) / step for bit in range(width)}


def settle_time(times, values, final, tolerance, start):
    """Time from start after which every value stays within tolerance (relative) of final; None if it never does."""
    if len(times) != len(values) or not times:
        raise ValueError("a settling trace needs times and values of one length")
    if final == 0:
        raise ValueError("no settled value")
    last = None
    for time, value in zip(times, values):
        if time >= start and abs(value / final - 1) > tolerance:
            last = time
    if last is None:
        return 0.0
    if last >= times[-1]:
        return None
    return last - start


def error_at(times, values, final, time):
    """Relative error of the trace against final at a time (the first sample at or after it)."""
    for at, value in zip(times, values):
        if at >= time:
            return value / final - 1
    raise ValueError(f"the trace ends before {time:.3e} s")


def check_temperatures(text, expected):
    """Every analysis in text ran at the expected temperature."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]
    if not found:
        raise spice.SimulationError("the step ran no analysis")
    if any(abs(value - expected) > 0.01 for value in found):
        raise spice.SimulationError(f"the step ran at {sorted(set(found))} C, not {expected} C")


def read_measures(text, names):
    """The named measures of one step's output; a failed or missing one raises."""
    if errors := spice.ERRORS.findall(text):
        raise spice.SimulationError("; ".join(line.strip() for line in errors[:3]))
    if failed := re.findall(r"(?m)^.*\bfailed!?\s*$", text):
        raise spice.SimulationError(failed[0].strip())
    values = {name.lower(): float(value) for name, value in spice.MEASURE.findall(text)}
    if missing := [name for name in names if name not in values]:
        raise spice.SimulationError(f"no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


# deck

def control(name, edges, high=False, levels=("0", "{vddl}")):
    """A 1.2 V control that toggles at each edge, with 0.2 ns transitions, between two level expressions."""
    points = [(0, high)]
    for edge in edges:
        points += [(edge, high), (edge + 0.2e-9, not high)]
        high = not high
    wave = " ".join(f"{time:.6e} {levels[level]}" for time, level in points)
    return f"v{name} {name}_in 0 pwl({wave})"


def shifted(name):
    """The 1.2 V control NAME_in through a driver's 200 Ohm and a level shifter onto NAME."""
    return [f"r{name} {name}_in a{name} 200", f"xls{name} vdda vddl a{name} {name} 0 lsup"]


TRIM = [f"ts{bit}" for bit in range(SLOPE_BITS - 1, -1, -1)] + [f"to{bit}" for bit in range(START_BITS - 1, -1, -1)]


def body():
    """One ramp generator with its bias cell, stores and comparator; trim bits and wake-up set by parameters."""
    lines = [
        "* figures come from the schematic netlists, with estimated wire loads",
        f".include {Path.cwd()}/benches/lib/reference.sp",
        ".param " + " ".join(f"{name}=0" for name in TRIM),
        f".param asleep=0 rhold=1e12 vhold={HOLD_LEVEL}",
        "vdda vdda 0 {vdd}",
        "vddl vddl 0 {vddl}",
        f"vcolumn column 0 pwl(0 {SIGNAL_LEVEL} {IDLE_FROM + 10e-9:.6e} {SIGNAL_LEVEL} {IDLE_FROM + 30e-9:.6e} {RESET_LEVEL})",
        "",
        "* 1.2 V controls in conversion order",
        control("shs", [IDLE_FROM], high=True),
        "* In the wake-up step RUN stays high and RRST and STEP stay low.",
        control("rrst", [HOLD], high=True, levels=("0", "{vddl*(1-asleep)}")),
        control("shr", [SHR_OPEN], high=True),
        control("step", [SHR_OPEN, RUN_START], levels=("0", "{vddl*(1-asleep)}")),
        control("run", [RUN_START, RUN_END], levels=("{vddl*asleep}", "{vddl}")),
        control("eq", [RUN_START], high=True),
        control("lrst", [LATCH_FREE], high=True),
        "* The wake-up step powers down after the operating point: an operating point in power-down does not converge.",
        control("pdn", [ASLEEP, ENABLE], levels=("0", "{vddl*asleep}")),
    ]
    for name in ("shs", "rrst", "shr", "step", "run", "eq", "lrst", "pdn"):
        lines += shifted(name)
    lines += ["", "* trim bits"]
    for name in TRIM:
        lines += [f"v{name} {name}_in 0 {{vddl*{name}}}"] + shifted(name)
    lines += [
        "",
        "* supplies of rampgen and bias measured apart",
        "vsr vdda vddr 0",
        "vsb vdda vddb 0",
        "xref vddb ibias reference",
        "xbias vddb ibias pdn vbn vbc ibr ibc 0 bias",
        "xramp vddr ibr rrst step run pdn " + " ".join(TRIM) + " ramp 0 rampgen",
        "rcol column col 20k",
        "xccol col 0 cparasitic C=200f",
        "xstore col shs shr ramp inp inn 0 storage",
        "xcmp vdda vddl inp inn ibc eq lrst pdn cmp 0 comparator",
        "xccmp cmp 0 cparasitic C=10f",
        "xcvbn vbn 0 cparasitic C=100f",
        "xcvbc vbc 0 cparasitic C=50f",
        "",
        "* wake-up only: RAMP held below the rest level, the sink current read in vhold",
        "vholdsrc hold_level 0 {vhold}",
        "vhold hold_level hold_sense 0",
        "rhold hold_sense ramp {rhold}",
    ]
    return "\n".join(lines)


def deck(title, header=None):
    header = header or os.environ["SIGNOFF_HEADER"]
    return "\n".join([title, f".include {header}", f".include {os.environ['SIGNOFF_NETLIST']}", body(), ".end"]) + "\n"


def mismatch_header(text, seed):
    """A corner's header turned to the kit's mismatch libraries with its own seed, as signoff writes a sample's."""
    lines = []
    for line in text.splitlines():
        if line.startswith(".lib ") and "cornerDIO" not in line and not line.endswith("_mismatch"):
            line += "_mismatch"
        elif line.startswith(".option "):
            if not re.search(r"\bseed=\d+", line):
                raise ValueError("the header sets no seed")
            line = re.sub(r"\bseed=\d+", f"seed={seed}", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


class Session:
    """ngspice in pipe mode on one deck: every step runs on the same die."""

    MARK = "@@step-done@@"

    def __init__(self, path, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=path.parent, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.send(["set num_threads=1"])

    def send(self, commands):
        for command in commands + [f"echo {self.MARK}"]:
            self.process.stdin.write(command + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise spice.SimulationError(f"ngspice ended during a step: {''.join(lines[-5:])}")
            self.log.write(line)
            if line.strip() == self.MARK:
                return "".join(lines)
            lines.append(line)

    def close(self):
        self.process.stdin.write("quit\n")
        self.process.stdin.flush()
        self.process.wait(timeout=60)
        self.log.close()


def condition(state):
    """Commands that put the die at a temperature and supplies; option temp must follow the reset."""
    return [f"alterparam vdd={state['vdd']}", f"alterparam vddl={state['vddl']}", "reset", f"option temp={state['temp']}"]


def words(slope, start):
    return [f"alterparam {name}={bit}" for name, bit in zip(TRIM, bits(slope, SLOPE_BITS) + bits(start, START_BITS))]


def conversion(session, state, slope, start):
    """One ramp at trim words slope and start: INN and RAMP slopes and pedestals, supply currents in uA."""
    names = []
    commands = words(slope, start) + condition(state) + ["save v(inn) v(ramp) vsr#branch vsb#branch",
                                                         f"tran 2n {STOP:.6e}"]
    for node in ("inn", "ramp"):
        for label, time in (("open", HOLD), ("early", EARLY), ("late", LATE)):
            commands.append(f"meas tran {node}_{label} find v({node}) at={time:.6e}")
            names.append(f"{node}_{label}")
    for supply in ("vsr", "vsb"):
        commands += [f"meas tran {supply}_idle avg i({supply}) from={IDLE_FROM:.6e} to={HOLD:.6e}",
                     f"meas tran {supply}_run avg i({supply}) from={EARLY:.6e} to={LATE:.6e}"]
        names += [f"{supply}_idle", f"{supply}_run"]
    text = session.send(commands)
    check_temperatures(text, state["temp"])
    values = read_measures(text, names)
    found = {}
    for node in ("inn", "ramp"):
        slope_value = slope_uv_ns(values[f"{node}_early"], values[f"{node}_late"], LATE - EARLY)
        found[f"{node}_slope"] = slope_value
        found[f"{node}_pedestal"] = pedestal_mv(start_level(values[f"{node}_early"], slope_value, EARLY - RUN_START),
                                                values[f"{node}_open"])
    for cell, supply in (("rampgen", "vsr"), ("bias", "vsb")):
        found[f"idd_{cell}"] = max(values[f"{supply}_idle"], values[f"{supply}_run"]) * 1e6
    return found


def wake(session, state, slope, start, folder):
    """Times from enable until the sink current stays within 0.1 LSB and within 1 LSB of its settled value,
    its error 1.5 us after enable, and the settled current."""
    trace = folder / "ramp_wake.txt"
    commands = words(slope, start) + ["alterparam asleep=1", "alterparam rhold=1"]
    commands += condition(state) + ["option reltol=1e-5", "save vhold#branch", f"tran 5n {WAKE_STOP:.6e}",
                                    f"wrdata {trace} i(vhold)"]
    text = session.send(commands)
    session.send(["alterparam asleep=0", "alterparam rhold=1e12"])
    check_temperatures(text, state["temp"])
    read_measures(text, [])
    times, values = [], []
    for line in trace.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            times.append(float(fields[0]))
            values.append(float(fields[1]))
    tail = [value for time, value in zip(times, values) if time >= WAKE_STOP - WAKE_FINAL]
    if not tail:
        raise spice.SimulationError("the wake-up trace is empty")
    final = sum(tail) / len(tail)
    return (settle_time(times, values, final, WAKE_TOLERANCE, ENABLE),
            settle_time(times, values, final, WAKE_TOLERANCE * 10, ENABLE),
            error_at(times, values, final, ENABLE + WAKE_CHECK), final)


def dies(count, first_seed):
    """Slope at TS = 32 and trim word of count dies at 27 C and nominal supplies, each with its own mismatch seed."""
    folder = spice.folder()
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    for seed in range(first_seed, first_seed + count):
        die_header = folder / f"header_die{seed}.spice"
        die_header.write_text(mismatch_header(header, seed))
        path = folder / f"ramp_die{seed}.sp"
        path.write_text(deck(f"ramp: slope trim of die {seed}", die_header))
        session = Session(path, folder / f"ramp_die{seed}.log")
        try:
            found = {word: conversion(session, NOMINAL, word, START_MID)["inn_slope"]
                     for word in (SLOPE_MID, SLOPE_LOW, SLOPE_HIGH)}
            ts_word = trim_word(found)
            trimmed = conversion(session, NOMINAL, ts_word, START_MID)["inn_slope"]
            again = conversion(session, NOMINAL, SLOPE_MID, START_MID)["inn_slope"]
        finally:
            session.close()
        drift = change_pct(again, found[SLOPE_MID])
        if abs(drift) > 0.01:
            raise spice.SimulationError(f"die {seed}: the slope at TS = {SLOPE_MID} moved by {drift:.4f} % between two steps")
        print(f"die {seed}: slope_ts32_uv_ns = {found[SLOPE_MID]:.4f}, ts_word = {ts_word}, "
              f"slope_trimmed_uv_ns = {trimmed:.4f}", flush=True)


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "--dies":
        dies(int(sys.argv[2]), int(sys.argv[3]))
        return
    folder = spice.folder()
    path = folder / "ramp.sp"
    path.write_text(deck("ramp: slope trim at 27 C, trim ranges and wake-up at the corner, on one die"))
    corner = {"temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
              "vddl": float(os.environ["SIGNOFF_VDDL"])}
    session = Session(path, folder / "ramp.log")
    try:
        # slope trim at 27 C and nominal supplies, every bit on its own
        probes = [SLOPE_MID, 0] + [2 ** bit for bit in range(SLOPE_BITS)] + [SLOPE_MID - 1, SLOPE_HIGH]
        trim = {word: conversion(session, NOMINAL, word, START_MID) for word in dict.fromkeys(probes)}
        slopes = {word: found["inn_slope"] for word, found in trim.items()}
        ts_word = trim_word({word: slopes[word] for word in (SLOPE_LOW, SLOPE_MID, SLOPE_HIGH)})
        trimmed = conversion(session, NOMINAL, ts_word, START_MID)
        again = conversion(session, NOMINAL, SLOPE_MID, START_MID)

        # trim ranges at the corner
        at_corner = {word: conversion(session, corner, word, START_MID) for word in (SLOPE_LOW, SLOPE_MID, SLOPE_HIGH)}
        pedestal = {word: conversion(session, corner, ts_word, word) for word in (START_LOW, START_MID, START_HIGH)}
        wake_fine, wake_coarse, wake_error, sink = wake(session, corner, ts_word, START_MID, folder)
    finally:
        session.close()

    # the repeated probe shows that the steps ran on one die
    drift = change_pct(again["inn_slope"], slopes[SLOPE_MID])
    if abs(drift) > 0.01:
        raise spice.SimulationError(f"the slope at TS = {SLOPE_MID} moved by {drift:.4f} % between two steps")

    spice.figure("ts_word", ts_word)
    spice.figure("slope_trimmed_uv_ns", trimmed["inn_slope"])
    for word in sorted(slopes):
        spice.figure(f"slope_ts{word}_uv_ns", slopes[word])
    for bit, weight in bit_weights(slopes).items():
        spice.figure(f"ts{bit}_weight_steps", weight)
    step = (slopes[SLOPE_HIGH] - slopes[SLOPE_LOW]) / SLOPE_HIGH
    spice.figure("mid_step_steps", (slopes[SLOPE_MID] - slopes[SLOPE_MID - 1]) / step)
    spice.figure("repeat_drift_pct", drift)

    slope = {word: found["inn_slope"] for word, found in at_corner.items()}
    spice.figure("slope_trim_low_pct", change_pct(slope[SLOPE_LOW], slope[SLOPE_MID]))
    spice.figure("slope_trim_high_pct", change_pct(slope[SLOPE_HIGH], slope[SLOPE_MID]))
    middle = pedestal[START_MID]["inn_pedestal"]
    spice.figure("start_trim_low_mv", pedestal[START_LOW]["inn_pedestal"] - middle)
    spice.figure("start_trim_high_mv", pedestal[START_HIGH]["inn_pedestal"] - middle)
    for word in (START_LOW, START_MID, START_HIGH):
        spice.figure(f"ped_ramp_to{word}_mv", pedestal[word]["ramp_pedestal"])
    spice.figure("slope_uv_ns", pedestal[START_MID]["inn_slope"])
    # a trace that never settles prints its whole length, beside the error at 1.5 us
    span = WAKE_STOP - WAKE_FINAL - ENABLE
    spice.figure("wake_us", (span if wake_fine is None else wake_fine) * 1e6)
    spice.figure("wake_1lsb_us", (span if wake_coarse is None else wake_coarse) * 1e6)
    spice.figure("wake_error_lsb", wake_error * 1024)
    spice.figure("sink_ua", abs(sink) * 1e6)
    corner_runs = list(at_corner.values()) + list(pedestal.values())
    spice.figure("idd_rampgen_ua", max(found["idd_rampgen"] for found in corner_runs))
    spice.figure("idd_bias_ua", max(found["idd_bias"] for found in corner_runs))


if __name__ == "__main__":
    main()
