"""The logic's image is linked into the run folder by decks that run in parallel threads."""

import concurrent.futures
import os

import pytest

from benches import conversion, spice


def test_link_from_many_threads(tmp_path, monkeypatch):
    image = tmp_path / "build" / "logic" / "cosim.vvp"
    image.parent.mkdir(parents=True)
    image.write_text("image")
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    with concurrent.futures.ThreadPoolExecutor(16) as pool:
        names = list(pool.map(lambda _: conversion._vvp(), range(200)))
    assert set(names) == {"./cosim.vvp"}
    assert os.readlink(run / "cosim.vvp") == str(image)
    assert sorted(path.name for path in run.iterdir()) == ["cosim.vvp"]


def test_missing_image_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        conversion._vvp()


def _plan(count):
    return conversion.Plan([conversion.Conversion(0.0, 128) for _ in range(count)])


def test_top_holds_eight_run_lengths():
    assert conversion.top_conversions() == 8
    assert len([line for line in conversion.body_lines(_plan(8)) if "_trun when" in line]) == 8


def test_plan_longer_than_the_top_fails():
    with pytest.raises(ValueError, match="9 conversions"):
        conversion.body_lines(_plan(9))
    with pytest.raises(ValueError):
        conversion.check_count(_plan(12))


def test_unreadable_top_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        conversion.top_conversions(tmp_path / "missing.sv")
    garbled = tmp_path / "top.sv"
    garbled.write_text("localparam int CONVERSIONS = ;\n")
    with pytest.raises(spice.SimulationError):
        conversion.check_count(_plan(1), garbled)
    twice = tmp_path / "twice.sv"
    twice.write_text("localparam int CONVERSIONS = 8;\nlocalparam int CONVERSIONS = 16;\n")
    with pytest.raises(spice.SimulationError):
        conversion.top_conversions(twice)


# the second step cap after a timestep stop
def _simulate(monkeypatch, outcomes, folder):
    decks = []

    def run(name, title, body, nominal=False, condition=None):
        decks.append(body)
        (folder / f"{name}.log").write_text(f"run {len(decks)}\n")
        outcome = outcomes[len(decks) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        return outcome

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "folder", lambda: folder)
    monkeypatch.setattr(conversion, "_vvp", lambda: "./cosim.vvp")
    return decks, conversion.simulate("gain", _plan(1), "", (), False, None)


def _cap(deck):
    return next(line for line in deck.splitlines() if line.startswith(".tran ")).split()[1]


def test_timestep_stop_runs_again_at_half_the_cap(monkeypatch, tmp_path, capsys):
    decks, values = _simulate(monkeypatch, [spice.TimestepError("timestep too small"), {"done": 1.0}], tmp_path)
    assert values == {"done": 1.0}
    assert [_cap(deck) for deck in decks] == ["5e-09", "2.5e-09"]
    assert (tmp_path / "gain_stopped.log").read_text() == "run 1\n"
    assert (tmp_path / "gain.log").read_text() == "run 2\n"
    assert "gain_stopped.log" in capsys.readouterr().out


def test_first_run_that_passes_is_not_repeated(monkeypatch, tmp_path):
    decks, _ = _simulate(monkeypatch, [{"done": 1.0}], tmp_path)
    assert [_cap(deck) for deck in decks] == ["5e-09"]


def test_second_timestep_stop_fails(monkeypatch, tmp_path):
    with pytest.raises(spice.TimestepError):
        _simulate(monkeypatch, [spice.TimestepError("first"), spice.TimestepError("second")], tmp_path)


def test_other_failures_are_not_repeated(monkeypatch, tmp_path):
    with pytest.raises(spice.SimulationError, match="singular"):
        _simulate(monkeypatch, [spice.SimulationError("singular matrix"), {"done": 1.0}], tmp_path)


def test_pixel_levels_are_read_before_the_channel_moves_the_column():
    # the signal as SHS opens, the reset level as RRST opens (one period before SHR), once a conversion
    plan = conversion.Plan([conversion.Conversion(None, 128), conversion.Conversion(None, 1088)])
    lines = conversion.body_lines(plan)
    assert "c0_vsig find v(xch.inp) when v(shs)={vddl/2} fall=1" in " ".join(lines)
    assert "c1_vrst find v(xch.inn) when v(rrst)={vddl/2} fall=2" in " ".join(lines)
    assert "v(rrst)" in next(line for line in lines if line.startswith(".save"))
    before = next(line for line in lines if line.startswith(".meas tran c1_vrst_before"))
    assert float(before.split("at=")[1]) == pytest.approx(plan.starts()[0][1] + (2.5 + 598) * 5e-9)
    assert not [line for line in conversion.body_lines(_plan(2)) if "_vrst" in line or "_vsig" in line]


def _values(plan, vddl, **levels):
    values = {f"c{index}_{node}": 0.0 for index in range(len(plan.conversions)) for node in conversion.CODE + ["ovf"]}
    values.update({f"c{index}_trun": plan.run_start(index) for index in range(len(plan.conversions))})
    values.update({f"c{index}_tcmp": plan.run_start(index) + 100e-9 for index in range(len(plan.conversions))})
    values.update(levels)
    return values


def test_pixel_reset_level_carried_along_the_column_slope():
    # a column falling 0.5 mV a period reads 0.5 mV lower at SHR than as RRST opens
    plan = conversion.Plan([conversion.Conversion(None, 128)])
    (result,) = conversion.codes(plan, _values(plan, 1.2, c0_vsig=0.8, c0_vrst=1.0600, c0_vrst_before=1.0605), 1.2)
    assert result.reset == pytest.approx(1.0595)
    assert result.ideal == pytest.approx(32 + 0.2595 / (0.4 / 1024))
    # a level kicked after RRST opens does not enter: the reading as RRST opens is taken flat
    (flat,) = conversion.codes(plan, _values(plan, 1.2, c0_vsig=0.8, c0_vrst=1.06, c0_vrst_before=1.06), 1.2)
    assert flat.reset == pytest.approx(1.06)


def test_pixel_levels_missing_fail():
    plan = conversion.Plan([conversion.Conversion(None, 128)])
    with pytest.raises(KeyError):
        conversion.codes(plan, _values(plan, 1.2, c0_vsig=0.8, c0_vrst=1.06), 1.2)


# the benches' phase lengths against the sequencer's RTL
def test_phases_follow_the_sequencer():
    assert conversion.sequencer_phases() == conversion.PHASES
    assert conversion.BEFORE_RUN == 620 and conversion.RESET_OPEN == 599
    conversion.check_phases()


def test_other_phases_or_unreadable_sequencer_fail(tmp_path):
    text = conversion.SEQUENCER.read_text()
    longer = tmp_path / "longer.sv"
    longer.write_text(text.replace("SHS_CYCLES   = 11'd150", "SHS_CYCLES   = 11'd151"))
    assert conversion.sequencer_phases(longer)["shs"] == 151
    with pytest.raises(spice.SimulationError, match="differ"):
        conversion.check_phases(longer)
    garbled = tmp_path / "garbled.sv"
    garbled.write_text(text.replace("STEP_CYCLES  = 11'd20", "STEP_CYCLES  = 11'd"))
    with pytest.raises(spice.SimulationError, match="STEP_CYCLES"):
        conversion.sequencer_phases(garbled)
    with pytest.raises(spice.SimulationError):
        conversion.sequencer_phases(tmp_path / "missing.sv")
