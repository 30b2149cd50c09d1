import math
from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError
from model import fit, simulate

CASES = Path(__file__).resolve().parent / "cases"
OMEGA = 2 * math.pi * fit.TONE
COLUMNS = ("v(copy_c)", "v(inb_c)", "v(xcore_c.hold)", "v(in_s)", "v(xcore_s.hold)")


def write_coupling(folder, gain, delay, k_sample=2.7e-3, k_cancel=2.65e-3, cancel_phase=0.0):
    t = np.arange(0, 0.95e-6, 50e-12)
    tone = 0.4 * np.sin(OMEGA * t)
    copy = 0.9 + tone
    inb = 1.65 - gain * 0.4 * np.sin(OMEGA * (t - delay))
    hold_c = 0.8 - k_cancel * gain * 0.4 * np.sin(OMEGA * (t - delay) + cancel_phase)
    in_s = 0.9 + tone
    hold_s = 0.8 + k_sample * tone - 2e3 * t
    rows = np.column_stack([t, copy, inb, hold_c, in_s, hold_s])
    header = "time " + " ".join(COLUMNS)
    np.savetxt(folder / "coupling.txt", rows, header=header, comments="")


def test_inverted_copy(tmp_path):
    write_coupling(tmp_path, 1.05, 0.4e-9)
    gates = fit.coupling(tmp_path)
    assert gates["k_sample"] == pytest.approx(2.7e-3, rel=1e-4)
    assert gates["k_cancel"] == pytest.approx(2.65e-3, rel=1e-4)
    assert gates["copy_gain"] == pytest.approx(1.05, rel=1e-4)
    assert gates["copy_delay"] == pytest.approx(0.4e-9, abs=1e-12)


def test_leading_copy_and_gate_phase(tmp_path):
    # a copy that leads, and a cancelling coupling that lags by 1 degree, which adds to the delay
    write_coupling(tmp_path, 0.9, -0.1e-9, cancel_phase=-math.radians(1))
    gates = fit.coupling(tmp_path)
    assert gates["copy_gain"] == pytest.approx(0.9, rel=1e-4)
    assert gates["copy_delay"] == pytest.approx(-0.1e-9 + math.radians(1) / OMEGA, abs=1e-12)


def test_uninverted_copy(tmp_path):
    write_coupling(tmp_path, -1.0, 0.2e-9)
    gates = fit.coupling(tmp_path)
    assert gates["copy_gain"] == pytest.approx(-1.0, rel=1e-4)
    assert gates["copy_delay"] == pytest.approx(0.2e-9, abs=1e-12)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        fit.coupling(tmp_path)


def track_log(levels, lag=0.0085, track="1.4e-12", hold="1.2e-13"):
    lines = [f"track_point {level} {lag * (1 + float(level) / 10)} {1.65 - (float(level) - 0.9)}" for level in levels]
    lines += [f"input_capacitance track {track}", f"input_capacitance hold {hold}"]
    return "\n".join(lines) + "\n"


def test_tracking():
    tau, copy_level, c_hold = fit.tracking(track_log([f"{level:.1f}" for level in fit.GRID]))
    assert c_hold == pytest.approx(1.28e-12)
    assert copy_level == pytest.approx(1.65)
    assert tau[0] == pytest.approx(math.tan(0.0085 * 1.03) / (2 * math.pi * fit.TRACK_FREQUENCY))
    assert (np.diff(tau) > 0).all()


@pytest.mark.parametrize("log", [
    track_log([f"{level:.1f}" for level in fit.GRID[:-1]]),
    track_log([f"{level:.1f}" for level in fit.GRID], hold="nan"),
    track_log([f"{level:.1f}" for level in fit.GRID]).replace("input_capacitance hold", "input_capacitance hld"),
])
def test_tracking_refuses_a_short_or_garbled_log(log):
    with pytest.raises(MeasurementError):
        fit.tracking(log)


def test_on_grid_extends_the_end_segments():
    values = fit.on_grid([0.5, 0.7, 1.0, 1.3], [1.5, 1.7, 2.0, 2.4])
    assert values[fit.GRID.index(0.3)] == pytest.approx(1.3)
    assert values[fit.GRID.index(0.9)] == pytest.approx(1.9)
    assert values[fit.GRID.index(1.5)] == pytest.approx(2.4 + 0.2 * 0.4 / 0.3)


def write_wakeup(folder, error, fall=100.5e-9, end=1.7e-6):
    """A wake-up record on a DC input: out is clamped until pd falls, then off its level by error(t - fall)."""
    t = np.arange(0, end, 0.1e-9)
    phase = np.mod(t, 50e-9)
    clock = np.where((phase >= 1e-9) & (phase < 25e-9), 3.3, 0.0)
    clock = np.where(phase < 1e-9, 3.3 * phase / 1e-9, clock)
    clock = np.where((phase >= 25e-9) & (phase < 26e-9), 3.3 * (26e-9 - phase) / 1e-9, clock)
    pd = np.clip(3.3 * (fall + 0.5e-9 - t) / 1e-9, 0.0, 3.3)
    slept = np.where(t < fall, 0.0, 1.9 + error(t - fall))
    rows = np.column_stack([t, clock, pd, slept])
    np.savetxt(folder / "wake.txt", rows, header="time " + " ".join(fit.WAKE_COLUMNS), comments="")


def test_wake_up(tmp_path):
    # 10 mV decaying with 50 ns passes half an LSB 162 ns after the fall, between samples read at 149.5 and 199.5 ns
    write_wakeup(tmp_path, lambda after: 10e-3 * np.exp(-after / 50e-9))
    assert fit.wake_up(tmp_path) == pytest.approx(199.5e-9, abs=0.1e-9)


def test_wake_up_refuses_a_circuit_still_moving_at_the_end(tmp_path):
    write_wakeup(tmp_path, lambda after: 1e-3 * np.cos(2 * math.pi * after / 0.8e-6))
    with pytest.raises(MeasurementError):
        fit.wake_up(tmp_path)


def test_wake_up_refuses_a_short_record(tmp_path):
    write_wakeup(tmp_path, lambda after: 10e-3 * np.exp(-after / 50e-9), end=0.9e-6)
    with pytest.raises(MeasurementError, match="fewer than 20"):
        fit.wake_up(tmp_path)


def test_wake_up_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        fit.wake_up(tmp_path)


def case_table():
    """The table and gate couplings of the committed parameter case."""
    lines = (CASES / "model_parameters.txt").read_text().splitlines()
    rows = np.array([line.split() for line in lines if len(line.split()) == 6 and line[0] != "#"], dtype=float)
    table = {name: rows[:, column] for column, name in enumerate(("v", "ron", "t_off", "charge", "leak", "out"))}
    gates = {"k_sample": 2.7e-3, "k_cancel": 2.67e-3, "copy_gain": 1.0174, "copy_delay": 4.1e-10,
             "copy_lag_deg": 1.2, "gate_phase_deg": 0.3}
    return table, gates


def test_written_table_runs_in_the_model(tmp_path):
    table, gates = case_table()
    path = tmp_path / "parameters.txt"
    fit.write_table(path, "tt_3v3_25", 3.3, 1.05e-12, 1.65, 4.495e-7, gates, table)
    assert "t_wake 4.495000e-07" in path.read_text().splitlines()
    held = simulate.held_samples(path, 1e6, 0.0, 3, 1, offset=0.9)
    assert np.isfinite(held).all()


def test_table_without_wake_runs_the_feedthrough(tmp_path):
    table, gates = case_table()
    path = tmp_path / "parameters.txt"
    fit.write_table(path, "tt_3v3_25", 3.3, 1.05e-12, 1.65, None, gates, table)
    text = path.read_text().splitlines()
    assert "t_wake 0" in text
    assert any(line.startswith("# t_wake was not fitted") for line in text)

    omega = 2 * math.pi * fit.TONE
    expected = abs(2.7e-3 - 2.67e-3 * 1.0174 * np.exp(-1j * omega * 4.1e-10))
    assert simulate.feedthrough_db(path, folder=tmp_path) == pytest.approx(20 * math.log10(expected), abs=0.1)
