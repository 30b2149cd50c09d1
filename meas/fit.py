import numpy as np


def interval_weights(t):
    # the simulator's time step is not uniform, so each point is weighted by the
    # time it stands for and the fit approaches the integral over the span
    step = np.diff(t)
    weights = np.zeros_like(t)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    return weights


def least_squares(columns, v, weights):
    root = np.sqrt(weights)
    basis = np.column_stack(columns) * root[:, None]
    coefficients, *_ = np.linalg.lstsq(basis, v * root, rcond=None)
    return coefficients
