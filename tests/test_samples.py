from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, falling_edges, held_samples, read_wrdata, rising_edges, single_edge

CASES = Path(__file__).parent / "cases"


def clock(t, period=50e-9, edge=1e-9, high=3.3):
    phase = np.mod(t, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return high * (rise - fall)


def test_edges_at_half_swing():
    t = np.arange(0, 500e-9, 0.3e-9)
    assert np.allclose(rising_edges(t, clock(t)), 0.5e-9 + 50e-9 * np.arange(10), atol=1e-15)
    assert np.allclose(falling_edges(t, clock(t)), 25.5e-9 + 50e-9 * np.arange(10), atol=1e-15)


def test_glitch_at_half_swing_counts_once():
    knots = np.array([0, 1.0, 1.2, 1.5, 25, 26, 50]) * 1e-9
    levels = [0, 1.8, 1.5, 3.3, 3.3, 0, 0]
    t = np.arange(0, 200e-9, 0.05e-9)
    glitched = np.interp(np.mod(t, 50e-9), knots, levels)
    edges = rising_edges(t, glitched)
    assert edges.size == 4
    assert np.all((np.mod(edges, 50e-9) > 0.9e-9) & (np.mod(edges, 50e-9) < 1.3e-9))



@pytest.mark.parametrize("rising", [True, False])
def test_single_edge_at_half_swing(rising):
    t = np.arange(0, 100e-9, 0.1e-9)
    step = np.interp(t, [0, 40e-9, 41e-9, 100e-9], [0.5, 0.5, 1.3, 1.3])
    signal = step if rising else 1.8 - step
    assert single_edge(t, signal, rising, "in") == pytest.approx(40.5e-9, abs=1e-15)
    with pytest.raises(MeasurementError, match=f"in must {'fall' if rising else 'rise'} exactly once"):
        single_edge(t, signal, not rising, "in")


def test_single_edge_that_moves_back_fails():
    t = np.arange(0, 100e-9, 0.1e-9)
    pulse = np.interp(t, [0, 40e-9, 41e-9, 60e-9, 61e-9, 100e-9], [0, 0, 3.3, 3.3, 0, 0])
    with pytest.raises(MeasurementError, match="pd must rise exactly once and never move back"):
        single_edge(t, pulse, True, "pd")
    with pytest.raises(MeasurementError, match="pd must rise exactly once"):
        single_edge(t, np.where(np.mod(t, 20e-9) < 10e-9, 3.3, 0.0), True, "pd")


def test_samples_before_rising_edge():
    t = np.arange(0, 1000e-9, 0.1e-9)
    edges = 0.5e-9 + 50e-9 * np.arange(20)
    samples = held_samples(t, t, edges=edges, before=0.5e-9, skip=2, count=10)
    assert np.allclose(samples, edges[2:12] - 0.5e-9)
    assert np.allclose(held_samples(t, t, clock(t), skip=2, count=10), samples, atol=1e-15)


def test_too_few_edges_fails():
    record = read_wrdata(CASES / "held_short.txt")
    with pytest.raises(MeasurementError, match="only 10 rising edges, need 129"):
        held_samples(record["time"], record["v(out)"], record["v(clk)"], skip=1, count=128)


def test_flat_clock_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError, match="clock never switches"):
        held_samples(t, t, np.full_like(t, 3.3))


def test_instant_before_record_fails():
    t = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError, match="leave the record"):
        held_samples(t, t, edges=[0.2e-9, 50e-9])
