"""Decks that run the whole channel with its logic through conversions, and read the codes."""

import dataclasses
import os
import re
import threading
from pathlib import Path

from . import devices, spice

PERIOD = 5e-9
# the sequencer's phases in clock periods, checked against rtl/sequencer.sv by every deck
PHASES = {"sel": 200, "shs": 150, "rst": 100, "shr": 150, "step": 20}
BEFORE_RUN = sum(PHASES.values())
RESET_OPEN = BEFORE_RUN - PHASES["step"] - 1      # RRST opens one cycle before SHR
GAP = 24                  # cycles between the end of RUN and the next start
READ_AFTER = 8            # cycles from the end of RUN to reading the code (DONE comes at 2)
SETTLE = 2.0e-6           # power-up to the first start
RAMP_UP = 100e-9          # supply rise from 0
RESET_END = 200e-9        # logic reset released
POWERED = 1.0e-6          # supplies, logic reset and level shifters settled
LATENCY = 2.5             # START edge to SEL rising, in cycles; START moves half a period from the clock edges
INJECT_LEVEL = 1.4        # tester's reset level on VTINJ
LSB = 0.4 / 1024
ZERO = 32                 # code of zero input
CODE_BITS = 11

# bench nodes of the logic, in the order of its subcircuit
CONTROLS = ["pdown", "sel", "rst", "shs", "shr", "tinj", "rrst", "step", "run", "lrst", "eq"]
TRIM = ["ts5", "ts4", "ts3", "ts2", "ts1", "ts0", "to4", "to3", "to2", "to1", "to0"]
CODE = [f"code{bit}" for bit in range(CODE_BITS - 1, -1, -1)]
LOGIC_TOP = Path(__file__).parent / "cosim" / "cosim_top.sv"
SEQUENCER = Path(__file__).parent.parent / "rtl" / "sequencer.sv"
SAVED = ["ovf", "done", "cmp", "run", "shs", "shr", "rrst", "xch.col", "xch.inp", "xch.inn", "vdda", "vddl"]


@dataclasses.dataclass
class Conversion:
    dv: float = 0.0             # tester step on VTINJ in V; None in pixel mode
    run_length: int = 128
    start: float = None         # START edge in s; by default right after the one before


@dataclasses.dataclass
class Plan:
    conversions: list
    ts: int = 32
    to: int = 16
    iphoto: float = 0.0
    photodiode: float = 2.0     # PD's level at the start of the transient
    hold_photodiode: bool = False   # hold PD at that level until POWERED
    crossing: bool = True       # measure the comparator's rise in each conversion
    power_down: list = None     # PDN as (time, level) steps; powered up throughout by default
    tail: float = 0.0           # simulated time after the last conversion
    level: float = INJECT_LEVEL # reset level on VTINJ; the signal level is dV below it

    @property
    def inject(self):
        return bool(self.conversions) and self.conversions[0].dv is not None

    def starts(self):
        time, found = SETTLE, []
        for conversion in self.conversions:
            if conversion.start is not None:
                if conversion.start < time:
                    raise ValueError(f"a conversion starts at {conversion.start} s, before the one ahead ends")
                time = conversion.start
            found.append(time)
            time += (BEFORE_RUN + conversion.run_length + GAP) * PERIOD
        return found, time + self.tail

    def run_start(self, index):
        return self.starts()[0][index] + (LATENCY + BEFORE_RUN) * PERIOD

    def reset_open(self, index):
        """RRST's falling edge, one period before SHR opens."""
        return self.starts()[0][index] + (LATENCY + RESET_OPEN) * PERIOD


def top_conversions(top=LOGIC_TOP):
    """How many run lengths the logic's bench top holds, from its CONVERSIONS parameter."""
    try:
        text = Path(top).read_text()
    except OSError as error:
        raise spice.SimulationError(f"can't read the logic's bench top: {error}") from None
    found = re.findall(r"localparam\s+int\s+CONVERSIONS\s*=\s*(\d+)\s*;", text)
    if len(found) != 1:
        raise spice.SimulationError(f"{top} does not set CONVERSIONS exactly once")
    return int(found[0])


def check_count(plan, top=LOGIC_TOP):
    """The bench top reuses its run lengths from conversion CONVERSIONS on, so a longer plan
    would silently run the first conversions' lengths again: refuse it."""
    limit = top_conversions(top)
    if len(plan.conversions) > limit:
        raise ValueError(f"a plan of {len(plan.conversions)} conversions, but the logic's bench top holds "
                         f"{limit} run lengths: split it into decks of {limit} or fewer")


def sequencer_phases(source=SEQUENCER):
    """The phase lengths of the sequencer's RTL, as PHASES names them."""
    try:
        text = Path(source).read_text()
    except OSError as error:
        raise spice.SimulationError(f"can't read the sequencer: {error}") from None
    phases = {}
    for name in PHASES:
        found = re.findall(rf"localparam\s+logic\s*\[10:0\]\s+{name.upper()}_CYCLES\s*=\s*11'd(\d+)\s*;", text)
        if len(found) != 1:
            raise spice.SimulationError(f"{source} does not set {name.upper()}_CYCLES exactly once")
        phases[name] = int(found[0])
    return phases


def check_phases(source=SEQUENCER):
    """The decks time their measures from PHASES, so a sequencer with other lengths fails them."""
    found = sequencer_phases(source)
    if found != PHASES:
        raise spice.SimulationError(f"the sequencer's phases {found} differ from the benches' {PHASES}")


def _vvp():
    """Icarus's image of the logic, linked into the run folder: ngspice lowers the case of sim_args."""
    image = Path.cwd() / "build" / "logic" / "cosim.vvp"
    if not image.is_file():
        raise spice.SimulationError(f"{image} is missing: run make first")
    link = spice.folder() / "cosim.vvp"
    # decks of one bench may run in parallel threads: make the link under a name of this
    # thread's own and rename it into place, which replaces an existing link atomically
    spare = link.with_name(f"cosim.vvp.{os.getpid()}.{threading.get_ident()}")
    spare.unlink(missing_ok=True)
    spare.symlink_to(image)
    os.replace(spare, link)
    return "./cosim.vvp"


def _pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def _pdn(plan):
    if not plan.power_down:
        return "0"
    points = [(0, plan.power_down[0][1])]
    for time, level in plan.power_down:
        points += [(time, points[-1][1]), (time + 0.2e-9, level)]
    return "pwl(" + " ".join(f"{time:.6e} {{vddl*{level}}}" for time, level in points) + ")"


def _inject_points(plan):
    """VTINJ: the signal level (reset level - dV) until the middle of RST, then the reset level."""
    starts, _ = plan.starts()
    points, edge = [(0, plan.level - plan.conversions[0].dv)], 20e-9
    for start, conversion in zip(starts, plan.conversions):
        low = plan.level - conversion.dv
        points += [(start, points[-1][1]), (start + edge, low)]
        middle = start + (LATENCY + 400) * PERIOD
        points += [(middle, low), (middle + edge, plan.level)]
    return points


def _hold_lines(plan):
    """A bench switch that holds PD at its start level through power-up: the supplies' rise
    otherwise discharges PD, and the first conversion reads a pixel reset from near 0 V."""
    if not plan.hold_photodiode:
        return []
    return [f"vpdstart pd_start 0 {plan.photodiode:.6g}",
            f"vpdhold pd_hold 0 pwl(0 1 {POWERED:.6e} 1 {POWERED + 1e-9:.6e} 0)",
            "spdhold pd pd_start pd_hold 0 pdhold",
            ".model pdhold sw vt=0.5 vh=0.1 ron=1k roff=1e16"]


def body(plan, extra="", save=(), step=PERIOD):
    return "\n".join(body_lines(plan, _vvp(), save, step)) + "\n" + extra


def body_lines(plan, image="./cosim.vvp", save=(), step=PERIOD):
    check_count(plan)
    check_phases()
    starts, end = plan.starts()
    arguments = [image, f"+ts={plan.ts}", f"+to={plan.to}", f"+inject={int(plan.inject)}"]
    arguments += [f"+rl{index}={conversion.run_length}" for index, conversion in enumerate(plan.conversions)]
    start_points = [(0, 0)]
    for start in starts:
        start_points += [(start, 0), (start + 0.2e-9, "vddl"), (start + 20 * PERIOD, "vddl"), (start + 20 * PERIOD + 0.2e-9, 0)]
    start_wave = "pwl(" + " ".join(f"{time:.6e} {{{value}}}" if isinstance(value, str) else f"{time:.6e} {value}"
                                   for time, value in start_points) + ")"
    lines = [
        f".include {Path.cwd()}/benches/lib/photodiode.sp",
        f".include {Path.cwd()}/benches/lib/reference.sp",
        f".include {Path.cwd()}/benches/cosim/logic.inc",
        f".include {Path.cwd()}/spice/channel.spice",
        f'.model bioslope_vvp d_cosim simulation="ivlng" delay=100p sim_args=[{" ".join(chr(34) + word + chr(34) for word in arguments)}]',
        "",
        "* supplies and the bias reference",
        "* The transient starts from rest (uic) and ramps the supplies up: the logic's outputs",
        "* all read 0 at an operating point, which leaves the ramp and storage nodes floating.",
        f"vdda vdda_s 0 pwl(0 0 {RAMP_UP:.3e} {{vdd}})",
        "rdda vdda_s vdda 1",
        f"vddl vddl_s 0 pwl(0 0 {RAMP_UP:.3e} {{vddl}})",
        "rddl vddl_s vddl 1",
        "xref vdda ibias reference",
        "",
        "* reset, start and power-down through driver impedances (the clock is inside the logic)",
        f"vrstn rstn_s 0 pwl(0 0 {RESET_END:.3e} 0 {RESET_END + 0.2e-9:.4e} {{vddl}})",
        "rrstn rstn_s rst_n 1k",
        f"vstart start_s 0 {start_wave}",
        "rstart start_s start 1k",
        f"vpdn pdn_s 0 {_pdn(plan)}",
        "rpdn pdn_s pdn 1k",
        "",
        "* tester on VTINJ, photodiode on PD",
        f"vinj vtinj_s 0 {_pwl(_inject_points(plan)) if plan.inject else plan.level}",
        "rinj vtinj_s vtinj 1k",
        f"xpd pd 0 photodiode iphoto={plan.iphoto:.6g}",
        f".ic v(pd)={plan.photodiode:.6g}",
        *_hold_lines(plan),
        "",
        "xlogic vddl 0 rst_n start pdn cmp " + " ".join(CONTROLS + TRIM + CODE) + " ovf done logic",
        "xch vdda vddl 0 ibias vtinj pd " + " ".join(CONTROLS + TRIM) + " cmp channel",
        "",
        # One clock period caps the step: with a 1 ns cap a trim run took 2.4 times as long,
        # and the crossings moved by under 0.1 ps.
        f".tran {step:.4g} {end:.6e} uic",
        ".save " + " ".join(f"v({node})" for node in CODE + SAVED + list(save)),
    ]
    for index, conversion in enumerate(plan.conversions):
        read = starts[index] + (LATENCY + BEFORE_RUN + conversion.run_length + READ_AFTER) * PERIOD
        lines += [f".meas tran c{index}_{node} find v({node}) at={read:.6e}" for node in CODE + ["ovf"]]
        lines.append(f".meas tran c{index}_trun when v(run)={{vddl/2}} rise={index + 1}")
        if plan.crossing:
            lines.append(f".meas tran c{index}_tcmp when v(cmp)={{vddl/2}} rise=1 from={plan.run_start(index) - 10 * PERIOD:.6e}")
        if conversion.dv is None:
            # The levels are read on the stores while their switches are still closed: under light
            # the column keeps falling, and each store lags it by its own switch's time constant
            # (0.7 and 1 mV at full scale), which is not an error of the channel.
            lines.append(f".meas tran c{index}_vsig find v(xch.inp) when v(shs)={{vddl/2}} fall={index + 1}")
            # RRST opens one period before SHR, and the ramp node's step kicks INN and the column
            # through C_R by up to 0.5 mV. The reset level is therefore read as RRST opens and one
            # period before, and carried on to SHR's edge along its own slope.
            lines.append(f".meas tran c{index}_vrst find v(xch.inn) when v(rrst)={{vddl/2}} fall={index + 1}")
            lines.append(f".meas tran c{index}_vrst_before find v(xch.inn) at={plan.reset_open(index) - PERIOD:.6e}")
    lines += [f".meas tran supply_vdda find v(vdda) at={POWERED:.6e}", f".meas tran supply_vddl find v(vddl) at={POWERED:.6e}"]
    return lines


@dataclasses.dataclass
class Result:
    code: int
    overflow: bool
    run_start: float
    crossing: float = None       # comparator rise after RUN starts, in clock periods
    signal: float = None         # the pixel's levels on the stores, in pixel mode
    reset: float = None

    @property
    def ideal(self):
        return ZERO + (self.reset - self.signal) / LSB


def codes(plan, values, vddl):
    """The code of each conversion, from the logic's output levels at its read time."""
    found = []
    for index, conversion in enumerate(plan.conversions):
        level = {node: values[f"c{index}_{node}"] for node in CODE + ["ovf"]}
        if any(vddl * 0.1 < value < vddl * 0.9 for value in level.values()):
            raise spice.SimulationError(f"conversion {index}: a code bit sits between the rails: {level}")
        code = sum(1 << (CODE_BITS - 1 - place) for place, node in enumerate(CODE) if level[node] > vddl / 2)
        run_start = values[f"c{index}_trun"]
        if abs(run_start - plan.run_start(index)) > PERIOD:
            raise spice.SimulationError(f"conversion {index}: RUN rose at {run_start:.4e} s, not {plan.run_start(index):.4e} s")
        result = Result(code, level["ovf"] > vddl / 2, run_start)
        if plan.crossing:
            result.crossing = (values[f"c{index}_tcmp"] - run_start) / PERIOD
        if conversion.dv is None:
            result.signal = values[f"c{index}_vsig"]
            result.reset = 2 * values[f"c{index}_vrst"] - values[f"c{index}_vrst_before"]
        found.append(result)
    return found


def corner_supplies():
    """VDDA and VDDL of the corner; a missing or unreadable one is an error."""
    found = []
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDDL"):
        text = os.environ.get(name)
        if text is None:
            raise spice.SimulationError(f"{name} is not set: the corner gives no supply")
        try:
            found.append(float(text))
        except ValueError:
            raise spice.SimulationError(f"{name} is not a number: {text!r}") from None
    return tuple(found)


def check_supplies(values, vdda, vddl, tolerance=0.01):
    """Both supplies at the channel, read once powered, against the levels that the deck must run at."""
    for name, wanted in (("supply_vdda", vdda), ("supply_vddl", vddl)):
        if name not in values:
            raise spice.SimulationError(f"no {name} measured")
        if abs(values[name] - wanted) > tolerance:
            raise spice.SimulationError(f"{name} is {values[name]:.4g} V, not {wanted:.4g} V")


def channel_devices():
    """Every kit MOS of the channel, as the conversion decks instantiate it."""
    parts = devices.subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text()
                                + (Path.cwd() / "spice" / "channel.spice").read_text())
    channel = next(line for line in body_lines(Plan([])) if line.startswith("xch ")).split()
    return list(devices.flatten(parts, "channel", "xch", [node.lower() for node in channel[1:-1]]))


def die_lines(found):
    """A control block that prints each device's threshold draw, which tells one die from another."""
    # Prints only: with a run or tran in it, batch mode would simulate the deck twice.
    return [".control"] + [f"print {devices.mismatch_vector(device)}" for device in found] + [".endc"]


def die(values):
    """{device: threshold draw} of a run; a run that printed none fails."""
    found = {key: value for key, value in values.items() if key.startswith("@")}
    if not found:
        raise spice.SimulationError("the run printed no threshold draws")
    return found


def die_probe_mv(draws):
    """The rms threshold draw over the channel's devices, in mV: zero without mismatch."""
    return (sum(value * value for value in draws.values()) / len(draws)) ** 0.5 * 1e3


def same_die(trimmed, measured, name):
    """Fail unless a measure deck drew exactly the die that was trimmed."""
    if trimmed.keys() != measured.keys():
        raise spice.SimulationError(f"{name} has other devices than the trim deck")
    differ = [key for key in trimmed if trimmed[key] != measured[key]]
    if differ:
        raise spice.SimulationError(f"{name} drew another die than the trim deck: {len(differ)} devices differ, "
                                    f"first {differ[0]}")


# A step cap of one clock period is enough almost everywhere. Where the solver still stops on
# "timestep too small" (seen at ff_hot and 0 C next to a logic edge), the deck is simulated
# once more with half the cap, and a second stop fails the run.
STEP_CAPS = (PERIOD, PERIOD / 2)


def simulate(name, plan, extra, save, nominal, condition, caps=STEP_CAPS):
    """spice.run on the plan's deck, again at the next step cap after a timestep stop."""
    for index, cap in enumerate(caps):
        try:
            return spice.run(name, f"bioslope {name}", body(plan, extra, save, cap), nominal=nominal,
                             condition=condition)
        except spice.TimestepError as error:
            if index + 1 == len(caps):
                raise
            # the stopped run's log is kept beside the rerun's
            stopped = spice.folder() / f"{name}_stopped.log"
            (spice.folder() / f"{name}.log").replace(stopped)
            print(f"* {name}: ngspice stopped at its smallest time step ({stopped.name}); simulated "
                  f"again with a {caps[index + 1] * 1e9:.3g} ns step cap", flush=True)


def convert(name, plan, nominal=False, extra="", save=(), trimmed=None, condition=None):
    """Simulate a plan and read its codes, at the corner, at nominal or at a CONDITION of
    (temperature, VDDA, VDDL). The run's supplies are checked, and against the draws of the trim
    deck (TRIMMED) the die too."""
    if nominal:
        vdda, vddl = spice.NOMINAL[1:]
    elif condition is not None:
        vdda, vddl = condition[1:]
    else:
        vdda, vddl = corner_supplies()
    found = channel_devices()
    extra = "\n".join(die_lines(found)) + "\n" + extra
    values = simulate(name, plan, extra, save, nominal, condition)
    check_supplies(values, vdda, vddl)
    draws = die(values)
    if trimmed is not None:
        same_die(trimmed, draws, name)
    spice.figure(f"{name}_die_mv", die_probe_mv(draws))
    return codes(plan, values, vddl), values


def voltage_measures(plan):
    """Measures of the largest |V_GS| and |V_DS| of every MOS in the channel, and the nodes they need."""
    found = channel_devices()
    pairs = devices.pairs(found)
    return found, pairs, "\n".join(devices.pair_measures(pairs, start=POWERED)) + "\n", devices.pair_nodes(pairs)


def print_voltages(found, pairs, values):
    """Per class, the largest |V_GS| and |V_DS| and how far the larger goes beyond the class's supply."""
    vdda, vddl = corner_supplies()
    for kind, (gate, drain, gate_path, drain_path) in sorted(devices.worst_voltages(found, pairs, values).items()):
        spice.figure(f"vgs_max_{kind}_v", gate)
        spice.figure(f"vds_max_{kind}_v", drain)
        spice.figure(f"beyond_{kind}_v", devices.beyond(kind, gate, drain, vdda, vddl))
        print(f"* class {kind}: largest |V_GS| on {gate_path}, largest |V_DS| on {drain_path}")


def trim_readings(name="trim"):
    """The production trim at 27 C and nominal supplies: codes at 0 and 300 mV through VTINJ.
    Returns the words, both codes and the die's threshold draws, which every measure deck must repeat."""
    import trim

    plan = Plan([Conversion(0.0, 256), Conversion(0.3, 1088)], ts=trim.procedure.READ_TS, to=trim.procedure.READ_TO)
    results, values = convert(name, plan, nominal=True)
    codes = [result.code for result in results]
    return trim.solve([(0, codes[0]), (300, codes[1])]), codes, die(values)


def trim_words(name="trim"):
    """trim_readings, with its codes and words printed; returns the words and the die's draws."""
    words, codes, draws = trim_readings(name)
    spice.figure("trim_code_0mv", codes[0])
    spice.figure("trim_code_300mv", codes[1])
    spice.figure("ts_word", words.ts)
    spice.figure("to_word", words.to)
    return words, draws
