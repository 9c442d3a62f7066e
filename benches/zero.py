"""Zero-input code after trim, through VTINJ and through the dark pixel, with the channel's logic (schematic)."""

import concurrent.futures
from pathlib import Path

from . import conversion, spice

RUN_LENGTH = 128
# A soft reset charges the photodiode along a logarithm of the time spent in reset, so each
# reset lifts a dark pixel by nVt ln((k + 1) / k) after k of them: 17 mV at ff_hot for the second
# one after power-up. The dark deck therefore starts PD where this much reset leaves it, as
# after a thousand lines, and the lag of its conversions is then under 0.1 LSB.
HISTORY = 500e-6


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
    """PD of a dark pixel after HISTORY in reset at the corner, from the pixel alone."""
    vdda, _ = conversion.corner_supplies()
    body = "\n".join([
        f".include {Path.cwd()}/benches/lib/photodiode.sp",
        f"vdda vdda 0 {vdda:g}",
        "xpix vdda vdda 0 pd col 0 pixel3t",
        "xpd pd 0 photodiode iphoto=0",
        "vcol col 0 0",
        ".ic v(pd)=2.0",
        f".tran {HISTORY / 1000:.3e} {HISTORY:.3e} uic",
        ".save v(pd)",
        f".meas tran pd_settled find v(pd) at={HISTORY:.6e}",
        f".meas tran pd_before find v(pd) at={HISTORY / 2:.6e}",
    ])
    values = spice.run("zero_history", "bioslope dark pixel history", body)
    for name in ("pd_settled", "pd_before"):
        if name not in values:
            raise spice.SimulationError(f"the dark pixel's history measured no {name}")
    spice.figure("dark_history_lift_mv", (values["pd_settled"] - values["pd_before"]) * 1e3)
    return values["pd_settled"]


def dark(words, trimmed):
    """The pixel with no light, from a settled photodiode: the first conversion resets it, the second reads it."""
    plan = conversion.Plan([conversion.Conversion(None, RUN_LENGTH), conversion.Conversion(None, RUN_LENGTH)],
                           ts=words.ts, to=words.to, iphoto=0.0, photodiode=settled_photodiode())
    results, _ = conversion.convert("zero_dark", plan, trimmed=trimmed)
    return results[1]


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
    spice.figure("code", farther({way: result.code for way, result in results.items()}))
    spice.figure("crossing_t", results["inject"].crossing)


if __name__ == "__main__":
    main()
