"""Zero-input code after trim, through VTINJ and through the dark pixel, with the channel's logic (schematic)."""

import concurrent.futures
from pathlib import Path

from . import conversion, spice

RUN_LENGTH = 128
# A soft reset leaves a dark pixel's photodiode where it started plus what the reset adds
# before RST falls and minus what the falling edge takes back, so the dark signal depends on
# the pixel's history. We find the level that one line of the channel's own sequence returns
# PD to, and start the dark conversion there. The pixel alone, with SEL low, settles elsewhere,
# because the follower and column load change how RST's edges couple into PD.
SEARCH_STEPS = 12
TOLERANCE = 40e-6           # V of PD's change over one line, 0.1 LSB
BRACKET = 0.05              # V
FIRST_GUESS = 2.0           # V, below every corner's level, so that a reset lifts it

# ngspice puts GMIN (1e-12 S) across each junction, and the kit's photodiode is four junctions
# in parallel: 10.7 pA out of PD at every corner, 670 times the kit's own leakage at 27 C. Over one line
# that alone read as 1.5 LSB of dark signal, so the dark decks lower GMIN. The stores and every
# driven node are unaffected (1 pF leaks under 2 uV in a conversion at the default).
DARK_OPTIONS = ".option gmin=1e-15"

# pixel phases of one line in clock periods from SEL's rise, as the sequencer drives them
PHASES = conversion.PHASES
SAMPLE_START = PHASES["sel"]
RESET_START = SAMPLE_START + PHASES["shs"]
SIGNAL_END = RESET_START - 1            # SHS opens one period before RST rises
RESET_END = RESET_START + PHASES["rst"]
SAMPLE_END = RESET_END + PHASES["shr"]
SELECT_END = SAMPLE_END + 1             # SEL stays on for the pedestal's first period
EDGE = 0.2e-9               # the logic's output edges


def farther(codes):
    """The code farther from 32, from {way: code}; on a tie the lower one."""
    if not codes:
        raise ValueError("no codes to judge")
    return max(sorted(codes.values()), key=lambda code: abs(code - conversion.ZERO))


def inject(words, trimmed):
    plan = conversion.Plan([conversion.Conversion(0.0, RUN_LENGTH)], ts=words.ts, to=words.to)
    (result,), _ = conversion.convert("zero", plan, trimmed=trimmed)
    return result


def line_period():
    return (conversion.BEFORE_RUN + RUN_LENGTH + conversion.GAP) * conversion.PERIOD


def control(name, start, end, line, delay):
    """A 1.2 V control high from START to END periods into each line, as a pulse source."""
    period = conversion.PERIOD
    width = (end - start) * period - EDGE
    return (f"v{name} {name} 0 pulse(0 {{vddl}} {delay + start * period:.6e} {EDGE:.1e} {EDGE:.1e} "
            f"{width:.6e} {line:.6e})")


def line_body(start):
    """Two dark lines of the pixel, its column load and the stores, with the controls through the
    channel's own level shifters and the supplies, hold and first SEL edge of the conversion deck.
    PD is read just before SHS opens in each line. It is not read while SEL is low, because the
    follower's source then floats up and lifts PD by a time-dependent amount."""
    line = line_period()
    delay = conversion.SETTLE + conversion.LATENCY * conversion.PERIOD
    sample = (SIGNAL_END - 1) * conversion.PERIOD
    controls = {"sel": (0, SELECT_END), "shs": (SAMPLE_START, SIGNAL_END), "rst": (RESET_START, RESET_END),
                "shr": (SAMPLE_START, SAMPLE_END)}
    return "\n".join([
        f".include {Path.cwd()}/benches/lib/photodiode.sp",
        f".include {Path.cwd()}/benches/lib/reference.sp",
        f"vdda vdda_s 0 pwl(0 0 {conversion.RAMP_UP:.3e} {{vdd}})",
        "rdda vdda_s vdda 1",
        f"vddl vddl_s 0 pwl(0 0 {conversion.RAMP_UP:.3e} {{vddl}})",
        "rddl vddl_s vddl 1",
        "xref vdda ibias reference",
        *(control(name, begin, end, line, delay) for name, (begin, end) in controls.items()),
        *(f"xls_{name} vdda vddl {name} {name}_h 0 lsup" for name in controls),
        "* the tester's level on VTINJ and the ramp's rest level, neither of which reaches PD",
        "vinj vtinj 0 1.4",
        "vramp ramp 0 1.5",
        "xbias vdda ibias 0 vbn vbc ibr ibc 0 bias",
        "xpix vdda rst_h sel_h pd col 0 pixel3t",
        "xload vdda col vtinj 0 vbn vbc 0 colload",
        "xstore col shs_h shr_h ramp inp inn 0 storage",
        "xpd pd 0 photodiode iphoto=0",
        f".ic v(pd)={start:.6g}",
        *conversion._hold_lines(conversion.Plan([], photodiode=start, hold_photodiode=True)),
        DARK_OPTIONS,
        f".tran {conversion.PERIOD:.4g} {delay + line + sample:.6e} uic",
        ".save v(pd)",
        f".meas tran pd_before find v(pd) at={delay + sample:.6e}",
        f".meas tran pd_after find v(pd) at={delay + line + sample:.6e}",
    ])


def line_change(start, name):
    """PD's change over one dark line from START."""
    values = spice.run(name, "bioslope dark pixel line", line_body(start))
    for key in ("pd_before", "pd_after"):
        if key not in values:
            raise spice.SimulationError(f"the dark pixel's line measured no {key}")
    return values["pd_after"] - values["pd_before"]


def fixed_point(change, first=FIRST_GUESS, steps=SEARCH_STEPS, tolerance=TOLERANCE, width=BRACKET):
    """The first start found whose line CHANGE is under TOLERANCE, as (start, change). One line from
    FIRST, far below, lands near the level; from there a bracket WIDTH wide is stepped out, and
    regula falsi (Illinois) closes it. The change falls steeply below the level and slowly above
    it, so a plain secant overshoots. Where the dark current is too small to stop the soft
    reset's creep (27 C and below), the change stays just above zero and the search ends on the
    bracket's way up."""
    calls = 0

    class Settled(Exception):
        pass

    def call(start):
        nonlocal calls
        if calls >= steps:
            raise spice.SimulationError(f"the dark pixel's level did not settle in {steps} lines")
        calls += 1
        found = change(start)
        if abs(found) < tolerance and calls > 1:
            raise Settled(start, found)
        return found

    try:
        lift = call(first)
        if lift <= 0:
            raise spice.SimulationError(f"a dark line from {first} V does not lift PD ({lift * 1e3:.3g} mV)")
        low = first + lift
        low_change = call(low)
        high = low + (width if low_change > 0 else -width)
        high_change = call(high)
        while (high_change > 0) == (low_change > 0):
            low, low_change = high, high_change
            high = low + (width if low_change > 0 else -width)
            high_change = call(high)

        side = 0
        while True:
            guess = high - high_change * (high - low) / (high_change - low_change)
            found = call(guess)
            if (found > 0) == (low_change > 0):
                low, low_change = guess, found
                if side == 1:
                    high_change /= 2
                side = 1
            else:
                high, high_change = guess, found
                if side == -1:
                    low_change /= 2
                side = -1
    except Settled as settled:
        return settled.args


def settled_photodiode():
    """PD of a dark pixel that one line of the channel's sequence leaves where it found it."""
    count = iter(range(SEARCH_STEPS))
    level, change = fixed_point(lambda start: line_change(start, f"zero_line{next(count)}"))
    spice.figure("dark_line_change_mv", change * 1e3)
    spice.figure("dark_start_v", level)
    return level


def dark(words, trimmed):
    """One conversion of the pixel with no light, its photodiode held at its settled level through power-up."""
    plan = conversion.Plan([conversion.Conversion(None, RUN_LENGTH)], ts=words.ts, to=words.to, iphoto=0.0,
                           photodiode=settled_photodiode(), hold_photodiode=True)
    (result,), _ = conversion.convert("zero_dark", plan, extra=DARK_OPTIONS + "\n", trimmed=trimmed)
    return result


def main():
    words, trimmed = conversion.trim_words()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        through_inject = pool.submit(inject, words, trimmed)
        through_pixel = pool.submit(dark, words, trimmed)
        results = {"inject": through_inject.result(), "dark": through_pixel.result()}

    for way, result in results.items():
        if result.overflow:
            raise spice.SimulationError(f"the {way} zero conversion overflowed")
        spice.figure(f"code_{way}", result.code)
        spice.figure(f"crossing_{way}_t", result.crossing)
    pixel = results["dark"]
    spice.figure("dark_signal_v", pixel.signal)
    spice.figure("dark_reset_v", pixel.reset)
    spice.figure("dark_ideal_code", pixel.ideal)
    # the pixel's own dark signal over one line, and what the channel adds at the dark column level
    spice.figure("dark_pixel_lsb", pixel.ideal - conversion.ZERO)
    spice.figure("dark_error_lsb", pixel.code - pixel.ideal)
    # The locked zero row judges the tester's conversion through VTINJ. The code farther from 32
    # has a row of the project's own.
    spice.figure("code", results["inject"].code)
    spice.figure("code_farther", farther({way: result.code for way, result in results.items()}))
    spice.figure("crossing_t", results["inject"].crossing)


if __name__ == "__main__":
    main()
