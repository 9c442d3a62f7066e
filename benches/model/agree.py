"""Zero-input and full-scale codes on the transistors and on the model, each trimmed on its own die (tt)."""

import concurrent.futures
import os

from benches import conversion, spice
from benches.comparator.levels import column_levels
from benches.model import blocks, icarus
from benches.model.inl import trim_model

POINTS = [(0.0, 128), (0.4, 1088)]      # dV in V and its run length


def transistor_codes(level):
    """Trim at 27 C and nominal supplies, then both conversions on the same die."""
    words, trimmed = conversion.trim_words()
    plan = conversion.Plan([conversion.Conversion(dv, length) for dv, length in POINTS], ts=words.ts, to=words.to,
                           level=level)
    results, _ = conversion.convert("agree", plan, trimmed=trimmed)
    if any(result.overflow for result in results):
        raise spice.SimulationError(f"a transistor conversion overflowed: codes {[r.code for r in results]}")
    return words, [result.code for result in results]


def model_codes(parameters, words, level, name):
    conversions = [icarus.Conversion(dv, words.ts, words.to, level, length, True) for dv, length in POINTS]
    results = icarus.run(name, parameters, conversions)
    if any(result.overflow for result in results):
        raise spice.SimulationError(f"a model conversion overflowed: codes {[r.code for r in results]}")
    return [result.code for result in results]


def largest_difference(model, transistors):
    if len(model) != len(transistors) or not model:
        raise ValueError("the model and the transistors need codes at the same points")
    return max(abs(a - b) for a, b in zip(model, transistors))


def main():
    level = column_levels(os.environ["SIGNOFF_CORNER"])[0]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        channel = pool.submit(transistor_codes, level)
        parameters = pool.submit(blocks.characterise, 2)
        transistor_words, transistors = channel.result()
        parameters = parameters.result()

    model_words, _, _ = trim_model(parameters)
    own = model_codes(parameters, model_words, level, "model_agree")
    shared = model_codes(parameters, transistor_words, level, "model_agree_shared")

    spice.figure("model_ts_word", model_words.ts)
    spice.figure("model_to_word", model_words.to)
    for (dv, _), code, model, same in zip(POINTS, transistors, own, shared):
        millivolts = round(dv * 1e3)
        spice.figure(f"transistor_code_{millivolts}mv", code)
        spice.figure(f"model_code_{millivolts}mv", model)
        spice.figure(f"model_code_{millivolts}mv_transistor_words", same)
    spice.figure("model_error_own_trim_lsb", largest_difference(own, transistors))
    spice.figure("model_error_transistor_words_lsb", largest_difference(shared, transistors))
    spice.figure("model_error_lsb", max(largest_difference(own, transistors), largest_difference(shared, transistors)))


if __name__ == "__main__":
    main()
