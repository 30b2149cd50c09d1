import math

import numpy as np

from .checks import vector
from .errors import MeasurementError

MINIMUM_SAMPLES = 16


def amplitude_spectrum(samples):
    """Single-sided amplitude of bins 1 to N/2 of a mean-free record."""
    x = vector(samples, "samples")
    n = x.size
    spectrum = np.abs(np.fft.rfft(x - x.mean()))[1:n // 2 + 1] * 2 / n

    # the nyquist bin of an even record holds one real term, not a conjugate pair
    if n % 2 == 0:
        spectrum[-1] /= 2
    return spectrum


def sfdr_dbc(samples, cycles):
    """SFDR in dBc of a coherent record holding `cycles` periods of the tone."""
    x = vector(samples, "samples")
    n = x.size
    if n < MINIMUM_SAMPLES:
        raise MeasurementError(f"record has {n} samples, fewer than {MINIMUM_SAMPLES}")
    if not float(cycles).is_integer():
        raise MeasurementError(f"cycle count {cycles} is not a whole number")
    if not 1 <= cycles <= n // 2 - 1:
        raise MeasurementError(f"cycle count {cycles} is outside 1 to {n // 2 - 1}")
    cycles = int(cycles)
    if math.gcd(cycles, n) != 1:
        raise MeasurementError(f"{cycles} cycles in {n} samples share a factor, so the record is not coherent")
    if np.ptp(x) <= 1e-9 * np.max(np.abs(x)):
        raise MeasurementError("record is constant")

    spectrum = amplitude_spectrum(x)
    fundamental = spectrum[cycles - 1]
    others = spectrum.copy()
    others[cycles - 1] = 0
    spur_bin = int(np.argmax(others)) + 1
    spur = others[spur_bin - 1]
    if spur >= fundamental:
        raise MeasurementError(
            f"bin {spur_bin} is larger than the fundamental at bin {cycles}, so the record is garbled or mislabelled")

    # floor at the float resolution, so that an ideal tone gives a finite figure
    spur = max(spur, np.finfo(float).eps * fundamental)
    return 20 * math.log10(fundamental / spur)
