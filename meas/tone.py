import math
from typing import NamedTuple

import numpy as np

from .checks import positive, trace
from .errors import MeasurementError
from .fit import interval_weights, least_squares

MINIMUM_POINTS = 8
TONE_FLOOR = 1e-6
DEPTH_FLOOR = 1e-9


class Tone(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    slope: float


class ToneRatio(NamedTuple):
    db: float
    phase: float


def fit_tone(t, v, frequency):
    """Fit v = offset + slope (t - t_mid) + amplitude cos(2 pi f t + phase); phase in rad, slope in V/s."""
    t, v = trace(t, v, "v")
    frequency = positive(frequency, "frequency")
    if t.size < MINIMUM_POINTS:
        raise MeasurementError(f"record has {t.size} points, fewer than {MINIMUM_POINTS}")
    span = t[-1] - t[0]
    if span * frequency < 1:
        raise MeasurementError(f"span of {span:.6g} s is shorter than one period of {frequency:.6g} Hz")

    middle = (t[0] + t[-1]) / 2
    ramp = (t - middle) / span
    omega_t = 2 * math.pi * frequency * t
    offset, rise, in_phase, quadrature = least_squares(
        [np.ones_like(t), ramp, np.cos(omega_t), np.sin(omega_t)], v, interval_weights(t))

    # a cos(wt) + b sin(wt) = A cos(wt + phase) with phase = atan2(-b, a)
    return Tone(amplitude=math.hypot(in_phase, quadrature),
                phase=math.atan2(-quadrature, in_phase),
                offset=float(offset),
                slope=float(rise / span))


def ratio_db(t, v_out, v_ref, frequency):
    """Tone at frequency on v_out relative to v_ref: dB and phase difference in rad."""
    reference = fit_tone(t, v_ref, frequency)
    if reference.amplitude <= TONE_FLOOR * abs(reference.offset):
        raise MeasurementError(
            f"reference has no tone at {frequency:.6g} Hz ({reference.amplitude:.3g} V on {reference.offset:.3g} V)")
    output = fit_tone(t, v_out, frequency)
    if output.amplitude == 0:
        raise MeasurementError("output fit is exactly zero, so the column is likely a dead node")
    return ToneRatio(db=20 * math.log10(output.amplitude / reference.amplitude),
                     phase=math.remainder(output.phase - reference.phase, 2 * math.pi))


def cancellation_depth_db(copy):
    """20 log10 |1 - g exp(-j phi)| for a copy whose ToneRatio to the input is -g exp(j phi).

    The copy is meant to be inverted, so an exact copy leaves nothing and a copy that is not
    inverted adds to the input."""
    if not isinstance(copy, ToneRatio) or not (math.isfinite(copy.db) and math.isfinite(copy.phase)):
        raise MeasurementError(f"copy must be a finite ToneRatio, got {copy!r}")
    residual = abs(1 + 10 ** (copy.db / 20) * complex(math.cos(copy.phase), math.sin(copy.phase)))
    if residual < DEPTH_FLOOR:
        raise MeasurementError(f"the copy cancels to {residual:.3g}, below what a simulated chain can resolve")
    return 20 * math.log10(residual)
