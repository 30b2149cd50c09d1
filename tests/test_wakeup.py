import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from meas import MeasurementError
from wakeup_post import wake_copy, wake_errors, wake_time

PERIOD = 50e-9
FALL = 100.5e-9
STOP = 2.6e-6
TONE = 1.09375e6
NAMES = ["v(clk1)", "v(pd1)", "v(out1)", "v(out2)", "v(x1.inb)", "v(x2.inb)"]


def record(first, tau, stop=STOP):
    """A circuit that wakes with an error of `first` decaying with `tau`, held between clock edges."""
    t = np.arange(0, stop, 0.1e-9)
    clock = np.where(np.mod(t, PERIOD) < PERIOD / 2, 3.3, 0.0)
    pd = np.interp(t, [0, FALL - 0.5e-9, FALL + 0.5e-9, stop], [3.3, 3.3, 0.0, 0.0])
    awake = 1.4 + 0.4 * np.sin(2 * np.pi * 1.09375e6 * t)
    since = np.maximum(t - FALL, 0)
    slept = np.where(t < FALL, 0.0, awake + first * np.exp(-since / tau))
    return t, clock, pd, slept, awake


def copies(t, gain=1.0, phase=0.0, dead_for=0.0):
    """A woken copy of known gain and phase that settles after pd falls, and the copy of a circuit that never slept.

    Until pd falls, and for `dead_for` after, the woken copy stays at the level that power-down leaves on inb."""
    awake = 1.65 - 0.4 * np.sin(2 * np.pi * TONE * t)
    since = np.maximum(t - FALL, 0)
    woken = 1.65 - 0.4 * gain * np.sin(2 * np.pi * TONE * t + phase) + 0.3 * np.exp(-since / 0.05e-6)
    return np.where(since > dead_for, woken, 3.2), awake


def write_record(folder, traces):
    np.savetxt(folder / "wakeup.txt", np.column_stack(traces), header=" ".join(["time"] + NAMES), comments="")


def run_post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/wakeup_post.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_known_decay():
    # 10 mV decaying with 0.2 us is within 0.39 mV from 0.6488 us on, and samples fall 49 ns + k 50 ns after pd,
    # less the 0.05 ns that the clock edge of the 0.1 ns grid is read early
    times, errors = wake_errors(*record(10e-3, 0.2e-6))
    assert times[0] == pytest.approx(149.5e-9 - FALL, abs=0.1e-9)
    wake, samples = wake_time(times, errors)
    assert wake == pytest.approx(0.649e-6, abs=0.1e-9)
    assert samples == 13
    assert errors[0] == pytest.approx(10e-3 * np.exp(-(149.5e-9 - FALL) / 0.2e-6), rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_both_signs(sign):
    times, errors = wake_errors(*record(sign * 10e-3, 0.2e-6))
    assert wake_time(times, errors)[0] == pytest.approx(0.649e-6, abs=0.1e-9)


def test_unclamped_start_fails():
    t, clock, pd, slept, awake = record(10e-3, 0.2e-6)
    with pytest.raises(MeasurementError, match="not clamped"):
        wake_errors(t, clock, pd, slept + 0.5, awake)


def test_pd_must_fall_once():
    t, clock, pd, slept, awake = record(10e-3, 0.2e-6)
    twice = np.where((t > 1e-6) & (t < 1.1e-6), 3.3, pd)
    with pytest.raises(MeasurementError, match="exactly once"):
        wake_errors(t, clock, twice, slept, awake)


def test_no_wake_within_the_record_fails():
    times, errors = wake_errors(*record(10e-3, 2e-6))
    with pytest.raises(MeasurementError, match="fewer than 10"):
        wake_time(times, errors)


@pytest.mark.parametrize("gain, phase, error_db", [
    (1.02, 0.0, 20 * np.log10(0.02)),
    (1 / 1.02, 0.0, 20 * np.log10(0.02 / 1.02)),
    (1.0, 0.01, 20 * np.log10(2 * np.sin(0.005))),
    (1.0, -0.02, 20 * np.log10(2 * np.sin(0.01))),
])
def test_woken_copy_of_known_gain_and_phase(gain, phase, error_db):
    t, clock, pd, *_ = record(10e-3, 0.2e-6)
    copy_db, gain_db = wake_copy(t, pd, *copies(t, gain, phase))
    assert copy_db == pytest.approx(error_db, abs=0.01)
    assert gain_db == pytest.approx(20 * np.log10(gain), abs=0.001)


def test_dead_copy_reads_0_db():
    t, clock, pd, *_ = record(10e-3, 0.2e-6)
    woken, awake = copies(t, dead_for=STOP)
    copy_db, gain_db = wake_copy(t, pd, woken, awake)
    assert copy_db == pytest.approx(0, abs=1e-9)
    assert gain_db < -200


def test_copy_window_starts_1_us_after_pd_falls():
    # a copy dead for 0.95 us after pd falls is right inside the window, and one dead for 1.05 us is not
    t, clock, pd, *_ = record(10e-3, 0.2e-6)
    assert wake_copy(t, pd, *copies(t, 1.001, dead_for=0.95e-6))[0] == pytest.approx(-60, abs=0.01)
    assert wake_copy(t, pd, *copies(t, 1.001, dead_for=1.05e-6))[0] > -40


def test_flat_reference_copy_fails():
    t, clock, pd, *_ = record(10e-3, 0.2e-6)
    woken, awake = copies(t, 1.02)
    with pytest.raises(MeasurementError, match="reference has no tone"):
        wake_copy(t, pd, woken, np.full_like(t, 1.65))


def test_record_too_short_for_the_copy_fails():
    t, clock, pd, *_ = record(10e-3, 0.2e-6, stop=1.5e-6)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        wake_copy(t, pd, *copies(t, 1.02))
    t, clock, pd, *_ = record(10e-3, 0.2e-6, stop=1.05e-6)
    with pytest.raises(MeasurementError, match="before the copy's window"):
        wake_copy(t, pd, *copies(t, 1.02))


def test_post_prints_known_answers(tmp_path):
    t, *traces = record(10e-3, 0.2e-6)
    write_record(tmp_path, [t, *traces, *copies(t, 1.0, 0.01)])
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["wakeup_us"]) == pytest.approx(0.649, abs=1e-3)
    assert figures["wakeup_samples"] == "13"
    assert float(figures["wake_copy_db"]) == pytest.approx(-40.0, abs=0.01)
    assert float(figures["wake_copy_gain_db"]) == pytest.approx(0, abs=1e-3)
    table = (tmp_path / "wakeup_samples.txt").read_text().splitlines()
    assert table[0].startswith("# generated by benches/wakeup_post.py")
    assert table[1] == "time_us error_mv"
    assert len(table) == 2 + 49


def test_post_fails_without_a_copy(tmp_path):
    t, *traces = record(10e-3, 0.2e-6)
    woken, awake = copies(t, 1.0, 0.01)
    np.savetxt(tmp_path / "wakeup.txt", np.column_stack([t, *traces, woken]),
               header=" ".join(["time"] + NAMES[:-1]), comments="")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "'v(x2.inb)' is absent" in result.stderr
    assert "wake_copy_db" not in result.stdout


def test_post_fails_on_garbled_record(tmp_path):
    t, *traces = record(10e-3, 0.2e-6)
    write_record(tmp_path, [t, *traces, *copies(t, 1.0, 0.01)])
    lines = (tmp_path / "wakeup.txt").read_text().splitlines()
    lines[20000] = lines[20000].replace("e", "#", 1)
    (tmp_path / "wakeup.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "line 20001 has a non-numeric value" in result.stderr
    assert not result.stdout


def test_post_fails_without_a_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "record is missing" in result.stderr
