"""Wake-up: conversions started at growing delays after enable, against a settled one (schematic).

A conversion counts as awake when its code is within 2 LSB of the settled code and the
full-scale code implied by its ramp slope is within 2 LSB too. The pedestal and the slope
scale with the same current, so a code near zero alone would pass while the slope settles.
The first conversion wakes from rest, where every store and the ramp have run down, as after
a long power-down; the others follow a power-down of 1 us.
"""

from . import conversion, spice

DELAYS = [0.0, 0.5e-6, 1.0e-6, 2.0e-6]
OFF = 1.0e-6
COLD_DELAY = 2.0e-6
FULL_SCALE = 1024
LIMIT = 2
SLOPE_FROM, SLOPE_TO = 10, 110      # clock periods into RUN


def schedule(words):
    """A cold wake-up first: powered down from rest, enabled, and converting COLD_DELAY later.
    Then a short power-down before each warm conversion, enable, and START after the delay.
    The last conversion is the settled one."""
    enable = conversion.SETTLE
    power_down = [(0, 1), (enable, 0)]
    conversions = [conversion.Conversion(0.0, 128, start=enable + COLD_DELAY)]
    time = enable + COLD_DELAY + (conversion.BEFORE_RUN + 128 + conversion.GAP) * conversion.PERIOD
    for delay in DELAYS:
        power_down += [(time, 1), (time + OFF, 0)]
        enable = time + OFF
        conversions.append(conversion.Conversion(0.0, 128, start=enable + delay))
        time = enable + delay + (conversion.BEFORE_RUN + 128 + conversion.GAP) * conversion.PERIOD
    conversions.append(conversion.Conversion(0.0, 128, start=time + 2.5e-6))
    return conversion.Plan(conversions, ts=words.ts, to=words.to, power_down=power_down, warm_up=False)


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
    cold = awake(results[0].code, slopes[0], settled_code, settled_slope)
    print(f"* cold start {COLD_DELAY * 1e6:.1f} us after enable: code {results[0].code}, slope {slopes[0] * 1e-3:.3f} uV/ns")
    flags = []
    for delay, result, slope in zip(DELAYS, results[1:], slopes[1:]):
        flags.append(awake(result.code, slope, settled_code, settled_slope))
        print(f"* start {delay * 1e6:.1f} us after a {OFF * 1e6:.0f} us power-down: code {result.code}, slope {slope * 1e-3:.3f} uV/ns")
    spice.figure("settled_code", settled_code)
    spice.figure("settled_slope_uv_ns", settled_slope * 1e-3)
    spice.figure("cold_code_error_lsb", results[0].code - settled_code)
    found = wake_time(DELAYS, flags)
    if found is None:
        raise spice.SimulationError(f"no conversion up to {DELAYS[-1] * 1e6:g} us after a short power-down is within {LIMIT} LSB")
    if not cold:
        raise spice.SimulationError(f"the conversion {COLD_DELAY * 1e6:g} us after enable from rest reads {results[0].code}, "
                                    f"against the settled {settled_code}")
    # The cold start is simulated at COLD_DELAY alone, and every warm delay is at most that,
    # so COLD_DELAY is the wake-up time shown.
    spice.figure("warm_wake_us", found * 1e6)
    spice.figure("wake_us", COLD_DELAY * 1e6)


if __name__ == "__main__":
    main()
