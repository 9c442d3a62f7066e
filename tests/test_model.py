import math
import tomllib
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import conversion, spice
from benches.model import agree, blocks, icarus, linearity

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "model_example.params"
TRUTH = {"slope_unit_uv_ns": 0.48, "pedestal_base_periods": 0.6, "pedestal_step_periods": 2.06,
         "comparator_offset_mv": 0.3, "comparator_delay_ns": 14.0}
STORE = {0: -0.3, 25: -1.9, 50: -3.4, 75: -4.7, 110: -6.5, 150: -8.0, 200: -9.1, 275: -10.1, 400: -11.0}
KICK = {0: -0.4, 25: -1.5, 50: -2.7, 75: -3.8, 110: -5.1, 150: -6.1, 200: -6.8, 275: -7.3, 400: -7.8}
BOW = {0: 0.05, 25: 0.0, 50: -0.05, 75: -0.1, 110: -0.2, 150: -0.3, 200: -0.5, 275: -0.9, 400: -1.6}


def _measures(truth=TRUTH, store=STORE, kick=KICK, bow=BOW):
    """Front measures that follow the model's own equations exactly."""
    values = {}
    lead = (blocks.ANCHOR - blocks.RUN_EDGE) * 1e9
    for deck in blocks.DECKS.values():
        for front in deck:
            slope = truth["slope_unit_uv_ns"] * 1e-3 * (blocks.SLOPE_BASE + front.ts)
            pedestal = slope * 5 * (truth["pedestal_base_periods"] + truth["pedestal_step_periods"] * front.to)
            point = front.dv_mv
            zero = point + store[point] + pedestal - kick[point] + bow[point]
            inp = 1.3 - point * 1e-3
            inn = inp + (point + store[point] + pedestal - slope * lead) * 1e-3
            t0 = blocks.RUN_EDGE + zero / slope * 1e-9
            values.update({
                f"{front.name}_inn_a": inn, f"{front.name}_inp_a": inp,
                f"{front.name}_inn_w1": inn - slope * (blocks.WINDOW[0] - blocks.ANCHOR) * 1e6,
                f"{front.name}_inn_w2": inn - slope * (blocks.WINDOW[1] - blocks.ANCHOR) * 1e6,
                f"{front.name}_t0": t0, f"{front.name}_inp_0": inp + kick[point] * 1e-3,
                f"{front.name}_tout": t0 + (truth["comparator_offset_mv"] / slope + truth["comparator_delay_ns"]) * 1e-9,
            })
    return values


def test_parameters_known_answer():
    found, checks = blocks.parameters(_measures())
    for name, value in TRUTH.items():
        assert found[name] == pytest.approx(value, rel=1e-6), name
    for point in blocks.POINTS_MV:
        assert found[f"store_{point}_mv"] == pytest.approx(STORE[point], abs=1e-6)
        assert found[f"kick_{point}_mv"] == pytest.approx(KICK[point], abs=1e-6)
        assert found[f"bow_{point}_mv"] == pytest.approx(BOW[point], abs=1e-6)
    assert checks["slope_fit_pct"] == pytest.approx(0, abs=1e-9)


def test_fronts_follow_the_sequencer():
    # SEL 200 T and SHS 150 T come before the opening of SHS in the conversion decks
    assert round((blocks.COLUMN_STEP[0] - blocks.SHS_OPEN) / blocks.PERIOD) == 50
    assert round((blocks.SHR_OPEN - blocks.SHS_OPEN) / blocks.PERIOD) == 250
    assert round((blocks.RUN_START - blocks.SHS_OPEN) / blocks.PERIOD) == conversion.BEFORE_RUN - 350
    assert round((blocks.SHR_OPEN - blocks.RRST_OPEN) / blocks.PERIOD) == 1
    deck = blocks.body(blocks.DECKS["levels"], 1.394)
    assert "colload" in deck and "pixel3t" in deck and " 20k" not in deck
    assert blocks.control("tinj", [blocks.SHR_OPEN], high=True) in deck


def test_pedestal_from_inp_at_the_crossing():
    # INP at the anchor rises with the pedestal while INP at the crossing stays put, as the
    # input pair's gate charge does: the pedestal step must follow the crossing.
    values = _measures()
    for deck in blocks.DECKS.values():
        for front in deck:
            values[f"{front.name}_inp_a"] += 0.03e-3 * (front.to - 16)
    found, _ = blocks.parameters(values)
    assert found["pedestal_step_periods"] == pytest.approx(TRUTH["pedestal_step_periods"], rel=1e-6)
    assert found["pedestal_base_periods"] == pytest.approx(TRUTH["pedestal_base_periods"], rel=1e-6)
    larger = blocks.parameters(_measures({**TRUTH, "pedestal_step_periods": 4.12}))[0]
    assert larger["pedestal_step_periods"] == pytest.approx(4.12, rel=1e-6)


def test_parameters_other_slope_and_swapped_window():
    steeper = blocks.parameters(_measures({**TRUTH, "slope_unit_uv_ns": 0.55}))[0]
    assert steeper["slope_unit_uv_ns"] == pytest.approx(0.55, rel=1e-6)
    values = _measures()
    values["l75_inn_w1"], values["l75_inn_w2"] = values["l75_inn_w2"], values["l75_inn_w1"]
    with pytest.raises(spice.SimulationError, match="does not fall"):
        blocks.parameters(values)


def test_parameters_missing_measure_or_early_crossing_fails():
    values = _measures()
    del values["p31_tout"]
    with pytest.raises(spice.SimulationError, match="p31"):
        blocks.parameters(values)
    values = _measures()
    values["l150_t0"] = blocks.WINDOW[1] - 1e-9
    with pytest.raises(spice.SimulationError, match="inside its slope window"):
        blocks.parameters(values)


def test_transitions_known_answer():
    dvs = [float(step) for step in range(0, 11)]
    crossings = [10 * dv + 3 for dv in dvs]
    found = linearity.transitions(dvs, crossings, 5.0)
    assert min(found) == 1 and max(found) == 20
    for code, level in found.items():
        assert level == pytest.approx((5 * code - 3) / 10)


def test_transitions_bad_input_fails():
    with pytest.raises(ValueError, match="does not rise"):
        linearity.transitions([0.0, 1.0, 2.0], [3.0, 2.0, 1.0], 5.0)
    with pytest.raises(ValueError, match="finite"):
        linearity.transitions([0.0, 1.0], [3.0, math.nan], 5.0)
    with pytest.raises(ValueError, match="finite"):
        linearity.transitions([0.0, "1"], [3.0, 4.0], 5.0)
    with pytest.raises(ValueError):
        linearity.transitions([0.0], [3.0], 5.0)


def test_inl_end_point_line():
    levels = {code: 2.0 * code + 1.0 for code in range(10, 21)}
    assert max(abs(value) for value in linearity.inl(levels, 10, 20).values()) == pytest.approx(0)
    levels[15] += 1.4                         # 0.7 LSB high at code 15
    errors = linearity.inl(levels, 10, 20)
    assert errors[15] == pytest.approx(0.7)
    assert linearity.peak(errors) == (pytest.approx(0.7), 15)
    del levels[12]
    with pytest.raises(ValueError, match="12"):
        linearity.inl(levels, 10, 20)


def test_peak_either_order():
    assert linearity.peak({1: -0.8, 2: 0.5})[0] == pytest.approx(0.8)
    assert linearity.peak({1: 0.5, 2: -0.8})[0] == pytest.approx(0.8)


def test_largest_difference_either_order():
    assert agree.largest_difference([32, 1056], [33, 1059]) == 3
    assert agree.largest_difference([33, 1059], [32, 1056]) == 3
    assert agree.largest_difference([35, 1056], [32, 1057]) == 3
    with pytest.raises(ValueError):
        agree.largest_difference([32], [32, 1056])


GOOD = ("conversion 0: dv_v = 0.000000000 code = 32 ovf = 0 expected = 32 expected_ovf = 0 crossing_ns = 164.3 model_ns = 164.3\n"
        "conversions done: 1\n")


def test_parse_reads_and_refuses():
    (result,) = icarus.parse(GOOD, 1)
    assert (result.code, result.overflow, result.crossing_ns) == (32, False, pytest.approx(164.3))
    with pytest.raises(spice.SimulationError, match="ended after"):
        icarus.parse(GOOD, 2)
    with pytest.raises(spice.SimulationError, match="read"):
        icarus.parse(GOOD.replace("code = 32", "code = x"), 1)
    with pytest.raises(spice.SimulationError, match="failed"):
        icarus.parse("FATAL: model parameters: no +model_params=FILE\n" + GOOD, 1)


def test_check_refuses_a_wrong_code():
    right = icarus.Result(0.0, 32, False, 32, False, 164.3, 164.3)
    icarus.check([right])
    with pytest.raises(spice.SimulationError, match="logic read code 33"):
        icarus.check([icarus.Result(0.0, 33, False, 32, False, 164.3, 164.3)])


# the model itself in Icarus

def _run_model(tmp_path, parameters, conversions):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_top",
                    *[str(ROOT / source) for source in icarus.SOURCES]], check=True, cwd=ROOT)
    listing = tmp_path / "list"
    listing.write_text(conversions)
    return subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}", f"+conversions={listing}"],
                          capture_output=True, text=True)


def test_model_known_code(tmp_path):
    # dV = 100 mV at TS = 32, TO = 16 with the example file: crossing 1473.22 ns, so code 294
    done = _run_model(tmp_path, EXAMPLE, "0 1.4 0.1 32 16 1088\n1 1.4 0.0 32 16 1088\n0 1.4 0.5 32 16 1088\n")
    results = icarus.parse(done.stdout, 3)
    assert results[0].code == 294 and results[0].model_ns == pytest.approx(1473.222, abs=1e-3)
    assert results[1].code == results[1].expected
    assert (results[2].code, results[2].overflow) == (1087, True)
    icarus.check(results)


def test_model_refuses_bad_parameters(tmp_path):
    lines = EXAMPLE.read_text().splitlines()
    missing = tmp_path / "missing.params"
    missing.write_text("\n".join(line for line in lines if not line.startswith("kick_150_mv")) + "\n")
    done = _run_model(tmp_path, missing, "0 1.4 0.1 32 16 1088\n")
    assert done.returncode != 0 and "kick_150_mv is missing" in done.stdout
    garbled = tmp_path / "garbled.params"
    garbled.write_text("\n".join(line.replace("= 0.5", "= 0.5x") for line in lines) + "\n")
    done = _run_model(tmp_path, garbled, "0 1.4 0.1 32 16 1088\n")
    assert done.returncode != 0 and "unread line" in done.stdout
    done = _run_model(tmp_path, tmp_path / "absent.params", "0 1.4 0.1 32 16 1088\n")
    assert done.returncode != 0 and "cannot open" in done.stdout


# fit-quality figures and their bounds

def test_residual_and_knot_known_answers():
    # the line through (0, 0), (1, 1), (2, 0) is y = 1/3: the middle point lies 2/3 off it
    assert blocks.residual([0, 1, 2], [0, 1, 0]) == pytest.approx(2 / 3)
    assert blocks.residual([0, 1, 2], [0, 2, 4]) == pytest.approx(0, abs=1e-12)
    assert blocks.knot_error([0, 1, 2], [0, 1, 0]) == pytest.approx(1)
    assert blocks.knot_error([0, 1, 2], [0, -1, 0]) == pytest.approx(1)
    # the worst inner level, whichever comes first
    assert blocks.knot_error([0, 10, 20, 40], [0, 0.5, 0, 3]) == pytest.approx(4 / 3)
    assert blocks.knot_error([0, 10, 20, 40], [0, 1.5, 0, -1]) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="rise"):
        blocks.knot_error([0, 20, 10], [0, 1, 0])
    with pytest.raises(ValueError):
        blocks.knot_error([0, 10], [0, 1])


def test_knot_figure_from_the_fronts():
    # straight level terms leave no knot error; a bow 0.39 mV off the line at 110 mV is 1 LSB
    store = {point: -0.02 * point for point in STORE}
    kick = {point: -0.01 * point for point in KICK}
    bow = {point: 0.0 for point in BOW}
    assert blocks.parameters(_measures(store=store, kick=kick, bow=bow))[1]["knot_error_lsb"] == pytest.approx(0, abs=1e-6)
    bow[110] = 0.4 / 1024 * 1e3
    assert blocks.parameters(_measures(store=store, kick=kick, bow=bow))[1]["knot_error_lsb"] == pytest.approx(1.0, rel=1e-4)


def test_trim_set_leaves_out_the_middle_levels():
    found, checks = blocks.parameters(_measures(), blocks.TRIM_DECKS)
    assert "knot_error_lsb" not in checks
    assert sorted(int(name.split("_")[1]) for name in found if name.startswith("store_")) == [0, 25, 50, 75, 275, 400]
    for point in (0, 275, 400):
        assert found[f"bow_{point}_mv"] == pytest.approx(BOW[point], abs=1e-6)


def _fit_rows():
    config = tomllib.loads((ROOT / "signoff" / "bioslope.toml").read_text())
    return {row["figure"]: row for row in config["spec"] if row["figure"].startswith("inl.fit_")}


def test_every_fit_figure_has_its_row_at_every_corner():
    rows = _fit_rows()
    assert sorted(rows) == sorted(f"inl.fit_{name}" for name in blocks.FIT_FIGURES)
    for row in rows.values():
        assert "corners" not in row and "min" not in row and row["max"] > 0


def test_worst_fit_over_both_sets_either_order():
    corner = {"slope_fit_pct": 0.1, "pedestal_fit_lsb": -0.3, "pedestal_scale_fit_lsb": 0.2, "comparator_fit_ns": 0.05,
              "knot_error_lsb": 0.2}
    trim = {"slope_fit_pct": 0.4, "pedestal_fit_lsb": 0.1, "pedestal_scale_fit_lsb": 0.2, "comparator_fit_ns": 0.01}
    for sets in ([corner, trim], [trim, corner]):
        assert blocks.worst_fit(sets) == pytest.approx({"slope_fit_pct": 0.4, "pedestal_fit_lsb": 0.3,
                                                         "pedestal_scale_fit_lsb": 0.2, "comparator_fit_ns": 0.05,
                                                         "knot_error_lsb": 0.2})
    with pytest.raises(spice.SimulationError, match="knot_error_lsb"):
        blocks.worst_fit([trim])
    with pytest.raises(spice.SimulationError, match="comparator_fit_ns"):
        blocks.worst_fit([{**corner, "comparator_fit_ns": math.nan}, trim])
    with pytest.raises(spice.SimulationError, match="pedestal_fit_lsb"):
        blocks.worst_fit([corner, {name: value for name, value in trim.items() if name != "pedestal_fit_lsb"}])


def test_a_bent_pedestal_misses_its_row():
    rows = _fit_rows()
    _, straight = blocks.parameters(_measures())
    for name in blocks.FIT_FIGURES[:4]:
        assert straight[name] < rows[f"inl.fit_{name}"]["max"] / 10
    values = _measures()
    values["l75_inp_0"] -= 0.3e-3          # the middle pedestal point 0.3 mV high: 0.5 LSB off the line
    _, checks = blocks.parameters(values)
    assert checks["pedestal_fit_lsb"] > rows["inl.fit_pedestal_fit_lsb"]["max"]


def test_trim_condition_reads_the_corner(monkeypatch):
    for temp, vdd, vddl, wanted in (("27", "3.3", "1.2", True), ("85", "3.45", "1.32", False), ("27", "3.15", "1.2", False)):
        monkeypatch.setenv("SIGNOFF_TEMP", temp)
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
        monkeypatch.setenv("SIGNOFF_VDDL", vddl)
        assert blocks.trim_condition() is wanted
    monkeypatch.delenv("SIGNOFF_VDDL")
    with pytest.raises(spice.SimulationError):
        blocks.trim_condition()
