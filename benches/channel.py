"""Pixel to code after trim: the whole channel with its logic, near zero and at full scale (schematic)."""

import concurrent.futures

from . import conversion, spice

# about 25 mV at the column over the integration between two conversions of RUN 128
NEAR_ZERO = 0.4e-9
# about 390 mV over the same integration, near full scale (column near 0.77 V at ss_cold)
FULL_SCALE = 6.2e-9


def worst_error(results):
    """The code error of largest magnitude, with its sign, over {name: result}."""
    if not results:
        raise ValueError("no conversions to judge")
    return max((result.code - result.ideal for result in results.values()), key=abs)


def pixel(name, words, trimmed, iphoto, run_length):
    """Two pixel conversions at one photo current: the first resets the photodiode, the second is read."""
    plan = conversion.Plan([conversion.Conversion(None, 128), conversion.Conversion(None, run_length)],
                           ts=words.ts, to=words.to, iphoto=iphoto)
    results, _ = conversion.convert(name, plan, trimmed=trimmed)
    if results[1].overflow:
        raise spice.SimulationError(f"{name}: the conversion overflowed at code {results[1].code}")
    return results[1]


def main():
    words, trimmed = conversion.trim_words()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        low = pool.submit(pixel, "channel", words, trimmed, NEAR_ZERO, 128)
        full = pool.submit(pixel, "channel_full", words, trimmed, FULL_SCALE, 1088)
        results = {"": low.result(), "full_": full.result()}

    for prefix, result in results.items():
        spice.figure(f"{prefix}column_signal_v", result.signal)
        spice.figure(f"{prefix}column_reset_v", result.reset)
        spice.figure(f"{prefix}ideal_code", result.ideal)
        spice.figure(f"{prefix}code", result.code)
        spice.figure(f"{prefix}error_lsb", result.code - result.ideal)
    # The locked channel rows judge the conversion near zero; the full-scale one has a row of the
    # project's own until it is met.
    spice.figure("code_error_lsb", results[""].code - results[""].ideal)
    spice.figure("full_scale_error_lsb", results["full_"].code - results["full_"].ideal)
    spice.figure("worst_error_lsb", worst_error(results))


if __name__ == "__main__":
    main()
