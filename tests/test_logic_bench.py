import shutil
import subprocess
from pathlib import Path

import pytest

from benches.logic import bench, icarus

ROOT = Path(__file__).resolve().parents[1]

TALLY = "tally cases=188 conversions=193 overflows=89 holds=5 injects=27 aborts=21 failures={}\n"
FAIL = "fail last periods: dV 34.74 mV, TS 32, TO 16, RL 128: code 127 ovf 1 where 127..127 ovf 0\n"


def test_clean_printout():
    tally = bench.count(TALLY.format(0))
    assert (tally["failures"], tally["cases"], tally["conversions"]) == (0, 188, 193)


def test_failures_are_counted():
    assert bench.count(FAIL + FAIL + TALLY.format(2))["failures"] == 2


@pytest.mark.parametrize("text, message", [
    ("", "nothing"),
    (FAIL, "tally"),
    (TALLY.format(0) + FAIL, "tally"),
    (FAIL + TALLY.format(0), "printed"),
    (TALLY.format(1), "printed"),
    ("tally cases=188 conversions=193 failures=0\n", "tally holds"),
    (TALLY.format(0).replace("cases=188", "cases=0"), "no cases"),
    (TALLY.format(0).replace("conversions=193", "conversions=0"), "no conversions"),
    (TALLY.format(0).replace("overflows=89", "overflows=0"), "no overflows"),
    (TALLY.format(0).replace("holds=5", "holds=0"), "no holds"),
    (TALLY.format(0).replace("aborts=21", "aborts=0"), "no aborts"),
    (TALLY.format(0).replace("injects=27", "injects=0"), "no injects"),
    ("FATAL: model parameters: no +model_params=FILE\n" + TALLY.format(0), "unread"),
    (TALLY.format(0).replace("=0", "=-1"), "tally"),
])
def test_garbled_printout_fails(text, message):
    with pytest.raises(icarus.BenchError, match=message):
        bench.count(text)


def copy(tmp_path):
    for folder in ("rtl", "model"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for path in ("benches/logic/logic_tb.sv", bench.PARAMETERS, "tests/faults/counter_overflow_edge.patch"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    (tmp_path / "run").mkdir()
    return tmp_path / "run"


def test_rtl_passes(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(copy(tmp_path)))
    tally = bench.run(tmp_path)
    assert tally["failures"] == 0 and tally["conversions"] > 150


def test_planted_overflow_fault_is_caught(tmp_path, monkeypatch):
    # the crossings in the last period of a run, at RL 5, 128 and 1088
    monkeypatch.setenv("SIGNOFF_DIR", str(copy(tmp_path)))
    subprocess.run(["patch", "-s", "-p1", "-i", "tests/faults/counter_overflow_edge.patch"], cwd=tmp_path, check=True)
    assert bench.run(tmp_path)["failures"] == 4


def test_missing_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(copy(tmp_path)))
    (tmp_path / bench.PARAMETERS).unlink()
    with pytest.raises(icarus.BenchError, match="missing"):
        bench.run(tmp_path)


def test_garbled_parameters_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(copy(tmp_path)))
    path = tmp_path / bench.PARAMETERS
    path.write_text(path.read_text().replace("slope_unit_uv_ns = 0.5", "slope_unit_uv_ns = fast"))
    with pytest.raises(icarus.BenchError, match="vvp exit"):
        bench.run(tmp_path)
