import pytest

from benches import spice
from benches.comparator.kick import crossing, kick_fc, measure, read_table


def waveform(step_v, slope_v_per_s=4e3, decision=900e-9, settle=10e-9):
    """Store voltage on a slope, with a step that settles after the decision, and OUT rising there."""
    time = [index * 0.5e-9 for index in range(2400)]
    store = []
    out = []
    for t in time:
        value = slope_v_per_s * t
        if t > decision:
            value += step_v * min(1.0, (t - decision) / settle)
        store.append(value)
        out.append(1.2 if t > decision else 0.0)
    return time, store, out


def test_step_on_a_slope_reads_as_charge():
    time, store, _ = waveform(20e-6)
    assert kick_fc(time, store, 900e-9) == pytest.approx(0.020, abs=0.0005)
    time, store, _ = waveform(-40e-6, slope_v_per_s=-4e3)
    assert kick_fc(time, store, 900e-9) == pytest.approx(-0.040, abs=0.0005)


def test_a_bare_slope_is_no_kick():
    time, store, _ = waveform(0.0, slope_v_per_s=78e3)
    assert kick_fc(time, store, 900e-9) == pytest.approx(0.0, abs=1e-6)


def test_decision_is_the_rising_edge_after_the_start():
    time = [index * 1e-9 for index in range(100)]
    out = [1.2 if 10 <= index < 20 or index >= 60 else 0.0 for index in range(100)]
    assert crossing(time, out, 0.6, 30e-9) == pytest.approx(59.5e-9)
    with pytest.raises(spice.SimulationError):
        crossing(time, [0.0] * 100, 0.6, 0.0)


def test_both_ends_measured_in_either_order(tmp_path):
    time, small, out = waveform(10e-6)
    _, large, _ = waveform(-30e-6)
    lines = ["time store_lo out_lo store_hi out_hi"]
    lines += [f"{t:.6e} {a:.9e} {o} {b:.9e} {o}" for t, a, b, o in zip(time, small, large, out)]
    path = tmp_path / "kick.dat"
    path.write_text("\n".join(lines) + "\n")
    kicks = measure(read_table(path), 1.2, 700e-9)
    assert kicks["lo"] == pytest.approx(0.010, abs=0.0005)
    assert kicks["hi"] == pytest.approx(-0.030, abs=0.0005)
    lines = ["time store_hi out_hi store_lo out_lo"] + lines[1:]
    path.write_text("\n".join(lines) + "\n")
    kicks = measure(read_table(path), 1.2, 700e-9)
    assert kicks["hi"] == pytest.approx(0.010, abs=0.0005)
    assert kicks["lo"] == pytest.approx(-0.030, abs=0.0005)


def test_missing_or_garbled_waveform_fails(tmp_path):
    path = tmp_path / "kick.dat"
    with pytest.raises(FileNotFoundError):
        read_table(path)
    path.write_text("time store_lo out_lo\n1e-9 0.1\n")
    with pytest.raises(spice.SimulationError):
        read_table(path)
    path.write_text("time store_lo out_lo\n" + "1e-9 0.1 nan?\n" * 20)
    with pytest.raises(spice.SimulationError):
        read_table(path)
    path.write_text("time store_lo out_lo\n" + "".join(f"{i}e-9 0 0\n" for i in range(20)))
    with pytest.raises(spice.SimulationError):
        measure(read_table(path), 1.2, 0.0)


def test_fit_window_outside_the_waveform_fails():
    time, store, _ = waveform(20e-6)
    with pytest.raises(spice.SimulationError):
        kick_fc(time, store, 1190e-9)
