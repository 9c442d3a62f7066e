import shutil
from pathlib import Path

import pytest

from benches.logic import icarus, reset

ROOT = Path(__file__).resolve().parents[1]

CLEAN = "tally checks=90 outputs=16 unknown_outputs=0\n"
TWO = ("unknown done power-up, clock unknown in reset\n"
       "unknown eq random inputs 3 in reset\n"
       "tally checks=90 outputs=16 unknown_outputs=2\n")


def test_clean_printout():
    assert reset.count(CLEAN) == (0, 90)


def test_unknown_outputs_are_counted():
    assert reset.count(TWO) == (2, 90)


@pytest.mark.parametrize("text, message", [
    ("", "nothing"),
    ("unknown done power-up in reset\n", "tally"),
    ("tally checks=90 outputs=16\n", "tally holds"),
    ("tally checks=0 outputs=16 unknown_outputs=0\n", "no checks"),
    ("tally checks=90 outputs=15 unknown_outputs=0\n", "15 outputs"),
    ("unknown done in reset\ntally checks=90 outputs=16 unknown_outputs=0\n", "printed"),
    ("tally checks=90 outputs=16 unknown_outputs=1\n", "printed"),
    ("VCD warning: something\n" + CLEAN, "unread"),
    (CLEAN + "unknown done in reset\n", "tally"),
    ("tally checks=9x outputs=16 unknown_outputs=0\n", "tally"),
])
def test_garbled_printout_fails(text, message):
    with pytest.raises(icarus.BenchError, match=message):
        reset.count(text)


def copy(tmp_path, edit=None):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    (tmp_path / "benches" / "logic").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "logic" / "reset_tb.sv", tmp_path / "benches" / "logic")
    if edit:
        path, old, new = edit
        text = (tmp_path / path).read_text()
        assert old in text
        (tmp_path / path).write_text(text.replace(old, new, 1))
    run = tmp_path / "run"
    run.mkdir()
    return run


def test_rtl_resets_every_output(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(copy(tmp_path)))
    unknown, checks = reset.run(tmp_path)
    assert unknown == 0 and checks > 0


@pytest.mark.parametrize("edit", [
    ("rtl/counter.sv", "{run_delayed, window, captured, count, code, ovf, done} <= '0;\n        end else if",
     "{run_delayed, window, captured, count, code, ovf} <= '0;\n        end else if"),
    ("rtl/sequencer.sv", "            eq          <= 1'b0;\n", ""),
    ("rtl/registers.sv", "            to     <= 5'd16;\n", ""),
    ("rtl/bioslope_logic.sv", ".cmp_sync, .code, .ovf, .done", ".cmp_sync, .code, .ovf(), .done"),
])
def test_an_unreset_output_is_caught(tmp_path, monkeypatch, edit):
    monkeypatch.setenv("SIGNOFF_DIR", str(copy(tmp_path, edit)))
    unknown, _ = reset.run(tmp_path)
    assert unknown == 1


def test_missing_testbench_fails(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(icarus.BenchError, match="missing"):
        reset.run(tmp_path)
