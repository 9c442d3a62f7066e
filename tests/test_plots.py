"""Readers behind the datasheet curves."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc" / "plots"))
import runs  # noqa: E402

CASES = Path(__file__).parent / "cases" / "plots"


def test_slope_and_pedestal_in_word_order():
    figures = runs.read_figures(CASES / "ramp.log")
    assert runs.slope_points(figures) == [(0, 59.8531), (1, 60.3369), (32, 75.2208), (63, 90.0969)]
    assert runs.pedestal_points(figures) == [(0, -0.640385), (16, 13.6493), (31, 26.9739)]


def test_wake_errors_keep_their_sign():
    points = runs.wake_points(CASES / "wakeup.log")
    assert points["cold"] == [(0.5, -3), (1.0, 2)]
    assert points["warm"] == [(0.0, 0)]


def test_overdrive_reads_fractional_steps():
    figures = runs.read_figures(CASES / "overdrive.log")
    assert runs.overdrive_points(figures, "hi") == [(0.5, 15.1), (10.0, 12.7)]
    assert runs.overdrive_points(figures, "lo") == [(0.5, 15.2), (100.0, 9.4)]


def test_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        runs.read_figures(tmp_path / "none.log")
    empty = tmp_path / "empty.log"
    empty.write_text("* nothing measured\n")
    with pytest.raises(ValueError):
        runs.read_figures(empty)
    garbled = tmp_path / "garbled.log"
    garbled.write_text("slope_ts0_uv_ns = 5x\n")
    with pytest.raises(ValueError):
        runs.read_figures(garbled)
    with pytest.raises(ValueError):
        runs.slope_points({"slope_ts0_uv_ns": 60.0})
    with pytest.raises(ValueError):
        runs.wake_points(empty)
    with pytest.raises(ValueError):
        runs.overdrive_points({"delay_hi_1mv_ns": 15.0}, "hi")
