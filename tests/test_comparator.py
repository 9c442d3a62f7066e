import math

import pytest

from benches import spice
from benches.comparator.drift import drifts
from benches.comparator.levels import COLUMN, body, check_table, column_levels, level_body, missing_cells
from benches.comparator.offset import read_offset, statistics


def test_column_levels_by_corner():
    assert column_levels("ss_cold") == (1.158, 0.758)
    assert column_levels("ff_hot") == (1.667, 1.267)
    for reset, full in COLUMN.values():
        assert reset - full == pytest.approx(0.4)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        column_levels("sf")
    with pytest.raises(ValueError):
        column_levels("")


def test_levels_go_to_the_right_ends(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("vin in 0 {vlow}\n")
    text = body(deck, (1.394, 0.994))
    assert ".param vhigh=1.394 vlow=0.994" in text
    deck.write_text(".param vlow=1\n")
    with pytest.raises(ValueError):
        body(deck, (1.394, 0.994))


def test_stale_table_fails_at_its_own_temperature():
    assert check_table("ff_hot", 85, (1.667, 1.267))
    assert check_table("ff_hot", 85, (1.670, 1.264))
    with pytest.raises(spice.SimulationError):
        check_table("ff_hot", 85, (1.680, 1.267))
    with pytest.raises(spice.SimulationError):
        check_table("ss_cold", 0, (1.158, 0.748))
    with pytest.raises(spice.SimulationError):
        check_table("tt", 27, (0.994, 1.394))


def test_table_is_not_judged_at_another_temperature():
    assert not check_table("ff_hot", 0, (1.59, 1.19))
    assert not check_table("tt", 85, (1.5, 1.1))
    assert not check_table("sf", 27, (1.4, 1.0))


def test_level_deck_takes_missing_blocks_from_their_schematics(tmp_path):
    cells = tmp_path / "build" / "cells"
    cells.mkdir(parents=True)
    for cell in ("pixel3t", "colload", "storage", "rampgen", "bias", "lsup"):
        (cells / f"{cell}.spice").write_text("")
    lines = missing_cells(".subckt comparator VDDA\n.ends\n.SUBCKT Bias a b\n", tmp_path)
    assert [line.rsplit("/", 1)[1] for line in lines] == [
        "pixel3t.spice", "colload.spice", "storage.spice", "rampgen.spice", "lsup.spice"]
    (cells / "lsup.spice").unlink()
    with pytest.raises(spice.SimulationError):
        missing_cells(".subckt comparator VDDA\n", tmp_path)


def test_level_deck_is_the_headroom_deck():
    text = level_body()
    assert "meas tran vcol_reset_v" in text and "vcol_full_v" in text
    assert "headroom:" not in text and not text.rstrip().endswith(".end")
    assert ".include benches/" not in text


def test_drifts_known_answer_in_either_sign():
    offsets = {27: 0.2, 0: 0.1, 85: 0.5}
    assert drifts({0: 10.0, 85: 12.5}, offsets) == (pytest.approx(2.5), pytest.approx(0.3))
    assert drifts({0: 12.5, 85: 10.0}, {27: 0.2, 0: -0.4, 85: 0.5}) == (pytest.approx(-2.5), pytest.approx(-0.6))
    with pytest.raises(KeyError):
        drifts({0: 10.0}, offsets)


def test_offset_statistics_known_answer():
    offsets = [1.0, -1.0] * 15
    count, mean, sigma, worst = statistics(offsets)
    assert count == 30
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(math.sqrt(30 / 29))
    shifted = [value + 2.0 for value in offsets]
    assert statistics(shifted)[1] == pytest.approx(2.0)
    assert statistics(shifted)[2] == pytest.approx(sigma)


def test_worst_keeps_its_sign_in_either_order():
    offsets = [0.5] * 28 + [-3.0, 2.0]
    assert statistics(offsets)[3] == -3.0
    assert statistics(list(reversed(offsets)))[3] == -3.0
    offsets = [0.5] * 28 + [3.0, -2.0]
    assert statistics(offsets)[3] == 3.0
    assert statistics(list(reversed(offsets)))[3] == 3.0


def test_too_few_dies_fail():
    with pytest.raises(ValueError):
        statistics([0.1] * 29)
    with pytest.raises(ValueError):
        statistics([])


def test_offset_log_lines():
    assert read_offset("trip = 1e-4\noffset_mv           =  -1.2345e+00\n") == pytest.approx(-1.2345)
    with pytest.raises(ValueError):
        read_offset("trip = 1e-4\n")
    with pytest.raises(ValueError):
        read_offset("offset_mv = 1\noffset_mv = 2\n")
    with pytest.raises(ValueError):
        read_offset("offset_mv = nan\n")


def test_overdrive_step_needs_a_settled_preamp():
    from benches.comparator.overdrive import delay_ns
    assert delay_ns({"delay_ns": 12.5, "out_before": 0.0, "preamp_before": -0.08}, "case") == 12.5
    with pytest.raises(spice.SimulationError):
        delay_ns({"delay_ns": 12.5, "out_before": 0.0, "preamp_before": -0.55}, "case")
    with pytest.raises(spice.SimulationError):
        delay_ns({"delay_ns": 12.5, "out_before": 0.0, "preamp_before": 0.55}, "case")
    with pytest.raises(spice.SimulationError):
        delay_ns({"delay_ns": 12.5, "out_before": 1.2, "preamp_before": 0.0}, "case")
    with pytest.raises(spice.SimulationError):
        delay_ns({"delay_ns": 12.5, "out_before": 0.0}, "case")
