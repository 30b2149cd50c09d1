import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from meas import MeasurementError
from step_post import settled_from, step_instant


@pytest.mark.parametrize("sign", [1, -1])
def test_decay_settles_where_it_crosses_the_band(sign):
    # 2 mV halving every sample is inside 0.39 mV from index 3 on
    errors = sign * 2e-3 * 0.5 ** np.arange(30)
    assert settled_from(errors, 0.39e-3) == 3
    assert settled_from(errors, 0.39e-3 / 2) == 4


def test_late_excursion_counts():
    errors = np.zeros(40)
    errors[25] = -0.5e-3
    assert settled_from(errors, 0.39e-3) == 26
    assert settled_from(np.zeros(40), 0.39e-3) == 0


def test_settling_too_late_fails():
    errors = np.zeros(40)
    errors[35] = 1e-3
    with pytest.raises(MeasurementError, match="only 4 of 40 samples"):
        settled_from(errors, 0.39e-3)
    with pytest.raises(MeasurementError, match="contains NaN"):
        settled_from(np.where(np.arange(40) == 5, np.nan, 0.0), 0.39e-3)
    with pytest.raises(MeasurementError, match="must be positive"):
        settled_from(np.zeros(40), 0)


def test_step_instant():
    t = np.linspace(0, 100e-9, 1001)
    source = np.interp(t, [0, 40e-9, 41e-9, 100e-9], [0.5, 0.5, 1.3, 1.3])
    assert step_instant(t, source) == pytest.approx(40.5e-9, abs=1e-15)
    with pytest.raises(MeasurementError, match="steps 2 times"):
        step_instant(t, np.where((t > 20e-9) & (t < 30e-9), 1.3, source))

