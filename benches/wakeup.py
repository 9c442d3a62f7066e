"""Wake-up: conversions started at growing delays after enable, against a settled one (schematic).

A conversion counts as awake when its code is within 2 LSB of the settled code and the
full-scale code implied by its ramp slope is within 2 LSB too. The pedestal and the slope
scale with the same current, so a code near zero alone would pass while the slope settles.
A cold start wakes from rest, where every store and the ramp have run down, as after a long
power-down, so each cold delay needs a deck of its own. The warm starts follow a power-down
of 1 us and share one deck, which ends with the settled conversion.
"""

import concurrent.futures
import dataclasses

from . import conversion, spice

# The cold sweep starts at enable itself, so that its pick is a measurement and not the grid's
# first point: a start at 0.1 us already read its settled code at every corner.
COLD_DELAYS = [0.0, 0.5e-6, 1.0e-6, 2.0e-6]
WARM_DELAYS = [0.0, 0.5e-6, 1.0e-6, 2.0e-6]
# Tried only when a start misses at 2 us, so that a miss prints a delay above the limit.
LATE = 2.5e-6
OFF = 1.0e-6
SETTLED_AFTER = 2.5e-6
FULL_SCALE = 1024
LIMIT = 2
SLOPE_FROM, SLOPE_TO = 10, 110      # clock periods into RUN
RUN_LENGTH = 128
# The warm deck and the cold decks run side by side, two at a time.
WORKERS = 2


@dataclasses.dataclass
class Start:
    kind: str                   # "cold" or "warm"
    delay: float                # enable to START, in s
    code: int
    slope: float                # V/s, falling


def conversion_time():
    return (conversion.BEFORE_RUN + RUN_LENGTH + conversion.GAP) * conversion.PERIOD


def cold_plan(words, delay):
    """Powered down from rest, enabled at SETTLE, START after the delay."""
    enable = conversion.SETTLE
    return conversion.Plan([conversion.Conversion(0.0, RUN_LENGTH, start=enable + delay)], ts=words.ts, to=words.to,
                           power_down=[(0, 1), (enable, 0)])


def warm_plan(words, delays=WARM_DELAYS):
    """A first conversion, then before each warm one a short power-down, enable and START after
    the delay. The last conversion, after a pause with no power-down, is the settled one."""
    time = conversion.SETTLE
    conversions = [conversion.Conversion(0.0, RUN_LENGTH, start=time)]
    time += conversion_time()
    power_down = [(0, 0)]
    for delay in delays:
        power_down += [(time, 1), (time + OFF, 0)]
        enable = time + OFF
        conversions.append(conversion.Conversion(0.0, RUN_LENGTH, start=enable + delay))
        time = enable + delay + conversion_time()
    conversions.append(conversion.Conversion(0.0, RUN_LENGTH, start=time + SETTLED_AFTER))
    return conversion.Plan(conversions, ts=words.ts, to=words.to, power_down=power_down)


def slope_measures(plan):
    lines = []
    for index in range(len(plan.conversions)):
        begin = plan.run_start(index)
        lines += [f".meas tran s{index}_a find v(xch.ramp) at={begin + SLOPE_FROM * conversion.PERIOD:.6e}",
                  f".meas tran s{index}_b find v(xch.ramp) at={begin + SLOPE_TO * conversion.PERIOD:.6e}"]
    return "\n".join(lines) + "\n"


def simulate(name, plan, trimmed):
    """Codes and ramp slopes of a plan's conversions."""
    results, values = conversion.convert(name, plan, extra=slope_measures(plan), save=["xch.ramp", "pdn"], trimmed=trimmed)
    span = (SLOPE_TO - SLOPE_FROM) * conversion.PERIOD
    return [(result.code, (values[f"s{index}_a"] - values[f"s{index}_b"]) / span) for index, result in enumerate(results)]


def awake(code, slope, settled_code, settled_slope):
    return abs(code - settled_code) <= LIMIT and abs(FULL_SCALE * (settled_slope / slope - 1)) <= LIMIT


def wake_time(entries):
    """The shortest delay tried from which every conversion is awake, from (delay, awake) pairs in
    any order; None when one at the largest delay is not."""
    if not entries:
        raise ValueError("no conversions to judge")
    found = None
    for delay in sorted({delay for delay, _ in entries}, reverse=True):
        if not all(flag for other, flag in entries if other == delay):
            break
        found = delay
    return found


def wake_up(picks):
    """The wake-up time from the pick of each sweep: the latest, or None when a sweep has none."""
    if not picks:
        raise ValueError("no sweeps to judge")
    if any(pick is None for pick in picks.values()):
        return None
    return max(picks.values())


def code_error(starts, settled_code, since):
    """The largest code error, with its sign, of the conversions started at SINCE or later."""
    errors = [start.code - settled_code for start in starts if start.delay >= since]
    return max(errors, key=abs)


def main():
    words, trimmed = conversion.trim_words()

    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        warm = pool.submit(simulate, "wakeup_warm", warm_plan(words), trimmed)
        cold = {delay: pool.submit(simulate, f"wakeup_cold_{index}", cold_plan(words, delay), trimmed)
                for index, delay in enumerate(COLD_DELAYS)}
        warm_runs = warm.result()
        cold_runs = {delay: future.result()[0] for delay, future in cold.items()}

    settled_code, settled_slope = warm_runs[-1]
    starts = [Start("warm", delay, code, slope) for delay, (code, slope) in zip(WARM_DELAYS, warm_runs[1:-1])]
    starts += [Start("cold", delay, code, slope) for delay, (code, slope) in cold_runs.items()]

    def is_awake(start):
        return awake(start.code, start.slope, settled_code, settled_slope)

    for kind, plan in (("cold", lambda: cold_plan(words, LATE)), ("warm", lambda: warm_plan(words, [LATE]))):
        latest = max((start for start in starts if start.kind == kind), key=lambda start: start.delay)
        if not is_awake(latest):
            code, slope = simulate(f"wakeup_{kind}_late", plan(), trimmed)[-2 if kind == "warm" else 0]
            starts.append(Start(kind, LATE, code, slope))

    picks = {}
    for kind in ("cold", "warm"):
        mine = sorted((start for start in starts if start.kind == kind), key=lambda start: start.delay)
        before = "from rest" if kind == "cold" else f"after a {OFF * 1e6:.0f} us power-down"
        for start in mine:
            print(f"* {kind} start {start.delay * 1e6:.1f} us after enable {before}: code {start.code} "
                  f"({start.code - settled_code:+d}), slope {start.slope * 1e-3:.3f} uV/ns, "
                  f"{'awake' if is_awake(start) else 'not awake'}")
        picks[kind] = wake_time([(start.delay, is_awake(start)) for start in mine])
        if picks[kind] is not None and picks[kind] == mine[0].delay > 0:
            print(f"* every {kind} start is awake, so {picks[kind] * 1e6:.2f} us is a bound, not a measurement")
        if picks[kind] is not None:
            spice.figure(f"{kind}_wake_us", picks[kind] * 1e6)
    spice.figure("settled_code", settled_code)
    spice.figure("settled_slope_uv_ns", settled_slope * 1e-3)

    # A miss at the largest delay tried prints that delay, above the limit, with its error.
    found = wake_up(picks)
    if found is None:
        found = max(start.delay for start in starts)
        print(f"* no delay tried gives conversions all within {LIMIT} LSB")
    spice.figure("wake_code_error_lsb", code_error(starts, settled_code, found))
    spice.figure("wake_us", found * 1e6)


if __name__ == "__main__":
    main()
