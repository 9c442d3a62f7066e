"""Ramp generator trim ranges after slope trim, on the schematics of rampgen, bias, storage and lsup."""

from pathlib import Path

from benches import spice
from benches.conversion import LSB, PERIOD

TARGET_SLOPE = LSB / PERIOD * 1e-3          # uV/ns: one LSB a clock on INN
SLOPE_BITS, START_BITS = 6, 5
SLOPE_LOW, SLOPE_MID, SLOPE_HIGH = 0, 32, 63
START_LOW, START_MID, START_HIGH = 0, 16, 31
COLUMN_LEVEL = 1.4

# conversion timing from the start of the transient
IDLE_FROM = 100e-9                          # SHS opens
HOLD = 300e-9                               # RRST opens
SHR_OPEN = HOLD + PERIOD
RUN_START = SHR_OPEN + 20 * PERIOD          # STEP is high for the 20 T before
RUN_END = RUN_START + 300 * PERIOD
EARLY = RUN_START + 20 * PERIOD             # slope window
LATE = RUN_START + 280 * PERIOD
STOP = RUN_START + 285 * PERIOD


# measurement arithmetic

def bits(word, width):
    """Bits of a trim word, most significant first."""
    if not 0 <= word < 2 ** width:
        raise ValueError(f"trim word {word} does not fit in {width} bits")
    return [(word >> bit) & 1 for bit in range(width - 1, -1, -1)]


def slope_uv_ns(early, late, span):
    """Falling slope in uV/ns from two levels in V taken span seconds apart."""
    if span <= 0:
        raise ValueError("the slope window must have a positive length")
    return (early - late) / span * 1e-3


def start_level(early, slope, lead):
    """The ramp's line, from its early level back by lead seconds to the start of RUN."""
    return early + slope * 1e3 * lead


def pedestal_mv(start, before):
    return (start - before) * 1e3


def change_pct(value, reference):
    if reference == 0:
        raise ValueError("no reference slope")
    return (value / reference - 1) * 100


def trim_word(slopes, target=TARGET_SLOPE, width=SLOPE_BITS):
    """Slope trim word nearest the target, from a straight line fitted through {word: slope}."""
    if len(slopes) < 2:
        raise ValueError("a slope trim needs at least two probes")
    words, values = list(slopes), list(slopes.values())
    mean_word, mean_value = sum(words) / len(words), sum(values) / len(values)
    spread = sum((word - mean_word) ** 2 for word in words)
    if spread == 0:
        raise ValueError("the probes share one trim word")
    gain = sum((word - mean_word) * (value - mean_value) for word, value in zip(words, values)) / spread
    if gain <= 0:
        raise ValueError("the slope does not rise with the trim word")
    word = round(mean_word + (target - mean_value) / gain)
    if not 0 <= word < 2 ** width:
        raise ValueError(f"the slope needs trim word {word}, outside the {width}-bit range")
    return word


def measure(values, k):
    """Slope and pedestal of INN and RAMP, and the supply currents in uA, of copy k in a run's measures."""
    found = {}
    for node in ("inn", "ramp"):
        early, late = values[f"{node}{k}_early"], values[f"{node}{k}_late"]
        slope = slope_uv_ns(early, late, LATE - EARLY)
        found[f"{node}_slope"] = slope
        found[f"{node}_pedestal"] = pedestal_mv(start_level(early, slope, EARLY - RUN_START), values[f"{node}{k}_open"])
    for cell, supply in (("rampgen", "vsr"), ("bias", "vsb")):
        found[f"idd_{cell}"] = max(values[f"{supply}{k}_idle"], values[f"{supply}{k}_run"]) * 1e6
    return found


# deck

def control(name, edges, high=False):
    """A 1.2 V control that toggles at each edge, with 0.2 ns transitions."""
    points = [(0, high)]
    for edge in edges:
        points += [(edge, high), (edge + 0.2e-9, not high)]
        high = not high
    wave = " ".join(f"{time:.6e} {'{vddl}' if level else 0}" for time, level in points)
    return f"v{name} {name}_in 0 pwl({wave})"


def copy_lines(k, slope_word, start_word):
    """One ramp generator with its own bias cell, reference, level shifters and C_R."""
    trim = ["hi" if bit else "lo" for bit in bits(slope_word, SLOPE_BITS) + bits(start_word, START_BITS)]
    lines = [
        f"* copy {k}: TS = {slope_word}, TO = {start_word}",
        f"vsr{k} vdda vddr{k} 0",
        f"vsb{k} vdda vddb{k} 0",
        f"xref{k} vddb{k} ibias{k} reference",
        f"xbias{k} vddb{k} ibias{k} lo vbn{k} vbc{k} ibr{k} ibc{k} 0 bias",
        f"xramp{k} vddr{k} ibr{k} rrst{k} step{k} run{k} lo {' '.join(trim)} ramp{k} 0 rampgen",
        f"xstore{k} col{k} shs shr{k} ramp{k} inp{k} inn{k} 0 storage",
    ]
    for name in ("rrst", "shr", "step", "run"):
        lines += [f"r{name}{k} {name}_in a{name}{k} 200", f"xls{name}{k} vdda vddl a{name}{k} {name}{k} 0 lsup"]
    lines += [
        f"rcol{k} column col{k} 20k",
        f"xccol{k} col{k} 0 cparasitic C=200f",
        f"xcinn{k} inn{k} 0 cparasitic C=30f",
        f"xcinp{k} inp{k} 0 cparasitic C=30f",
        f"xcvbn{k} vbn{k} 0 cparasitic C=100f",
        f"xcvbc{k} vbc{k} 0 cparasitic C=50f",
        f"xcmp{k} ibc{k} ibc{k} vdda vdda sg13_hv_pmos w=4u l=1u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    ]
    for node in (f"inn{k}", f"ramp{k}"):
        lines += [f".meas tran {node}_open find v({node}) at={HOLD:.6e}",
                  f".meas tran {node}_early find v({node}) at={EARLY:.6e}",
                  f".meas tran {node}_late find v({node}) at={LATE:.6e}"]
    for supply in (f"vsr{k}", f"vsb{k}"):
        lines += [f".meas tran {supply}_idle avg i({supply}) from={IDLE_FROM:.6e} to={HOLD:.6e}",
                  f".meas tran {supply}_run avg i({supply}) from={EARLY:.6e} to={LATE:.6e}"]
    return lines


def body(trims):
    lines = [
        "* figures come from the schematic netlists, with estimated wire loads",
        f".include {Path.cwd()}/benches/lib/reference.sp",
        "vdda vdda 0 {vdd}",
        "vddl vddl 0 {vddl}",
        f"vcolumn column 0 {COLUMN_LEVEL}",
        "",
        "* 1.2 V controls",
        control("shs", [IDLE_FROM], high=True),
        control("rrst", [HOLD], high=True),
        control("shr", [SHR_OPEN], high=True),
        control("step", [SHR_OPEN, RUN_START]),
        control("run", [RUN_START, RUN_END]),
        "rshs shs_in ashs 200",
        "xlsshs vdda vddl ashs shs 0 lsup",
        "",
        "* static levels for trim bits and PDA",
        "rhi vddl ahi 200",
        "xlshi vdda vddl ahi hi 0 lsup",
        "rlo 0 alo 200",
        "xlslo vdda vddl alo lo 0 lsup",
        "",
    ]
    for k, (slope_word, start_word) in enumerate(trims):
        lines += copy_lines(k, slope_word, start_word) + [""]
    saved = " ".join(f"v(inn{k}) v(ramp{k}) i(vsr{k}) i(vsb{k})" for k in range(len(trims)))
    lines += [f".tran 2n {STOP:.6e}", f".save {saved}"]
    return "\n".join(lines)


def simulate(name, title, trims, nominal=False):
    """Measures of each copy, keyed by its (TS, TO)."""
    values = spice.run(name, title, body(trims), nominal=nominal)
    return {trim: measure(values, k) for k, trim in enumerate(trims)}


def main():
    # slope trim at 27 C and nominal supplies
    probes = [(word, START_MID) for word in (SLOPE_LOW, SLOPE_MID, SLOPE_HIGH)]
    found = simulate("ramp_trim", "ramp: slope trim at 27 C", probes, nominal=True)
    ts_word = trim_word({word: found[(word, start)]["inn_slope"] for word, start in probes})
    spice.figure("ts_word", ts_word)

    # both trim ranges at the corner
    pedestal_probes = [(ts_word, word) for word in (START_LOW, START_MID, START_HIGH)]
    found = simulate("ramp_corner", "ramp: trim ranges at the corner", list(dict.fromkeys(probes + pedestal_probes)))
    slope = {word: found[(word, START_MID)]["inn_slope"] for word in (SLOPE_LOW, SLOPE_MID, SLOPE_HIGH)}
    spice.figure("slope_trim_low_pct", change_pct(slope[SLOPE_LOW], slope[SLOPE_MID]))
    spice.figure("slope_trim_high_pct", change_pct(slope[SLOPE_HIGH], slope[SLOPE_MID]))

    pedestal = {word: found[(ts_word, word)] for word in (START_LOW, START_MID, START_HIGH)}
    middle = pedestal[START_MID]["inn_pedestal"]
    spice.figure("start_trim_low_mv", pedestal[START_LOW]["inn_pedestal"] - middle)
    spice.figure("start_trim_high_mv", pedestal[START_HIGH]["inn_pedestal"] - middle)
    for word in (START_LOW, START_MID, START_HIGH):
        spice.figure(f"ped_ramp_to{word}_mv", pedestal[word]["ramp_pedestal"])
    spice.figure("slope_uv_ns", pedestal[START_MID]["inn_slope"])
    spice.figure("idd_rampgen_ua", max(copy["idd_rampgen"] for copy in found.values()))
    spice.figure("idd_bias_ua", max(copy["idd_bias"] for copy in found.values()))


if __name__ == "__main__":
    main()
