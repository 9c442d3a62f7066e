"""The datasheet table's reading of a run folder."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc" / "plots"))
import corners  # noqa: E402


def corner(run, bench, name, text, log="command.log"):
    folder = run / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_least_typical_greatest_in_both_orders(tmp_path):
    corner(tmp_path, "active", "ff_hot", "vgs_max_hvn_v = 3.53\nvds_max_hvn_v = 3.40\n")
    corner(tmp_path, "active", "ss_cold", "vgs_max_hvn_v = 3.10\nvds_max_hvn_v = 3.22\n")
    corner(tmp_path, "active", "tt", "vgs_max_hvn_v = 3.37\nvds_max_hvn_v = 3.38\n")
    found = corners.values(tmp_path, "active", ["vgs_max_hvn_v", "vds_max_hvn_v"])
    assert found == {"ff_hot": 3.53, "ss_cold": 3.22, "tt": 3.38}
    assert corners.spread(found) == (3.22, 3.38, 3.53)
    assert corners.spread({"a": -1.0, "b": 2.0}) == (-1.0, None, 2.0)
    assert corners.spread({"b": 2.0, "a": -1.0}) == (-1.0, None, 2.0)


def test_deck_printout_is_read(tmp_path):
    corner(tmp_path, "noise", "tt", "vn_uv = 1.8812247122e+02\nvn_zero_uv = 1.56e+02\n", log="run.log")
    assert corners.values(tmp_path, "noise", ["vn_uv"]) == {"tt": pytest.approx(188.12247122)}


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        corners.values(tmp_path, "gain", ["gain_error_pct"])
    corner(tmp_path, "gain", "tt_temp_0_vdd_3.15", "* no figures here\n")
    with pytest.raises(ValueError):
        corners.values(tmp_path, "gain", ["gain_error_pct"])
    corner(tmp_path, "zero", "tt_sample_1", "code = 31\n")
    with pytest.raises(ValueError):
        corners.values(tmp_path, "zero", ["crossing_t"])
    (tmp_path / "spec" / "ramp" / "tt").mkdir(parents=True)
    with pytest.raises(FileNotFoundError):
        corners.values(tmp_path, "ramp", ["slope_trimmed_uv_ns"])
