"""Pixel to code after trim: the whole channel with its logic, near zero input (schematic)."""

from . import conversion, spice

# about 25 mV at the column over the integration between the two conversions
PHOTO_CURRENT = 0.4e-9


def main():
    words, trimmed = conversion.trim_words()
    plan = conversion.Plan([conversion.Conversion(None, 128), conversion.Conversion(None, 128)],
                           ts=words.ts, to=words.to, iphoto=PHOTO_CURRENT)
    results, _ = conversion.convert("channel", plan, trimmed=trimmed)
    result = results[1]
    spice.figure("column_signal_v", result.signal)
    spice.figure("column_reset_v", result.reset)
    spice.figure("ideal_code", result.ideal)
    spice.figure("code", result.code)
    spice.figure("code_error_lsb", result.code - result.ideal)


if __name__ == "__main__":
    main()
