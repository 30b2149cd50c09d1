import numpy as np

from .checks import trace, vector
from .errors import MeasurementError


def rising_edges(t, clock):
    """Times at which the clock rises through its half swing, by linear interpolation."""
    t, clock = trace(t, clock, "clock")
    low, high = clock.min(), clock.max()
    swing = high - low
    if swing <= 1e-9 * max(abs(low), abs(high)):
        raise MeasurementError("clock never switches")
    middle = low + swing / 2

    # hysteresis at a quarter swing either side, so ringing near the middle counts once
    state = np.where(clock < low + swing / 4, -1, np.where(clock > high - swing / 4, 1, 0))
    index = np.arange(clock.size)
    last = np.maximum.accumulate(np.where(state != 0, index, -1))
    settled = np.where(last >= 0, state[np.maximum(last, 0)], 0)
    rises = np.flatnonzero((settled[:-1] == -1) & (settled[1:] == 1)) + 1

    edges = []
    for first_high in rises:
        start = last[first_high - 1]
        segment = clock[start:first_high + 1]
        j = start + np.flatnonzero((segment[:-1] < middle) & (segment[1:] >= middle))[-1]
        edges.append(t[j] + (middle - clock[j]) * (t[j + 1] - t[j]) / (clock[j + 1] - clock[j]))
    return np.array(edges)


def falling_edges(t, clock):
    """Times at which the clock falls through its half swing."""
    return rising_edges(t, -vector(clock, "clock"))


def single_edge(t, signal, rising, name):
    """Time of the one edge of a signal that must move exactly once, at its half swing."""
    wanted, other = (rising_edges, falling_edges) if rising else (falling_edges, rising_edges)
    edges = wanted(t, signal)
    if edges.size != 1 or other(t, signal).size:
        raise MeasurementError(f"{name} must {'rise' if rising else 'fall'} exactly once and never move back")
    return float(edges[0])


def held_samples(t, v, clock=None, *, edges=None, before=0.5e-9, skip=0, count=None):
    """v interpolated a time `before` each rising clock edge, after skipping `skip` edges."""
    t, v = trace(t, v, "v")
    if (clock is None) == (edges is None):
        raise MeasurementError("give either a clock waveform or a list of edge times")
    if clock is not None:
        edges = rising_edges(t, clock)
    else:
        edges = vector(edges, "edges")
        if (np.diff(edges) <= 0).any():
            raise MeasurementError("edge times are not strictly increasing")
    if not np.isfinite(before):
        raise MeasurementError(f"sample offset must be finite, got {before}")
    if skip < 0 or (count is not None and count < 1):
        raise MeasurementError(f"skip must be 0 or more and count 1 or more, got {skip} and {count}")

    # edge selection
    chosen = edges[skip:]
    needed = 1 if count is None else count
    if chosen.size < needed:
        raise MeasurementError(f"only {len(edges)} rising edges, need {skip + needed} ({skip} skipped)")
    if count is not None:
        chosen = chosen[:count]

    instants = chosen - before
    if instants[0] < t[0] or instants[-1] > t[-1]:
        raise MeasurementError(
            f"sample instants {instants[0]:.6g} to {instants[-1]:.6g} s leave the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    return np.interp(instants, t, v)
