"""Zero-code drift of one die from its 27 C trim, at 0 and 85 C and both supply ends (schematic)."""

import concurrent.futures

from . import conversion, spice

RUN_LENGTH = 128
# (temperature, VDDA, VDDL); the first is the trim condition, which every other is judged against
CONDITIONS = [spice.NOMINAL, (0.0, 3.15, 1.08), (0.0, 3.45, 1.32), (85.0, 3.15, 1.08), (85.0, 3.45, 1.32)]
WORKERS = 2


def label(condition):
    temperature, vdd, _ = condition
    return f"{temperature:.0f}c_{vdd * 100:.0f}"


def crossing_measures(plan):
    """When INN falls through INP after RUN starts: the analog part of the crossing, before the comparator."""
    start = plan.run_start(0)
    return f".meas tran c0_tinput when v(xch.inn)=v(xch.inp) cross=1 from={start:.6e}\n"


def drifts(crossings, reference):
    """Each condition's crossing minus the reference condition's, from {condition: crossing}; a missing
    reference or crossing fails."""
    if reference not in crossings:
        raise spice.SimulationError(f"no crossing at the reference condition {reference}")
    if any(value is None for value in crossings.values()):
        raise spice.SimulationError("a conversion has no crossing")
    return {condition: value - crossings[reference] for condition, value in crossings.items() if condition != reference}


def worst(values):
    """The entry with the largest magnitude, with its sign."""
    if not values:
        raise ValueError("nothing to judge")
    return max(values, key=abs)


def measure(words, trimmed, condition):
    plan = conversion.Plan([conversion.Conversion(0.0, RUN_LENGTH)], ts=words.ts, to=words.to)
    (result,), values = conversion.convert(f"drift_{label(condition)}", plan, extra=crossing_measures(plan),
                                          save=["xch.inn", "xch.inp"], trimmed=trimmed, condition=condition)
    if result.overflow:
        raise spice.SimulationError(f"the zero conversion at {condition} overflowed")
    analog = (values["c0_tinput"] - result.run_start) / conversion.PERIOD
    return result.code, result.crossing, analog


def main():
    words, trimmed = conversion.trim_words()
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = dict(zip(CONDITIONS, pool.map(lambda condition: measure(words, trimmed, condition), CONDITIONS)))

    for condition, (code, crossing, analog) in runs.items():
        name = label(condition)
        spice.figure(f"code_{name}", code)
        spice.figure(f"crossing_{name}", crossing)
        spice.figure(f"input_crossing_{name}", analog)

    # The crossing splits into the stores' and ramp's part (INN through INP) and the comparator's
    # offset and delay after it; each drift is in clock periods, one LSB each at the trimmed slope.
    total = drifts({condition: run[1] for condition, run in runs.items()}, spice.NOMINAL)
    analog = drifts({condition: run[2] for condition, run in runs.items()}, spice.NOMINAL)
    for condition in total:
        name = label(condition)
        spice.figure(f"drift_{name}_lsb", total[condition])
        spice.figure(f"input_drift_{name}_lsb", analog[condition])
        spice.figure(f"comparator_drift_{name}_lsb", total[condition] - analog[condition])
    spice.figure("drift_signed_lsb", worst(list(total.values())))
    spice.figure("drift_lsb", abs(worst(list(total.values()))))


if __name__ == "__main__":
    main()
