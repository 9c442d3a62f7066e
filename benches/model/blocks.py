"""Block simulations that set the model's parameters: rampgen, storage and comparator fronts at one corner."""

import concurrent.futures
import dataclasses
import math
import os
import re
from pathlib import Path

from benches import spice
from benches.comparator.levels import column_levels

PERIOD = 5e-9
SLOPE_BASE = 124
NOMINAL_SLOPE = 0.4 / 1024 / PERIOD * 1e-6      # mV/ns at TS = 32 by design
POINTS_MV = (0, 25, 50, 75, 110, 150, 200, 275, 400)
WORKERS = 2
LSB_MV = 400 / 1024
INJECT_LEVEL = 1.4                               # the tester's reset level on VTINJ during trim

# conversion timing from the start of the transient, in s, as the sequencer runs it
SHS_OPEN = 150e-9
COLUMN_STEP = (SHS_OPEN + 50 * PERIOD, SHS_OPEN + 50 * PERIOD + 20e-9)   # middle of RST, signal to reset level
SHR_OPEN = SHS_OPEN + 250 * PERIOD               # RST 100 T, SHR 150 T
RRST_OPEN = SHR_OPEN - PERIOD
RUN_START = SHR_OPEN + 20 * PERIOD               # STEP is high for the 20 T before
LATCH_FREE = RUN_START + 4 * PERIOD
RUN_EDGE = RUN_START + 0.1e-9                    # the 1.2 V RUN input at half swing
ANCHOR = RUN_START + 10 * PERIOD                 # before the earliest crossing
WINDOW = (RUN_START + 20 * PERIOD, RUN_START + 120 * PERIOD)
TESTER = 1e3                                     # VTINJ source impedance, as in the conversion decks
MARGIN = 1.3                                     # room for an untrimmed slow ramp and a large pedestal


@dataclasses.dataclass(frozen=True)
class Front:
    name: str
    dv_mv: float
    ts: int = 32
    to: int = 16
    own_slope: bool = True      # False: the crossing comes inside the slope window


# Fronts that switch at different times force each other's time steps, so each deck
# holds two at most and the long ramps run alone. The levels leave out 250, 300 and 325 mV,
# where the agree bench checks the model against the transistors.
DECKS = {
    "low": [Front("l0", 0, own_slope=False), Front("l25", 25, own_slope=False)],
    "levels": [Front("l50", 50, own_slope=False), Front("l75", 75)],
    "slopes": [Front("s0", 75, ts=0), Front("s63", 75, ts=63)],
    "pedestals": [Front("p0", 75, to=0), Front("p31", 75, to=31)],
    "mid": [Front("l110", 110), Front("l150", 150)],
    "l200": [Front("l200", 200)],
    "l275": [Front("l275", 275)],
    "far": [Front("l400", 400)],
}

# The trim reads at 0 and 300 mV alone, where the model interpolates from the levels at
# 0 mV and at 275 and 400 mV, so the trim's own set leaves the middle levels out.
TRIM_DECKS = ("low", "levels", "slopes", "pedestals", "l275", "far")
SLOPE_FRONTS = ("s0", "l75", "s63")
PEDESTAL_FRONTS = ("p0", "l75", "p31")
LEVEL_FRONTS = {point: f"l{point}" for point in POINTS_MV}

# Fit-quality figures. Their bounds are rows of signoff/bioslope.toml, so that a bad fit fails
# the sign-off while the bench still prints its INL.
FIT_FIGURES = ("slope_fit_pct", "pedestal_fit_lsb", "pedestal_scale_fit_lsb", "comparator_fit_ns", "knot_error_lsb")


def bits(word, width):
    if not 0 <= word < 2 ** width:
        raise ValueError(f"trim word {word} does not fit in {width} bits")
    return [(word >> bit) & 1 for bit in range(width - 1, -1, -1)]


def stop_time(fronts):
    """The end of a deck: the latest nominal crossing with room for a slow ramp."""
    latest = max(front.dv_mv + 40 for front in fronts) / NOMINAL_SLOPE * 1e-9
    return RUN_START + MARGIN * latest + 40 * PERIOD


def control(name, edges, high=False):
    """A 1.2 V control toggling at each edge with 0.2 ns transitions."""
    points, level = [(0, high)], high
    for edge in edges:
        points += [(edge, level), (edge + 0.2e-9, not level)]
        level = not level
    return f"v{name} {name}_in 0 pwl(" + " ".join(f"{time:.6e} {{vddl*{int(value)}}}" for time, value in points) + ")"


def front_cell(ts, to):
    """One front end at trim words ts and to: bias, the column with its load and a deselected pixel,
    rampgen, storage, comparator with a flop as its load, and level shifters on every control and trim bit."""
    trim = ["hi" if bit else "lo" for bit in bits(ts, 6) + bits(to, 5)]
    lines = [
        f".subckt front_ts{ts}_to{to} VDDA VDDL VTINJ SHS_IN RRST_IN SHR_IN TINJ_IN STEP_IN RUN_IN EQ_IN LRST_IN INP INN OUT VSS",
        "xref VDDA ibias reference",
        "xbias VDDA ibias lo vbn vbc ibr ibc VSS bias",
        "xpix VDDA lo lo pd col VSS pixel3t",
        "xpd pd VSS photodiode",
        "xload VDDA col VTINJ tinj vbn vbc VSS colload",
        "xramp VDDA ibr rrst step run lo " + " ".join(trim) + " ramp VSS rampgen",
        "xstore col shs shr ramp INP INN VSS storage",
        "xcmp VDDA VDDL INP INN ibc eq lrst lo OUT VSS comparator",
        "xflop q qn VSS OUT VDDL VDDL VSS sg13g2_dfrbp_1",
    ]
    for name in ("shs", "rrst", "shr", "tinj", "step", "run", "eq", "lrst"):
        lines += [f"r{name} {name.upper()}_IN a{name} 200", f"xls{name} VDDA VDDL a{name} {name} VSS lsup"]
    lines += ["rhi VDDL ahi 200", "xlshi VDDA VDDL ahi hi VSS lsup",
              "rlo VSS alo 200", "xlslo VDDA VDDL alo lo VSS lsup", ".ends"]
    return lines


def body(fronts, reset_level):
    stop = stop_time(fronts)
    lines = [
        "* figures come from the corner's netlists: schematic leaves, the comparator extracted",
        f".include {Path.cwd()}/benches/lib/reference.sp",
        f".include {Path.cwd()}/benches/lib/photodiode.sp",
        "vdda vdda 0 {vdd}",
        "vddl vddl 0 {vddl}",
        "",
        "* 1.2 V controls in conversion order",
        control("shs", [SHS_OPEN], high=True),
        control("rrst", [RRST_OPEN], high=True),
        control("shr", [SHR_OPEN], high=True),
        control("tinj", [SHR_OPEN], high=True),
        control("step", [SHR_OPEN, RUN_START]),
        control("run", [RUN_START, stop - 10e-9]),
        control("eq", [RUN_START], high=True),
        control("lrst", [LATCH_FREE], high=True),
        "",
    ]
    for words in dict.fromkeys((front.ts, front.to) for front in fronts):
        lines += front_cell(*words)
    lines.append("")
    measures = []
    for front in fronts:
        name, signal = front.name, reset_level - front.dv_mv * 1e-3
        lines += [
            f"* {name}: dV = {front.dv_mv:g} mV, TS = {front.ts}, TO = {front.to}",
            f"vtester_{name} tester_{name} 0 pwl(0 {signal:.6f} {COLUMN_STEP[0]:.6e} {signal:.6f} "
            f"{COLUMN_STEP[1]:.6e} {reset_level:.6f})",
            f"rtester_{name} tester_{name} vtinj_{name} {TESTER:g}",
            f"x{name} vdda vddl vtinj_{name} shs_in rrst_in shr_in tinj_in step_in run_in eq_in lrst_in "
            f"inp_{name} inn_{name} out_{name} 0 front_ts{front.ts}_to{front.to}",
            f"ediff_{name} diff_{name} 0 inn_{name} inp_{name} 1",
        ]
        measures += [
            f".meas tran {name}_inn_a find v(inn_{name}) at={ANCHOR:.6e}",
            f".meas tran {name}_inp_a find v(inp_{name}) at={ANCHOR:.6e}",
            f".meas tran {name}_inn_w1 find v(inn_{name}) at={WINDOW[0]:.6e}",
            f".meas tran {name}_inn_w2 find v(inn_{name}) at={WINDOW[1]:.6e}",
            f".meas tran {name}_t0 when v(diff_{name})=0 fall=1 from={ANCHOR:.6e}",
            f".meas tran {name}_inp_0 find v(inp_{name}) when v(diff_{name})=0 fall=1 from={ANCHOR:.6e}",
            f".meas tran {name}_tout when v(out_{name})={{vddl/2}} rise=1 from={RUN_START:.6e}",
        ]
    saved = " ".join(f"v(inn_{f.name}) v(inp_{f.name}) v(diff_{f.name}) v(out_{f.name})" for f in fronts)
    lines += ["", f".save {saved}", f".tran 1n {stop:.6e} 0 4n", *measures]
    return "\n".join(lines)


def simulate(reset_level, workers=WORKERS, nominal=False, decks=tuple(DECKS)):
    """Run the decks in parallel and return every front's measures; nominal runs them at the trim's 27 C and supplies."""
    prefix = "model_trim" if nominal else "model"

    def one(deck):
        fronts = DECKS[deck]
        return spice.run(f"{prefix}_{deck}", f"model blocks {deck}: rampgen, storage and comparator",
                         body(fronts, reset_level), nominal=nominal)

    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, sorted(decks, key=lambda deck: -stop_time(DECKS[deck]))))
    values = {}
    for found in results:
        values.update(found)
    return values


# parameters from the measures

def measured(values, name):
    keys = ("inn_a", "inp_a", "inn_w1", "inn_w2", "t0", "inp_0", "tout")
    if missing := [key for key in keys if f"{name}_{key}" not in values]:
        raise spice.SimulationError(f"front {name} measured no {', '.join(missing)}")
    return {key: values[f"{name}_{key}"] for key in keys}


def fit(xs, ys):
    """Least-squares line through (x, y): (slope, intercept)."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("a fit needs two or more points of each")
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("the fit's points share one x")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def residual(xs, ys):
    """The largest distance of a point from the least-squares line through all of them."""
    slope, intercept = fit(xs, ys)
    return max(abs(y - (slope * x + intercept)) for x, y in zip(xs, ys))


def knot_error(levels, terms):
    """The largest error at an inner level if it were interpolated from its two neighbours, in the unit of terms."""
    if len(levels) != len(terms) or len(levels) < 3:
        raise ValueError("the knot figure needs three or more levels, each with its term")
    worst = 0.0
    for low, middle, high, below, term, above in zip(levels, levels[1:], levels[2:], terms, terms[1:], terms[2:]):
        if not low < middle < high:
            raise ValueError(f"the levels do not rise at {low}, {middle}, {high}")
        worst = max(worst, abs(term - (below + (above - below) * (middle - low) / (high - low))))
    return worst


def parameters(values, decks=tuple(DECKS)):
    """Model parameters from the fronts' measures (times in s, levels in V), and the figures that check the fit.
    The knot figure needs every level of POINTS_MV."""
    fronts = {front.name: front for deck in decks for front in DECKS[deck]}
    points = [point for point in POINTS_MV if LEVEL_FRONTS[point] in fronts]
    found = {name: measured(values, name) for name in fronts}
    window = (WINDOW[1] - WINDOW[0]) * 1e9

    # slope of each front's INN in mV/ns
    slope = {}
    for name, front in fronts.items():
        if front.own_slope:
            if found[name]["t0"] < WINDOW[1]:
                raise spice.SimulationError(f"front {name} crossed at {found[name]['t0']:.4e} s, inside its slope window")
            slope[name] = (found[name]["inn_w1"] - found[name]["inn_w2"]) * 1e3 / window
            if slope[name] <= 0:
                raise spice.SimulationError(f"front {name}: INN does not fall during RUN")
    for name, front in fronts.items():
        if not front.own_slope:
            twin = next(other for other, match in fronts.items()
                        if match.own_slope and (match.ts, match.to) == (front.ts, front.to))
            slope[name] = slope[twin]

    # slope per unit of I_RAMP, through the origin
    units = [SLOPE_BASE + fronts[name].ts for name in SLOPE_FRONTS]
    slopes = [slope[name] for name in SLOPE_FRONTS]
    unit = sum(s * n for s, n in zip(slopes, units)) / sum(n * n for n in units)
    slope_fit_pct = max(abs(s / (unit * n) - 1) * 100 for s, n in zip(slopes, units))

    # What the ramp must fall through from the start of RUN, in mV. INP is taken at the crossing:
    # between the anchor and the crossing it moves with the pedestal's size (the input pair's
    # gate charge), so INP at the anchor would make the pedestal step about 4 % short.
    lead = (ANCHOR - RUN_EDGE) * 1e9
    difference = {name: (found[name]["inn_a"] - found[name]["inp_0"]) * 1e3 + slope[name] * lead for name in fronts}

    # pedestal: its step from TO at TS = 32, then its whole size from its scaling with the slope
    period = PERIOD * 1e9
    pedestal_points = ([fronts[name].to for name in PEDESTAL_FRONTS], [difference[name] for name in PEDESTAL_FRONTS])
    step_mv, _ = fit(*pedestal_points)
    step = step_mv / (slope["l75"] * period)
    scale_points = ([slope[name] * period for name in SLOPE_FRONTS], [difference[name] for name in SLOPE_FRONTS])
    size, fixed = fit(*scale_points)
    to = fronts["l75"].to
    base = size - step * to

    # comparator: the time from the zero crossing to CMP goes as offset / S + delay
    comparator_points = ([1 / slope[name] for name in SLOPE_FRONTS],
                         [(found[name]["tout"] - found[name]["t0"]) * 1e9 for name in SLOPE_FRONTS])
    offset, delay = fit(*comparator_points)

    result = {
        "slope_unit_uv_ns": unit * 1e3,
        "pedestal_base_periods": base,
        "pedestal_step_periods": step,
        "comparator_offset_mv": offset,
        "comparator_delay_ns": delay,
    }
    # Each level on the model's own line, so that the model meets the measured crossings at
    # TS = 32 and TO = 16. INN's slope itself moves with the level (the input pair's gate
    # capacitance changes as one side turns off), and that goes into the bow.
    fixed_error = fixed - fronts["l75"].dv_mv
    for point in points:
        name = LEVEL_FRONTS[point]
        line = unit * (SLOPE_BASE + fronts[name].ts)
        pedestal = line * period * (base + step * fronts[name].to)
        store = (found[name]["inn_a"] - found[name]["inp_a"]) * 1e3 + line * lead - point - pedestal
        kick = (found[name]["inp_0"] - found[name]["inp_a"]) * 1e3
        crossing = (found[name]["tout"] - RUN_EDGE) * 1e9
        bow = line * crossing - (point + store + pedestal - kick + offset + line * delay)
        result[f"store_{point}_mv"] = store
        result[f"kick_{point}_mv"] = kick
        result[f"bow_{point}_mv"] = bow
    checks = {"slope_fit_pct": slope_fit_pct,
              "pedestal_fit_lsb": residual(*pedestal_points) / LSB_MV,
              "pedestal_scale_fit_lsb": residual(*scale_points) / LSB_MV,
              "comparator_fit_ns": residual(*comparator_points)}
    if points == list(POINTS_MV):
        # what each level adds to the crossing
        terms = [result[f"store_{point}_mv"] - result[f"kick_{point}_mv"] + result[f"bow_{point}_mv"] for point in points]
        checks["knot_error_lsb"] = knot_error(points, terms) / LSB_MV
    checks.update({"store_fixed_mv": fixed_error,
                   "slope_ts32_uv_ns": slope["l75"] * 1e3,
                   "delay_75mv_ns": (found["l75"]["tout"] - found["l75"]["t0"]) * 1e9})
    return result, checks


FIXED = ("slope_unit_uv_ns", "pedestal_base_periods", "pedestal_step_periods", "comparator_offset_mv",
         "comparator_delay_ns")
TERMS = ("store", "kick", "bow")


def write(parameters_found, path, corner):
    """The model's parameter file; a missing, extra or non-finite parameter raises and writes nothing."""
    names = set(parameters_found)
    if missing := [name for name in FIXED if name not in names]:
        raise ValueError(f"no {', '.join(missing)} to write")
    levels = set()
    for name in names - set(FIXED):
        match = re.fullmatch(r"(store|kick|bow)_(\d+)_mv", name)
        if not match:
            raise ValueError(f"unknown model parameter {name}")
        levels.add(int(match.group(2)))
    if len(levels) < 2:
        raise ValueError(f"level terms at {len(levels)} levels, two or more needed")
    if missing := [f"{term}_{level}_mv" for level in sorted(levels) for term in TERMS
                   if f"{term}_{level}_mv" not in names]:
        raise ValueError(f"no {', '.join(missing)} to write")
    for name, value in parameters_found.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    if parameters_found["slope_unit_uv_ns"] <= 0:
        raise ValueError("slope_unit_uv_ns must be positive")
    ordered = list(FIXED) + [f"{term}_{level}_mv" for term in TERMS for level in sorted(levels)]
    lines = [f"# model parameters from the block simulations at {corner} (written by benches.model.blocks)"]
    lines += [f"{name} = {parameters_found[name]:.9g}" for name in ordered]
    path.write_text("\n".join(lines) + "\n")


def worst_fit(sets):
    """Each fit-quality figure at its worst over the parameter sets' checks; a missing or non-finite one raises.
    The knot figure comes from the sets that hold every level."""
    found = {}
    for name in FIT_FIGURES:
        values = [checks.get(name) for checks in sets if name in checks or name != "knot_error_lsb"]
        if not values or any(value is None or not math.isfinite(value) for value in values):
            raise spice.SimulationError(f"fit-quality figure {name} is {values!r}")
        found[name] = max(abs(value) for value in values)
    return found


def trim_condition():
    """True when the run's corner is the trim's own condition: 27 C, 3.3 V and 1.2 V."""
    wanted = {"SIGNOFF_TEMP": 27.0, "SIGNOFF_VDD": 3.3, "SIGNOFF_VDDL": 1.2}
    try:
        found = {name: float(os.environ[name]) for name in wanted}
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"the corner's conditions do not read: {error}") from None
    return all(abs(found[name] - value) < 1e-9 for name, value in wanted.items())


def characterise(workers=WORKERS, trim=False):
    """Simulate the blocks and write the model's parameter file; returns its path and the fit-quality figures.

    By default at the run's corner and its column's reset level. With trim, at the corner's
    process at 27 C and nominal supplies with VTINJ's reset level of 1.4 V, as the tester trims."""
    corner = os.environ["SIGNOFF_CORNER"]
    if trim:
        reset_level, label, prefix = INJECT_LEVEL, f"{corner} process, 27 C and nominal supplies", "model_trim"
    else:
        try:
            reset_level = column_levels(corner)[0]
        except ValueError as error:
            raise spice.SimulationError(str(error)) from None
        label, prefix = corner, "model"
    decks = TRIM_DECKS if trim else tuple(DECKS)
    found, checks = parameters(simulate(reset_level, workers, nominal=trim, decks=decks), decks)
    for name, value in {**found, **checks}.items():
        spice.figure(f"{prefix}_{name}", value)
    path = spice.folder() / f"{prefix}.params"
    write(found, path, label)
    return path, checks
