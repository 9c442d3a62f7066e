"""Zero-input code after trim: the channel through VTINJ with its logic (schematic)."""

from . import conversion, spice


def main():
    words, trimmed = conversion.trim_words()
    plan = conversion.Plan([conversion.Conversion(0.0, 128)], ts=words.ts, to=words.to)
    (result,), _ = conversion.convert("zero", plan, trimmed=trimmed)
    spice.figure("code", result.code)
    spice.figure("crossing_t", result.crossing)


if __name__ == "__main__":
    main()
