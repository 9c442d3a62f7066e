"""Codes on the transistors and on the model, each trimmed on its own: at the fitted ends and at levels between the fits."""

import concurrent.futures
import os

from benches import conversion, spice
from benches.comparator.levels import column_levels
from benches.model import icarus
from benches.model.inl import parameter_sets, trim_model

POINTS = [(0.0, 128), (0.4, 1088)]          # dV in V and its run length
UNFITTED = [(0.25, 768), (0.325, 960)]      # levels that no block front is fitted at
TRIM_HIGH_MV = 300


def transistor_codes(level):
    """Trim at 27 C and nominal supplies, then every conversion on the same die at the corner."""
    words, trim_codes, trimmed = conversion.trim_readings()
    plan = conversion.Plan([conversion.Conversion(dv, length) for dv, length in POINTS + UNFITTED], ts=words.ts,
                           to=words.to, level=level)
    results, _ = conversion.convert("agree", plan, trimmed=trimmed)
    if any(result.overflow for result in results):
        raise spice.SimulationError(f"a transistor conversion overflowed: codes {[r.code for r in results]}")
    return words, trim_codes, [result.code for result in results]


def model_codes(parameters, words, level, name):
    conversions = [icarus.Conversion(dv, words.ts, words.to, level, length, True) for dv, length in POINTS + UNFITTED]
    results = icarus.run(name, parameters, conversions)
    if any(result.overflow for result in results):
        raise spice.SimulationError(f"a model conversion overflowed: codes {[r.code for r in results]}")
    return [result.code for result in results]


def largest_difference(model, transistors):
    if len(model) != len(transistors) or not model:
        raise ValueError("the model and the transistors need codes at the same points")
    for code in list(model) + list(transistors):
        if isinstance(code, bool) or not isinstance(code, int):
            raise ValueError(f"a code is not a whole number: {code!r}")
    return max(abs(a - b) for a, b in zip(model, transistors))


def main():
    level = column_levels(os.environ["SIGNOFF_CORNER"])[0]
    # one simulation in each thread: the transistor channel and the blocks for the model
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        channel = pool.submit(transistor_codes, level)
        parameters = pool.submit(parameter_sets, 1)
        transistor_words, transistor_trim_codes, transistors = channel.result()
        trim_parameters, parameters, _ = parameters.result()

    model_words, model_trim_zero, model_trim_high = trim_model(trim_parameters)
    own = model_codes(parameters, model_words, level, "model_agree")
    shared = model_codes(parameters, transistor_words, level, "model_agree_shared")

    spice.figure("ts_word", transistor_words.ts)
    spice.figure("to_word", transistor_words.to)
    spice.figure("model_ts_word", model_words.ts)
    spice.figure("model_to_word", model_words.to)
    spice.figure(f"transistor_trim_code_{TRIM_HIGH_MV}mv", transistor_trim_codes[1])
    spice.figure(f"model_trim_code_{TRIM_HIGH_MV}mv", model_trim_high)
    for (dv, _), code, model, same in zip(POINTS + UNFITTED, transistors, own, shared):
        millivolts = round(dv * 1e3)
        spice.figure(f"transistor_code_{millivolts}mv", code)
        spice.figure(f"model_code_{millivolts}mv", model)
        spice.figure(f"model_code_{millivolts}mv_transistor_words", same)

    # the locked row's figure: the fitted ends
    ends = len(POINTS)
    spice.figure("model_error_own_trim_lsb", largest_difference(own[:ends], transistors[:ends]))
    spice.figure("model_error_transistor_words_lsb", largest_difference(shared[:ends], transistors[:ends]))
    spice.figure("model_error_lsb", max(largest_difference(own[:ends], transistors[:ends]),
                                        largest_difference(shared[:ends], transistors[:ends])))

    # between the fitted levels, and the trim's 300 mV reading
    between = max(largest_difference(own[ends:], transistors[ends:]),
                  largest_difference(shared[ends:], transistors[ends:]),
                  largest_difference([model_trim_high], [transistor_trim_codes[1]]))
    spice.figure("model_error_unfitted_lsb", between)


if __name__ == "__main__":
    main()
