"""Zero-input code after trim, through VTINJ and through the dark pixel, with the channel's logic (schematic)."""

import concurrent.futures
from pathlib import Path

from . import conversion, spice

RUN_LENGTH = 128
# A soft reset charges the photodiode along a logarithm of the time spent in reset, and RST's
# falling edge takes some of it back, so a dark pixel's reset level creeps for many lines after
# power-up (17 mV between the first two conversions at ff_hot). The dark deck therefore starts PD
# where LINES resets at the conversion's own period leave it, from a deck of the pixel alone.
LINES = 400
RESET = 100                 # RST's length in clock periods


def farther(codes):
    """The code farther from 32, from {way: code}; on a tie the lower one."""
    if not codes:
        raise ValueError("no codes to judge")
    return max(sorted(codes.values()), key=lambda code: abs(code - conversion.ZERO))


def inject(words, trimmed):
    plan = conversion.Plan([conversion.Conversion(0.0, RUN_LENGTH)], ts=words.ts, to=words.to)
    (result,), _ = conversion.convert("zero", plan, trimmed=trimmed)
    return result


def settled_photodiode():
    """PD of a dark pixel just before the reset of line LINES at the corner, from the pixel alone."""
    vdda, _ = conversion.corner_supplies()
    line = (conversion.BEFORE_RUN + RUN_LENGTH + conversion.GAP) * conversion.PERIOD
    width = RESET * conversion.PERIOD
    edge = 0.5e-9
    body = "\n".join([
        f".include {Path.cwd()}/benches/lib/photodiode.sp",
        f"vdda vdda 0 {vdda:g}",
        f"vrst rst 0 pulse(0 {vdda:g} {line - width:.6e} {edge:.1e} {edge:.1e} {width - edge:.6e} {line:.6e})",
        "xpix vdda rst 0 pd col 0 pixel3t",
        "xpd pd 0 photodiode iphoto=0",
        "vcol col 0 0",
        ".ic v(pd)=2.0",
        f".tran {line / 50:.3e} {LINES * line:.6e} uic",
        ".save v(pd)",
        f".meas tran pd_settled find v(pd) at={(LINES - 1) * line:.6e}",
        f".meas tran pd_before find v(pd) at={(LINES // 2 - 1) * line:.6e}",
    ])
    values = spice.run("zero_history", "bioslope dark pixel history", body)
    for name in ("pd_settled", "pd_before"):
        if name not in values:
            raise spice.SimulationError(f"the dark pixel's history measured no {name}")
    spice.figure("dark_history_lift_mv", (values["pd_settled"] - values["pd_before"]) * 1e3)
    return values["pd_settled"]


def dark(words, trimmed):
    """One conversion of the pixel with no light, its photodiode held at its settled level through power-up."""
    plan = conversion.Plan([conversion.Conversion(None, RUN_LENGTH)], ts=words.ts, to=words.to, iphoto=0.0,
                           photodiode=settled_photodiode(), hold_photodiode=True)
    (result,), _ = conversion.convert("zero_dark", plan, trimmed=trimmed)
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
    # The locked zero row judges the tester's conversion through VTINJ. The dark pixel reads up to
    # 37 at ff_hot over eight dies, so the code farther from 32 has a row of the project's own.
    spice.figure("code", results["inject"].code)
    spice.figure("code_farther", farther({way: result.code for way, result in results.items()}))
    spice.figure("crossing_t", results["inject"].crossing)


if __name__ == "__main__":
    main()
