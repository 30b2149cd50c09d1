import numpy as np
import pytest

from meas import MeasurementError, droop_uv_per_ns, slope_uv_per_ns


def hold(slope_uv_per_ns):
    t = np.linspace(0, 30e-9, 301)
    v = 1.1 + slope_uv_per_ns * 1e3 * t
    return t, np.where(t < 2e-9, 0.9, v)


@pytest.mark.parametrize("slope", [20, -20])
def test_droop_is_a_magnitude(slope):
    t, v = hold(slope)
    measured = slope_uv_per_ns(t, v, 5e-9, 24e-9)
    assert measured == pytest.approx(slope, rel=1e-6)
    assert droop_uv_per_ns([measured, 3.0]) == pytest.approx(20, rel=1e-6)


def test_bad_window_fails():
    t, v = hold(20)
    with pytest.raises(MeasurementError, match="leaves the record"):
        slope_uv_per_ns(t, v, 5e-9, 40e-9)
    with pytest.raises(MeasurementError, match="is empty"):
        slope_uv_per_ns(t, v, 24e-9, 5e-9)
    with pytest.raises(MeasurementError, match="2 points, fewer than 3"):
        slope_uv_per_ns(t, v, 5.05e-9, 5.25e-9)
    with pytest.raises(MeasurementError, match="contains inf"):
        slope_uv_per_ns(t, np.where(t > 10e-9, np.inf, v), 5e-9, 24e-9)
