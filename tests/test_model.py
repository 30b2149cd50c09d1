import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from model import simulate

CASES = Path(__file__).resolve().parent / "cases"
TABLE = CASES / "model_parameters.txt"
PERIOD = 50e-9
FALL = 25.5e-9


def table(path=TABLE):
    values, rows = {}, []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "corner":
            continue
        if len(fields) == 2:
            values[fields[0]] = float(fields[1])
        else:
            rows.append([float(field) for field in fields])
    return values, np.array(rows)


@pytest.mark.parametrize("level", [0.6, 1.2])
def test_held_level(level):
    values, rows = table()
    v, t_off, charge, leak, out = (rows[:, column] for column in (0, 2, 3, 4, 5))
    held = level + np.interp(level, v, charge) / values["c_hold"]
    hold_time = PERIOD - FALL - np.interp(level, v, t_off)
    expected = held - np.interp(held, v, leak) / values["c_hold"] * hold_time

    record = simulate.sample_record(TABLE, 1e6, 0.0, 3, 1, offset=level)
    assert record["t"] == pytest.approx([PERIOD, 2 * PERIOD, 3 * PERIOD], rel=1e-9)
    assert record["v"] == pytest.approx(np.full(3, expected), abs=1e-6)
    assert record["out"] == pytest.approx(np.interp(record["v"], v, out), abs=1e-9)


# a leading copy delays the sampling gate's term instead, and an uninverted one adds the charges
@pytest.mark.parametrize("case", ["", "_lead", "_uninverted"])
def test_feedthrough_figure(case):
    path = CASES / f"model_parameters{case}.txt"
    values, _ = table(path)
    omega = 2 * math.pi * simulate.FEEDTHROUGH_TONE
    ratio = values["k_sample"] - values["k_cancel"] * values["copy_gain"] * cmath.exp(-1j * omega * values["copy_delay"])
    record = simulate.feedthrough_record(path)
    assert record["t"].size == simulate.FEEDTHROUGH_POINTS
    assert simulate.feedthrough_ratio(record).db == pytest.approx(20 * math.log10(abs(ratio)), abs=0.1)
    assert simulate.feedthrough_ratio(record, "inb").db == pytest.approx(20 * math.log10(abs(values["copy_gain"])), abs=0.01)


@pytest.mark.parametrize("case, message", [
    ("garbled", "'3.1OOe-11', not a number"),
    ("truncated", "row 8 of 13 in .* has 3 fields, not 6"),
    ("short", "ends before row 13 of 13"),
    ("nan", "'nan', not a number"),
    ("order", "has k_cancel where k_sample is expected"),
    ("missing", "has copy_level where copy_delay is expected"),
    ("unsorted", "v of row 7 of 13 .* does not increase"),
    ("extra_row", "more rows than points"),
    ("no_wake", "has points where t_wake is expected"),
    ("wake_negative", "t_wake not below 0"),
])
def test_bad_table_fails(case, message):
    with pytest.raises(simulate.ModelError, match=message):
        simulate.feedthrough_record(CASES / f"model_parameters_{case}.txt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(simulate.ModelError, match="no parameter table"):
        simulate.held_samples(tmp_path / "absent.txt", 1e6, 0.4, 4, 1)


def test_bad_record_fails():
    record = CASES / "model_samples_nan.txt"
    with pytest.raises(simulate.ModelError, match="line 3 holds NaN"):
        simulate.read_record(record, simulate.SAMPLE_COLUMNS, 2)
    with pytest.raises(simulate.ModelError, match="has 2 rows, not 3"):
        simulate.read_record(record, simulate.SAMPLE_COLUMNS, 3)
