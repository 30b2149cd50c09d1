import numpy as np

from .errors import MeasurementError


def vector(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if np.isnan(array).any():
        raise MeasurementError(f"{name} contains NaN at index {int(np.flatnonzero(np.isnan(array))[0])}")
    if np.isinf(array).any():
        raise MeasurementError(f"{name} contains inf at index {int(np.flatnonzero(np.isinf(array))[0])}")
    return array


def trace(t, v, name):
    t = vector(t, "time")
    v = vector(v, name)
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points but {name} has {v.size}")
    if t.size < 2:
        raise MeasurementError(f"{name} has a single point")
    step = np.diff(t)
    if (step <= 0).any():
        index = int(np.flatnonzero(step <= 0)[0])
        raise MeasurementError(
            f"time is not strictly increasing at index {index + 1} ({t[index]:.6g} then {t[index + 1]:.6g})")
    return t, v


def positive(value, name):
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be positive and finite, got {value}")
    return float(value)
