from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, falling_edges, held_samples, read_wrdata, sfdr_dbc

CASES = Path(__file__).parent / "cases"


def tone(cycles, hd3_dbc=None, hd2_dbc=None, n=128, phase=0.3):
    angle = 2 * np.pi * cycles * np.arange(n) / n + phase
    x = 0.9 + 0.4 * np.cos(angle)
    if hd3_dbc is not None:
        x += 0.4 * 10 ** (hd3_dbc / 20) * np.cos(3 * angle + 1.1)
    if hd2_dbc is not None:
        x += 0.4 * 10 ** (hd2_dbc / 20) * np.cos(2 * angle)
    return x


@pytest.mark.parametrize("cycles, hd3_dbc", [(7, -60), (7, -70), (61, -60), (61, -70)])
def test_known_third_harmonic(cycles, hd3_dbc):
    assert sfdr_dbc(tone(cycles, hd3_dbc), cycles) == pytest.approx(-hd3_dbc, abs=0.1)


def test_largest_spur_sets_sfdr():
    assert sfdr_dbc(tone(7, hd3_dbc=-70, hd2_dbc=-64), 7) == pytest.approx(64, abs=0.1)


def test_nyquist_spur_is_scaled_as_amplitude():
    x = tone(7) + 0.4e-3 * np.cos(np.pi * np.arange(128))
    assert sfdr_dbc(x, 7) == pytest.approx(60, abs=0.1)


def test_held_record_read_on_rising_edge():
    record = read_wrdata(CASES / "held_hd3.txt", ["v(out)", "v(clk)"])
    t, out, clk = record["time"], record["v(out)"], record["v(clk)"]
    samples = held_samples(t, out, clk, skip=1, count=128)
    assert sfdr_dbc(samples, 7) == pytest.approx(60, abs=0.1)

    swapped = held_samples(t, out, edges=falling_edges(t, clk), count=128)
    assert sfdr_dbc(swapped, 7) > 100


@pytest.mark.parametrize("samples, cycles, fault", [
    (tone(3, n=8), 3, "8 samples, fewer than 16"),
    (np.where(np.arange(128) == 40, np.nan, tone(7)), 7, "NaN at index 40"),
    (np.full(128, 0.9), 7, "record is constant"),
    (tone(7), 64, "outside 1 to 63"),
    (tone(7), 7.5, "not a whole number"),
    (tone(8), 8, "not coherent"),
    (tone(61, hd3_dbc=-60), 7, "larger than the fundamental"),
])
def test_bad_record_fails(samples, cycles, fault):
    with pytest.raises(MeasurementError, match=fault):
        sfdr_dbc(samples, cycles)


def test_constant_held_record_fails():
    record = read_wrdata(CASES / "held_constant.txt")
    samples = held_samples(record["time"], record["v(out)"], record["v(clk)"], skip=1, count=16)
    with pytest.raises(MeasurementError, match="record is constant"):
        sfdr_dbc(samples, 7)
