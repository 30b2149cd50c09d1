import numpy as np

from .checks import vector


def largest_magnitude(values):
    """Worst droop: the largest |value|."""
    return float(np.max(np.abs(vector(values, "values"))))


def largest(values):
    """Worst feedthrough in dB: the largest, least negative value."""
    return float(np.max(vector(values, "values")))


def smallest(values):
    """Worst SFDR in dBc: the smallest value."""
    return float(np.min(vector(values, "values")))
