import numpy as np

from .checks import trace
from .errors import MeasurementError
from .fit import interval_weights, least_squares
from .worst import largest_magnitude

MINIMUM_POINTS = 3


def slope_uv_per_ns(t, v, t0, t1):
    """Signed slope of a straight-line fit of v over [t0, t1], in uV/ns."""
    t, v = trace(t, v, "v")
    if not t0 < t1:
        raise MeasurementError(f"window {t0:.6g} to {t1:.6g} s is empty")
    if t0 < t[0] or t1 > t[-1]:
        raise MeasurementError(f"window {t0:.6g} to {t1:.6g} s leaves the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t >= t0) & (t <= t1)
    if inside.sum() < MINIMUM_POINTS:
        raise MeasurementError(f"window holds {int(inside.sum())} points, fewer than {MINIMUM_POINTS}")

    t, v = t[inside], v[inside]
    half_width = (t1 - t0) / 2
    ramp = (t - (t0 + t1) / 2) / half_width
    _, rise = least_squares([np.ones_like(ramp), ramp], v, interval_weights(t))
    volts_per_second = rise / half_width

    # V/s to uV/ns
    return float(volts_per_second * 1e6 / 1e9)


def droop_uv_per_ns(slopes):
    """Droop figure: the largest slope magnitude of several records, in uV/ns."""
    return largest_magnitude(slopes)
