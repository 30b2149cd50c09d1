import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from meas import MeasurementError
from powerdown_post import powerdown_figures

PERIOD = 50e-9
RISE = 200.5e-9
STOP = 1.5e-6
NAMES = ["i(vdd)", "v(pd)", "v(out)", "v(ibias)", "v(x1.xcore.phi)"]


def record(down_current, stop=STOP, step=0.1e-9):
    """1.3 mA awake, then `down_current` with a clock-rate ripple that averages out over whole clocks."""
    t = np.arange(0, stop, step)
    pd = np.interp(t, [0, RISE - 0.5e-9, RISE + 0.5e-9, stop], [0.0, 0.0, 3.3, 3.3])
    ripple = 2e-6 * np.sin(2 * np.pi * t / PERIOD)
    current = -np.where(t < RISE, 1.3e-3, down_current + ripple)
    out = np.where(t < RISE, 1.8, 1e-6)
    ibias = np.full_like(t, 1.075)
    phi = np.where((t < RISE) & (np.mod(t, PERIOD) < PERIOD / 2), 3.3, 0.0)
    return t, current, pd, out, ibias, phi


def test_known_current():
    figures = powerdown_figures(*record(0.25e-6))
    assert figures["powerdown_ua"] == pytest.approx(0.25, abs=2e-3)
    assert figures["powerdown_out_mv"] == pytest.approx(1e-3)
    assert figures["powerdown_phi_v"] == 0
    assert figures["powerdown_ibias_shift_mv"] == pytest.approx(0, abs=1e-9)


def test_uneven_steps_average_by_time():
    t, current, *rest = record(0.25e-6)
    keep = np.ones(t.size, bool)
    keep[(t > 1.0e-6) & (np.mod(np.arange(t.size), 7) != 0)] = False
    figures = powerdown_figures(t[keep], current[keep], *(trace[keep] for trace in rest))
    assert figures["powerdown_ua"] == pytest.approx(0.25, abs=5e-3)


def test_too_short_a_record_fails():
    with pytest.raises(MeasurementError, match="fewer than 4"):
        powerdown_figures(*record(0.25e-6, stop=0.8e-6))


def test_pd_must_rise_once():
    t, current, pd, *rest = record(0.25e-6)
    with pytest.raises(MeasurementError, match="exactly once"):
        powerdown_figures(t, current, np.where(t > 1.2e-6, 0.0, pd), *rest)


def test_post_prints_known_answers(tmp_path):
    t, *traces = record(0.6e-6)
    np.savetxt(tmp_path / "powerdown.txt", np.column_stack([t] + traces), header=" ".join(["time"] + NAMES), comments="")
    result = subprocess.run([sys.executable, str(ROOT / "benches/powerdown_post.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["powerdown_ua"]) == pytest.approx(0.6, abs=2e-3)
