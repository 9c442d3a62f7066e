"""INL of the trimmed model over every code, referred to the column input (model)."""

import os

import trim
from benches import spice
from benches.comparator.levels import column_levels
from benches.model import blocks, icarus, linearity

LSB = 0.4 / 1024
PERIOD_NS = 5.0
INJECT_LEVEL = blocks.INJECT_LEVEL
SWEEP = range(-2, 1027)        # dV in LSB, one conversion each, past both ends of the range


def trim_model(parameters):
    """The production trim on the model: codes at 0 and 300 mV through VTINJ, then trim.solve.
    PARAMETERS should come from the blocks at the trim's condition (blocks.characterise(trim=True))."""
    readings = [icarus.Conversion(0.0, trim.procedure.READ_TS, trim.procedure.READ_TO, INJECT_LEVEL, 256, True),
                icarus.Conversion(0.3, trim.procedure.READ_TS, trim.procedure.READ_TO, INJECT_LEVEL, 1088, True)]
    zero, high = icarus.run("model_trim", parameters, readings)
    words = trim.solve([(0, zero.code), (300, high.code)])
    return words, zero.code, high.code


def sweep(parameters, words, level):
    conversions = [icarus.Conversion(step * LSB, words.ts, words.to, level) for step in SWEEP]
    return icarus.run("model_sweep", parameters, conversions)


def unconverted(results):
    """Conversions within the input range that did not cross in the run, or overflowed."""
    return [result for result in results
            if 0 <= round(result.dv / LSB) <= 1024 and (result.crossing_ns < 0 or result.overflow)]


def overflow_inl(results):
    """Peak |code error| in LSB, with its dV step, against the ideal line from the zero-input code, for a
    trimmed model that does not convert the whole input range. Conversions that did not cross keep the
    code that the logic gives them (the overflow code)."""
    codes = {round(result.dv / LSB): result for result in results}
    if missing := [step for step in range(1025) if step not in codes]:
        raise ValueError(f"no conversion at {missing[0]} LSB")
    zero = codes[0]
    if zero.overflow or zero.crossing_ns < 0:
        raise ValueError("zero input did not convert")
    worst, where = max((abs(codes[step].code - (zero.code + step)), step) for step in range(1025))
    return float(worst), where


def parameter_sets(workers=blocks.WORKERS):
    """The model's parameter files for the trim and for the corner's own conversions, and the fit-quality
    figures at their worst over both. At a corner that is the trim's own condition one set serves both,
    fitted at the column's reset level."""
    corner, checks = blocks.characterise(workers)
    if blocks.trim_condition():
        return corner, corner, blocks.worst_fit([checks])
    trimmed, trim_checks = blocks.characterise(workers, trim=True)
    return trimmed, corner, blocks.worst_fit([checks, trim_checks])


def end_points(results):
    """The codes whose transitions the end-point line joins: the first above zero input and the code at full scale."""
    codes = {}
    for result in results:
        step = round(result.dv / LSB)
        if abs(step * LSB - result.dv) > LSB * 1e-6:
            raise ValueError(f"dV = {result.dv!r} V is not on the sweep's grid of {LSB:.6g} V")
        codes[step] = result.code
    if missing := [step for step in (0, 1024) if step not in codes]:
        raise ValueError(f"no conversion at {', '.join(f'{step} LSB' for step in missing)}")
    if any(result.overflow for result in results if 0 <= round(result.dv / LSB) <= 1024):
        raise ValueError("a conversion within the input range overflowed")
    low, high = codes[0] + 1, codes[1024]
    # a trimmed channel spans 1024 codes within a few percent
    if not 0.8 * 1024 <= high - codes[0] <= 1.2 * 1024:
        raise ValueError(f"{high - codes[0]} codes from zero input to full scale, not about 1024")
    return low, high, codes


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    level = column_levels(corner)[0]
    trim_parameters, parameters, fits = parameter_sets()
    for name, value in fits.items():
        spice.figure(f"fit_{name}", value)
    words, trim_zero, trim_high = trim_model(trim_parameters)
    spice.figure("trim_code_0mv", trim_zero)
    spice.figure("trim_code_300mv", trim_high)
    spice.figure("ts_word", words.ts)
    spice.figure("to_word", words.to)

    results = sweep(parameters, words, level)
    if failed := unconverted(results):
        # The end-point line needs a full-scale code, which this model doesn't give.
        print(f"* {len(failed)} conversions within the input range did not cross in the run, the first at "
              f"{failed[0].dv * 1e3:.2f} mV: INL is taken against the ideal line from the zero-input code, "
              f"with those conversions at the overflow code", flush=True)
        worst, step = overflow_inl(results)
        spice.figure("inl_dv_lsb", step)
        spice.figure("inl_lsb", worst)
        return
    rising = [result for result in results if result.crossing_ns >= 0]
    levels = linearity.transitions([result.dv * 1e3 for result in rising], [result.crossing_ns for result in rising],
                                   PERIOD_NS)
    low, high, codes = end_points(results)
    errors = linearity.inl(levels, low, high)
    worst, worst_code = linearity.peak(errors)

    table = spice.folder() / "inl.csv"
    table.write_text("code,transition_mv,inl_lsb\n"
                     + "".join(f"{code},{levels[code]:.6f},{errors[code]:.6f}\n" for code in range(low, high + 1)))
    spice.figure("code_0mv", codes[0])
    spice.figure("code_400mv", codes[1024])
    spice.figure("gain_error_pct", ((codes[1024] - codes[0]) / 1024 - 1) * 100)
    spice.figure("inl_code", worst_code)
    spice.figure("inl_lsb", worst)


if __name__ == "__main__":
    main()
