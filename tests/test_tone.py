import math

import numpy as np
import pytest

from meas import MeasurementError, fit_tone, ratio_db

FREQUENCY = 9.53125e6


def uneven_time(span, points=2000, seed=1):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate([[0], np.cumsum(steps)]) * span / steps.sum() + 3e-6


def test_ratio_with_drift():
    t = uneven_time(3.7 / FREQUENCY)
    omega_t = 2 * np.pi * FREQUENCY * t
    reference = 0.9 + 0.4 * np.cos(omega_t + 0.5)
    drift = 1.6 - 2e5 * (t - t[0])
    output = drift + 0.4e-3 * np.cos(omega_t + 0.5 + 0.8)
    ratio = ratio_db(t, output, reference, FREQUENCY)
    assert ratio.db == pytest.approx(-60, abs=0.1)
    assert ratio.phase == pytest.approx(0.8, abs=0.01)

    lagging = drift + 0.4e-3 * np.cos(omega_t + 0.5 - 0.8)
    assert ratio_db(t, lagging, reference, FREQUENCY).phase == pytest.approx(-0.8, abs=0.01)


def test_fit_terms():
    t = uneven_time(2 / FREQUENCY)
    v = 1.2 + 5e4 * (t - (t[0] + t[-1]) / 2) + 0.1 * np.sin(2 * np.pi * FREQUENCY * t)
    tone = fit_tone(t, v, FREQUENCY)
    assert tone.amplitude == pytest.approx(0.1, rel=1e-6)
    assert tone.phase == pytest.approx(-math.pi / 2, abs=1e-6)
    assert tone.offset == pytest.approx(1.2, abs=1e-9)
    assert tone.slope == pytest.approx(5e4, rel=1e-6)


def test_bad_record_fails():
    t = np.linspace(0, 2 / FREQUENCY, 400)
    sine = 0.9 + 0.4 * np.cos(2 * np.pi * FREQUENCY * t)
    with pytest.raises(MeasurementError, match="4 points, fewer than 8"):
        fit_tone(t[:4], sine[:4], FREQUENCY)
    with pytest.raises(MeasurementError, match="shorter than one period"):
        fit_tone(t[:150], sine[:150], FREQUENCY)
    with pytest.raises(MeasurementError, match="contains NaN at index 7"):
        fit_tone(t, np.where(np.arange(t.size) == 7, np.nan, sine), FREQUENCY)
    with pytest.raises(MeasurementError, match="reference has no tone"):
        ratio_db(t, sine, np.full_like(t, 0.9), FREQUENCY)
    with pytest.raises(MeasurementError, match="dead node"):
        ratio_db(t, np.zeros_like(t), sine, FREQUENCY)


def test_dense_steps_do_not_bias_the_fit():
    span = 4 / FREQUENCY
    coarse = np.arange(0, span, 0.5e-9)
    dense = np.concatenate([np.arange(start, start + 3e-9, 0.01e-9) for start in np.arange(0, span, 25e-9)])
    t = np.unique(np.concatenate([coarse, dense, [span]]))
    omega_t = 2 * np.pi * FREQUENCY * t
    v = 0.9 + 0.4 * np.cos(omega_t + 0.5) + 0.05 * np.cos(3 * omega_t + 1)
    assert 20 * math.log10(fit_tone(t, v, FREQUENCY).amplitude / 0.4) == pytest.approx(0, abs=0.02)


def test_cancellation_depth():
    from meas import ToneRatio, cancellation_depth_db
    inverted = math.pi
    assert cancellation_depth_db(ToneRatio(20 * math.log10(0.9), inverted)) == pytest.approx(-20, abs=1e-9)
    assert cancellation_depth_db(ToneRatio(20 * math.log10(1.1), inverted)) == pytest.approx(-20, abs=1e-9)
    lead = cancellation_depth_db(ToneRatio(0, inverted + 0.1))
    lag = cancellation_depth_db(ToneRatio(0, inverted - 0.1))
    assert lead == pytest.approx(20 * math.log10(2 * math.sin(0.05)), abs=1e-9)
    assert lag == pytest.approx(lead, abs=1e-9)
    assert cancellation_depth_db(ToneRatio(20 * math.log10(2), inverted)) == pytest.approx(0, abs=1e-9)
    assert cancellation_depth_db(ToneRatio(0, 0)) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_cancellation_depth_bad_input():
    from meas import ToneRatio, cancellation_depth_db
    with pytest.raises(MeasurementError):
        cancellation_depth_db(ToneRatio(0, math.pi))
    with pytest.raises(MeasurementError):
        cancellation_depth_db(ToneRatio(float("nan"), math.pi))
    with pytest.raises(MeasurementError):
        cancellation_depth_db((0.0, math.pi))
