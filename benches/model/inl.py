"""INL of the trimmed model over every code, referred to the column input (model)."""

import os

import trim
from benches import spice
from benches.comparator.levels import column_levels
from benches.model import blocks, icarus, linearity

LSB = 0.4 / 1024
PERIOD_NS = 5.0
INJECT_LEVEL = 1.4
SWEEP = range(-2, 1027)        # dV in LSB, one conversion each, past both ends of the range


def trim_model(parameters):
    """The production trim on the model: codes at 0 and 300 mV through VTINJ, then trim.solve."""
    readings = [icarus.Conversion(0.0, trim.procedure.READ_TS, trim.procedure.READ_TO, INJECT_LEVEL, 256, True),
                icarus.Conversion(0.3, trim.procedure.READ_TS, trim.procedure.READ_TO, INJECT_LEVEL, 1088, True)]
    zero, high = icarus.run("model_trim", parameters, readings)
    words = trim.solve([(0, zero.code), (300, high.code)])
    return words, zero.code, high.code


def sweep(parameters, words, level):
    conversions = [icarus.Conversion(step * LSB, words.ts, words.to, level) for step in SWEEP]
    results = icarus.run("model_sweep", parameters, conversions)
    if missing := [result.dv for result in results if result.crossing_ns < 0 and 0 <= result.dv <= 0.4]:
        raise spice.SimulationError(f"no comparator rise at dV = {missing[0]:.6f} V within the run")
    return results


def main():
    corner = os.environ["SIGNOFF_CORNER"]
    level = column_levels(corner)[0]
    parameters = blocks.characterise()
    words, trim_zero, trim_high = trim_model(parameters)
    spice.figure("trim_code_0mv", trim_zero)
    spice.figure("trim_code_300mv", trim_high)
    spice.figure("ts_word", words.ts)
    spice.figure("to_word", words.to)

    results = sweep(parameters, words, level)
    rising = [result for result in results if result.crossing_ns >= 0]
    levels = linearity.transitions([result.dv * 1e3 for result in rising], [result.crossing_ns for result in rising],
                                   PERIOD_NS)
    codes = {round(result.dv / LSB): result.code for result in results}
    low, high = codes[0] + 1, codes[1024]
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
