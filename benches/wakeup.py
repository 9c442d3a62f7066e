"""Wake-up: conversions started at growing delays after enable, against a settled one (schematic).

A conversion counts as awake when its code is within 2 LSB of the settled code and the
full-scale code implied by its ramp slope is within 2 LSB too. The pedestal and the slope
scale with the same current, so a code near zero alone would pass while the slope settles.
"""

from . import conversion, spice

DELAYS = [0.0, 0.5e-6, 1.0e-6, 2.0e-6]
OFF = 1.0e-6
FULL_SCALE = 1024
LIMIT = 2
SLOPE_FROM, SLOPE_TO = 10, 110      # clock periods into RUN


def schedule(words):
    """Power-down before each conversion, enable, then START after the delay; the last conversion is the settled one."""
    conversions, power_down, time = [], [(0, 1)], conversion.SETTLE
    for delay in DELAYS:
        power_down += [(time, 1), (time + OFF, 0)]
        enable = time + OFF
        conversions.append(conversion.Conversion(0.0, 128, start=enable + delay))
        time = enable + delay + (conversion.BEFORE_RUN + 128 + conversion.GAP) * conversion.PERIOD
    conversions.append(conversion.Conversion(0.0, 128, start=time + 2.5e-6))
    return conversion.Plan(conversions, ts=words.ts, to=words.to, power_down=power_down[1:])


def awake(code, slope, settled_code, settled_slope):
    return abs(code - settled_code) <= LIMIT and abs(FULL_SCALE * (settled_slope / slope - 1)) <= LIMIT


def wake_time(delays, flags):
    """The shortest delay from which every conversion is awake; None if the last one is not."""
    found = None
    for delay, flag in reversed(list(zip(delays, flags))):
        if not flag:
            break
        found = delay
    return found


def main():
    words = conversion.trim_words()
    plan = schedule(words)
    extra = ""
    for index in range(len(plan.conversions)):
        begin = plan.run_start(index)
        extra += (f".meas tran s{index}_a find v(xch.ramp) at={begin + SLOPE_FROM * conversion.PERIOD:.6e}\n"
                  f".meas tran s{index}_b find v(xch.ramp) at={begin + SLOPE_TO * conversion.PERIOD:.6e}\n")
    results, values = conversion.convert("wakeup", plan, extra=extra, save=["xch.ramp", "pdn"])
    span = (SLOPE_TO - SLOPE_FROM) * conversion.PERIOD
    slopes = [(values[f"s{index}_a"] - values[f"s{index}_b"]) / span for index in range(len(results))]
    settled_code, settled_slope = results[-1].code, slopes[-1]
    flags = []
    for delay, result, slope in zip(DELAYS, results, slopes):
        flags.append(awake(result.code, slope, settled_code, settled_slope))
        print(f"* start {delay * 1e6:.1f} us after enable: code {result.code}, slope {slope * 1e-3:.3f} uV/ns")
    spice.figure("settled_code", settled_code)
    spice.figure("settled_slope_uv_ns", settled_slope * 1e-3)
    found = wake_time(DELAYS, flags)
    if found is None:
        raise spice.SimulationError(f"no conversion up to {DELAYS[-1] * 1e6:g} us after enable is within {LIMIT} LSB")
    spice.figure("wake_us", found * 1e6)


if __name__ == "__main__":
    main()
