import re

import numpy as np
import pytest

from meas import MeasurementError
from model import what_if

HOLD = "X155 hold avss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2"


def record(cycles, second_db, third_db, samples=128):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return (1.9 + 0.4 * np.sin(phase + 0.3) + 0.4 * 10 ** (second_db / 20) * np.sin(2 * phase + 1.1)
            + 0.4 * 10 ** (third_db / 20) * np.sin(3 * phase - 0.7))


def capacitance(lines):
    sizes = [re.search(r"l=(\S+) w=(\S+)$", line).groups() for line in lines if "cap_mim" in line]
    return sum(what_if.mim_capacitance(float(length), float(width)) for length, width in sizes)


def test_folded_bins():
    assert what_if.folded_bin(7, 2, 128) == 14
    assert what_if.folded_bin(61, 2, 128) == 6
    assert what_if.folded_bin(61, 3, 128) == 55


# at 61 cycles both harmonics fold, the second below the fundamental
@pytest.mark.parametrize("cycles", [7, 61])
def test_harmonics(cycles):
    sfdr, second, third = what_if.harmonics_of(record(cycles, -62.0, -75.0), cycles)
    assert sfdr == pytest.approx(62.0, abs=0.01)
    assert second == pytest.approx(-62.0, abs=0.01)
    assert third == pytest.approx(-75.0, abs=0.01)


def test_harmonics_bad_record():
    held = record(61, -62.0, -75.0)
    held[9] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        what_if.harmonics_of(held, 61)
    with pytest.raises(MeasurementError, match="larger than the fundamental"):
        what_if.harmonics_of(record(61, -62.0, -75.0), 7)


@pytest.mark.parametrize("scale, units", [(1.5, 1), (2.0, 2)])
def test_scaled_hold(scale, units):
    lines = what_if.scaled_hold(scale)(["X1 phi phib avss avss dev", HOLD])
    assert lines[0] == "X1 phi phib avss avss dev"
    assert len(lines) == 1 + units
    assert capacitance(lines) == pytest.approx(scale * capacitance([HOLD]), rel=2e-3)


def test_scaled_hold_needs_one_capacitor():
    with pytest.raises(SystemExit, match="0 hold capacitors"):
        what_if.scaled_hold(2.0)(["X1 phi phib avss avss dev"])
    with pytest.raises(SystemExit, match="2 hold capacitors"):
        what_if.scaled_hold(2.0)([HOLD, HOLD.replace("X155", "X156")])


def test_bandwidth():
    assert what_if.bandwidth_mhz("Circuit: core\nf3db_mhz = 272.66\n") == pytest.approx(272.66)


@pytest.mark.parametrize("log, message", [
    ("f3db = failed\n", "0 f3db_mhz lines"),
    ("f3db_mhz = 272.66\nf3db_mhz = 245.09\n", "2 f3db_mhz lines"),
    ("f3db_mhz = f3db/1e6\n", "not a number"),
    ("f3db_mhz = nan\n", "out of range"),
    ("f3db_mhz = -3.1\n", "out of range"),
])
def test_bandwidth_bad_log(log, message):
    with pytest.raises(MeasurementError, match=message):
        what_if.bandwidth_mhz(log)
