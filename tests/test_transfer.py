import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from meas import MeasurementError
from transfer_post import LEVELS, line_fit


@pytest.mark.parametrize("slope", [0.95, -0.5])
def test_line_and_middle_bump(slope):
    levels = np.array(LEVELS)
    bump = np.array([0, 0, 1e-3, 0, 0])
    gain, intercept, residuals = line_fit(levels, slope * levels + 0.85 + bump)

    # a bump at the middle level leaves the slope and moves the line up by a fifth of it
    assert gain == pytest.approx(slope, abs=1e-12)
    assert intercept == pytest.approx(0.85 + 0.2e-3, abs=1e-12)
    assert residuals == pytest.approx([-0.2e-3, -0.2e-3, 0.8e-3, -0.2e-3, -0.2e-3], abs=1e-12)


def test_bad_points_fail():
    with pytest.raises(MeasurementError, match="5 levels but 4 values"):
        line_fit(LEVELS, [1.0, 1.2, 1.4, 1.6])
    with pytest.raises(MeasurementError, match="contains NaN"):
        line_fit(LEVELS, [1.0, 1.2, np.nan, 1.6, 1.8])
    with pytest.raises(MeasurementError, match="no residual"):
        line_fit([0.5, 1.3], [1.4, 2.2])
    with pytest.raises(MeasurementError, match="every level is the same"):
        line_fit([0.9, 0.9, 0.9], [1.8, 1.8, 1.8])
