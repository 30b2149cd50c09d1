import numpy as np
import pytest

from meas import MeasurementError, droop_uv_per_ns, largest, largest_magnitude, smallest


@pytest.mark.parametrize("values", [[3.0, -20.0], [-20.0, 3.0], [20.0, -3.0], [-3.0, 20.0]])
def test_largest_magnitude_either_order(values):
    assert largest_magnitude(values) == 20.0
    assert droop_uv_per_ns(values) == 20.0


@pytest.mark.parametrize("values", [[-62.0, -55.0], [-55.0, -62.0]])
def test_worst_feedthrough_is_least_negative(values):
    assert largest(values) == -55.0


@pytest.mark.parametrize("values", [[58.5, 66.0], [66.0, 58.5]])
def test_worst_sfdr_is_lowest(values):
    assert smallest(values) == 58.5


@pytest.mark.parametrize("values, fault", [([], "empty"), ([-60.0, np.nan], "NaN")])
def test_bad_values_fail(values, fault):
    with pytest.raises(MeasurementError, match=fault):
        largest(values)
