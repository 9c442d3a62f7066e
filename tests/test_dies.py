import pytest

from benches.sweeps import dies

LOG = """* trim: the logic ran ahead of a rejected analog step 11 times
trim_code_0mv = 64
ts_word = 61
to_word = 9
code = 36
"""


def test_figures_read_and_garbled_value_fails():
    assert dies.figures(LOG) == {"trim_code_0mv": 64, "ts_word": 61, "to_word": 9, "code": 36}
    with pytest.raises(dies.ReportError, match="not a number"):
        dies.figures("code = nan-ish\n")


def test_flags_at_both_ends_and_on_missed_rows():
    assert dies.flags({"ts_word": 32, "to_word": 16, "code": 32, "gain_error_pct": 0.2}) == []
    assert len(dies.flags({"ts_word": 56, "to_word": 7})) == 2
    assert len(dies.flags({"ts_word": 7, "to_word": 24})) == 2
    assert dies.flags({"ts_word": 8, "to_word": 23}) == []
    assert dies.flags({"ts_word": 55, "to_word": 8}) == []
    assert dies.flags({"code": 29}) and dies.flags({"code": 35})
    assert dies.flags({"code": 30}) == [] and dies.flags({"code": 34}) == []
    assert dies.flags({"code": 32, "code_dark": 35}) == ["dark-pixel code 35 outside 30 to 34"]
    assert dies.flags({"code": 35, "code_dark": 32}) == ["zero code 35 outside 30 to 34"]
    assert dies.flags({"code_dark": 29}) and not dies.flags({"code_dark": 34})
    assert dies.flags({"gain_error_pct": -1.6}) and dies.flags({"gain_error_pct": 1.6})
    assert not dies.flags({"gain_error_pct": 1.4})


def test_runs_from_folders(tmp_path):
    run = tmp_path / "spec" / "zero" / "tt_sample_3"
    run.mkdir(parents=True)
    (run / "command.log").write_text(LOG)
    (tmp_path / "spec" / "zero" / "tt").mkdir()
    found = dies.runs(tmp_path)
    assert [(bench, name) for bench, name, _ in found] == [("zero", "tt_sample_3")]


def test_missing_or_empty_runs_fail(tmp_path):
    with pytest.raises(dies.ReportError, match="missing"):
        dies.runs(tmp_path)
    run = tmp_path / "spec" / "zero" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("ngspice exit 1\n")
    with pytest.raises(dies.ReportError, match="no figures"):
        dies.runs(tmp_path)
