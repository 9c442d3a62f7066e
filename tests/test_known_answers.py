"""Known answers for the INL end points, the ideal code, the trim's command line and the model's parameter file."""

import dataclasses
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from benches import conversion
from benches.model import blocks, icarus, inl, linearity

ROOT = Path(__file__).resolve().parents[1]
LSB = 0.4 / 1024          # typed in here, so that a wrong LSB in the code under test shows


# INL end points

def _sweep(bow_lsb=0.8, offset=32.5, sign=1):
    """An ideal converter with a half-sine bow of BOW_LSB codes, swept as the inl bench sweeps."""
    results = []
    for step in inl.SWEEP:
        codes = offset + step + bow_lsb * math.sin(math.pi * step / 1024)
        results.append(icarus.Result(sign * step * LSB, math.floor(codes), False, math.floor(codes), False,
                                     codes * 5.0, codes * 5.0))
    return results


def _peak(results):
    low, high, _ = inl.end_points(results)
    rising = [result for result in results if result.crossing_ns >= 0]
    levels = linearity.transitions([r.dv * 1e3 for r in rising], [r.crossing_ns for r in rising], inl.PERIOD_NS)
    return low, high, linearity.peak(linearity.inl(levels, low, high))


def test_inl_end_points_known_answer():
    # codes 32 at zero input and 1056 at full scale; the bow peaks mid-range at 0.8 LSB
    low, high, (worst, code) = _peak(_sweep())
    assert (low, high) == (33, 1056)
    assert worst == pytest.approx(0.8, abs=0.01)
    assert abs(code - 544) <= 2
    assert _peak(_sweep(bow_lsb=0.0))[2][0] == pytest.approx(0.0, abs=1e-9)


def test_inl_end_points_follow_the_offset():
    low, high, (worst, _) = _peak(_sweep(offset=40.5))
    assert (low, high) == (41, 1064)
    assert worst == pytest.approx(0.8, abs=0.01)


def test_inl_end_points_swapped_reset_and_signal_fail():
    with pytest.raises(ValueError, match="1024 LSB"):
        inl.end_points(_sweep(sign=-1))


def test_inl_end_points_on_another_lsb_fail():
    doubled = [dataclasses.replace(r, dv=r.dv * 2) for r in _sweep()]
    with pytest.raises(ValueError, match="not about 1024"):
        inl.end_points(doubled)
    halved = [dataclasses.replace(r, dv=r.dv / 2) for r in _sweep()]
    with pytest.raises(ValueError, match="grid"):
        inl.end_points(halved)
    # codes that count at half the rate, as a counter on a doubled LSB would
    with pytest.raises(ValueError, match="not about 1024"):
        inl.end_points([dataclasses.replace(r, code=32 + (r.code - 32) // 2) for r in _sweep()])


def test_inl_end_points_missing_or_garbled_fail():
    results = _sweep()
    with pytest.raises(ValueError, match="1024 LSB"):
        inl.end_points([r for r in results if round(r.dv / LSB) != 1024])
    with pytest.raises(ValueError, match="0 LSB"):
        inl.end_points([r for r in results if round(r.dv / LSB) != 0])
    garbled = list(results)
    garbled[5] = dataclasses.replace(garbled[5], dv=garbled[5].dv + LSB / 3)
    with pytest.raises(ValueError, match="grid"):
        inl.end_points(garbled)
    overflowed = list(results)
    top = next(index for index, r in enumerate(results) if round(r.dv / LSB) == 1024)
    overflowed[top] = icarus.Result(results[top].dv, 1087, True, 1087, True, -1.0, results[top].model_ns)
    with pytest.raises(ValueError, match="overflowed"):
        inl.end_points(overflowed)
    with pytest.raises(ValueError):
        inl.end_points([])


# the channel bench's ideal code

def test_ideal_code_known_answer():
    # 100 mV between the sampled levels is 256 LSB above the zero code
    result = conversion.Result(code=288, overflow=False, run_start=0.0, signal=1.3, reset=1.4)
    assert result.ideal == pytest.approx(288.0, abs=1e-9)
    assert conversion.Result(0, False, 0.0, signal=1.4, reset=1.4).ideal == pytest.approx(32.0)


def test_ideal_code_swapped_levels_read_otherwise():
    swapped = conversion.Result(code=288, overflow=False, run_start=0.0, signal=1.4, reset=1.3)
    assert swapped.ideal == pytest.approx(-224.0)


@pytest.mark.parametrize("signal, reset", [(None, 1.4), (1.3, None), ("1.3", 1.4)])
def test_ideal_code_missing_level_fails(signal, reset):
    with pytest.raises(TypeError):
        conversion.Result(0, False, 0.0, signal=signal, reset=reset).ideal


@pytest.mark.xfail(strict=True, reason="miss in benches/conversion.py: Result.ideal returns nan for a sampled level "
                                       "of nan (a failed measure) instead of raising")
def test_ideal_code_garbled_level_fails():
    with pytest.raises((TypeError, ValueError)):
        conversion.Result(0, False, 0.0, signal=math.nan, reset=1.4).ideal


# python3 -m trim

def _trim(*arguments):
    return subprocess.run([sys.executable, "-m", "trim", *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=60)


def test_trim_command_known_answer():
    # the tt die of the agree bench: 796 codes for 300 mV at TS = 32 need 161.7 units
    done = _trim("52", "848")
    assert (done.returncode, done.stdout, done.stderr) == (0, "ts = 38\nto = 14\n", "")
    # 10 % slow, offset of 10 codes at TO = 24
    assert _trim("61", "914").stdout == "ts = 49\nto = 11\n"


def test_trim_command_swapped_codes_fail():
    done = _trim("848", "52")
    assert done.returncode == 1 and done.stdout == "" and "not above" in done.stderr


@pytest.mark.parametrize("arguments", [(), ("52",), ("52", "848", "900")])
def test_trim_command_wrong_count_fails(arguments):
    done = _trim(*arguments)
    assert done.returncode == 2 and done.stdout == "" and "usage" in done.stderr


@pytest.mark.parametrize("arguments", [("52x", "848"), ("", "848"), ("52", "8 48"), ("-3", "848"), ("52", "848.0"),
                                       ("52", "1087"), ("²", "848"), ("５２", "848")])
def test_trim_command_garbled_codes_fail(arguments):
    done = _trim(*arguments)
    assert done.returncode == 1 and done.stdout == "" and done.stderr.startswith("trim: ")


# the model's parameter file

FIXED = {"slope_unit_uv_ns": 0.5, "pedestal_base_periods": 0.4, "pedestal_step_periods": 2.1,
         "comparator_offset_mv": 0.5, "comparator_delay_ns": 6.0}
LEVELS = {0: (1.0, 0.2, 0.0), 100: (1.1, 0.3, -0.1), 300: (1.3, 0.5, 0.2), 400: (1.5, 0.6, 0.0)}


def _parameters():
    found = dict(FIXED)
    for level, (store, kick, bow) in LEVELS.items():
        found.update({f"store_{level}_mv": store, f"kick_{level}_mv": kick, f"bow_{level}_mv": bow})
    return found


def _model_crossing_ns(dv_mv, ts=32, to=16):
    # the model's equations by hand: INN falls through INP at S t0 = dV + store + P - kick + bow
    points = sorted(LEVELS)
    k = 0
    while k < len(points) - 2 and dv_mv > points[k + 1]:
        k += 1
    share = (dv_mv - points[k]) / (points[k + 1] - points[k])
    store, kick, bow = (low + share * (high - low) for low, high in zip(LEVELS[points[k]], LEVELS[points[k + 1]]))
    slope = FIXED["slope_unit_uv_ns"] * 1e-3 * (124 + ts)
    pedestal = slope * 5 * (FIXED["pedestal_base_periods"] + FIXED["pedestal_step_periods"] * to)
    return ((dv_mv + store + pedestal - kick + bow) + FIXED["comparator_offset_mv"]) / slope + FIXED["comparator_delay_ns"]


def _convert(tmp_path, parameters, lines):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not on PATH")
    image = tmp_path / "model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "model_top", *[str(ROOT / s) for s in icarus.SOURCES]],
                   check=True, cwd=ROOT)
    listing = tmp_path / "list"
    listing.write_text(lines)
    return subprocess.run(["vvp", "-n", str(image), f"+model_params={parameters}", f"+conversions={listing}"],
                          capture_output=True, text=True)


def test_writer_round_trip_known_answer(tmp_path):
    path = tmp_path / "model.params"
    blocks.write(_parameters(), path, "tt")
    read = {}
    for line in path.read_text().splitlines():
        if not line.startswith("#"):
            name, value = line.split(" = ")
            read[name] = float(value)
    assert read == pytest.approx(_parameters(), rel=1e-9)
    assert list(read)[:5] == list(FIXED)

    # 250 mV lies between the levels at 100 and 300 mV; reset 1.4 V, signal 250 mV below it
    done = _convert(tmp_path, path, "0 1.4 0.25 32 16 1088\n0 1.4 0.05 20 3 1088\n")
    results = icarus.parse(done.stdout, 2)
    assert results[0].model_ns == pytest.approx(_model_crossing_ns(250), abs=1e-3)
    assert results[1].model_ns == pytest.approx(_model_crossing_ns(50, ts=20, to=3), abs=1e-3)
    assert results[0].code == math.floor(_model_crossing_ns(250) / 5)


def test_model_reads_levels_in_any_order(tmp_path):
    path = tmp_path / "model.params"
    blocks.write(_parameters(), path, "tt")
    lines = path.read_text().splitlines()
    shuffled = tmp_path / "shuffled.params"
    shuffled.write_text("\n".join([lines[0]] + sorted(lines[1:], reverse=True)) + "\n")
    one = icarus.parse(_convert(tmp_path, path, "0 1.4 0.25 32 16 1088\n").stdout, 1)
    other = icarus.parse(_convert(tmp_path, shuffled, "0 1.4 0.25 32 16 1088\n").stdout, 1)
    assert one == other


def test_writer_swapped_terms_read_otherwise(tmp_path):
    # store and kick enter the crossing with opposite signs, so swapping them moves it
    swapped = _parameters()
    for level in LEVELS:
        swapped[f"store_{level}_mv"], swapped[f"kick_{level}_mv"] = swapped[f"kick_{level}_mv"], swapped[f"store_{level}_mv"]
    path = tmp_path / "swapped.params"
    blocks.write(swapped, path, "tt")
    results = icarus.parse(_convert(tmp_path, path, "0 1.4 0.25 32 16 1088\n").stdout, 1)
    assert results[0].model_ns != pytest.approx(_model_crossing_ns(250), abs=0.1)


@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("comparator_delay_ns"), "comparator_delay_ns"),
    (lambda p: p.pop("kick_300_mv"), "kick_300_mv"),
    (lambda p: p.update(store_300_mv=math.nan), "finite"),
    (lambda p: p.update(bow_100_mv="0.1"), "finite"),
    (lambda p: p.update(bow_100_mv=None), "finite"),
    (lambda p: p.update(slope_unit_uv_ns=-0.5), "positive"),
    (lambda p: p.update(step_100_mv=0.1), "unknown"),
    (lambda p: p.update(store_x_mv=0.1), "unknown"),
    (lambda p: [p.pop(f"{t}_{level}_mv") for t in ("store", "kick", "bow") for level in (100, 300, 400)], "two or more"),
])
def test_writer_refuses_missing_or_garbled(tmp_path, change, message):
    found = _parameters()
    change(found)
    path = tmp_path / "model.params"
    with pytest.raises(ValueError, match=message):
        blocks.write(found, path, "tt")
    assert not path.exists()


@pytest.mark.parametrize("line, message", [
    ("store_250_mv = 1.0", "kick_250_mv is missing"),
    ("store_100_mv = 1.0", "given twice"),
    ("store_1e2_mv = 1.0", "unknown parameter"),
    ("store__mv = 1.0", "unknown parameter"),
    ("bow_100_mv = 0.1 mV", "unread line"),
])
def test_model_refuses_a_bad_line(tmp_path, line, message):
    path = tmp_path / "model.params"
    blocks.write(_parameters(), path, "tt")
    path.write_text(path.read_text() + line + "\n")
    done = _convert(tmp_path, path, "0 1.4 0.25 32 16 1088\n")
    assert done.returncode != 0 and message in done.stdout


# INL of a model that does not reach full scale

def _short(first_overflow):
    """The ideal sweep, with every conversion from FIRST_OVERFLOW LSB on read as an overflow."""
    return [dataclasses.replace(r, code=1087, overflow=True, crossing_ns=-1.0)
            if round(r.dv / LSB) >= first_overflow else r for r in _sweep(bow_lsb=0.0)]


def test_unconverted_finds_the_overflows_within_the_range():
    assert inl.unconverted(_sweep()) == []
    failed = inl.unconverted(_short(1000))
    assert [round(r.dv / LSB) for r in failed] == list(range(1000, 1025))


def test_overflow_inl_known_answer():
    # zero reads 32; 1000 LSB should read 1032 and reads 1087
    assert inl.overflow_inl(_short(1000)) == (55.0, 1000)
    assert inl.overflow_inl(_short(1024)) == (31.0, 1024)


def test_overflow_inl_of_a_whole_sweep_is_its_error():
    results = _sweep(bow_lsb=0.0)
    results[300] = dataclasses.replace(results[300], code=results[300].code + 3)
    assert inl.overflow_inl(results) == (3.0, round(results[300].dv / LSB))


def test_overflow_inl_needs_zero_and_every_step():
    with pytest.raises(ValueError, match="zero input"):
        inl.overflow_inl(_short(0))
    with pytest.raises(ValueError, match="no conversion"):
        inl.overflow_inl([r for r in _short(1000) if round(r.dv / LSB) != 512])
