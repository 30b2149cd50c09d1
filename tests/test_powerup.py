import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from meas import MeasurementError
from powerup_post import final_value


def test_final_value_of_a_settled_tail():
    samples = 1.8 + 5e-3 * np.exp(-np.arange(160) / 5)
    assert final_value(samples) == pytest.approx(1.8, abs=1e-9)
    samples[-20] += 0.2e-3
    with pytest.raises(MeasurementError, match="still move by 0.200 mV"):
        final_value(samples)
    with pytest.raises(MeasurementError, match="fewer than 40"):
        final_value(samples[:30])
