from pathlib import Path

import numpy as np
import pytest

from meas import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_columns_by_name():
    record = read_wrdata(CASES / "small.txt", ["v(out)", "v(clk)"])
    assert list(record) == ["time", "v(out)", "v(clk)"]
    assert record.scale == "time"
    assert np.allclose(record["time"], np.arange(6) * 1e-9)
    assert np.allclose(record["v(out)"], 0.9 + 0.01 * np.arange(6))


@pytest.mark.parametrize("name, fault", [
    ("absent.txt", "record is missing"),
    ("empty.txt", "record is empty"),
    ("header_only.txt", "no data rows"),
    ("no_header.txt", "not a header of column names"),
    ("nan_row.txt", "line 4 has NaN in v\\(out\\)"),
    ("garbled_row.txt", "line 5 has a non-numeric value"),
    ("wrong_columns.txt", "line 6 has 2 columns, the header has 3"),
    ("time_backwards.txt", "line 5 time is not strictly increasing"),
])
def test_bad_record_fails(name, fault):
    with pytest.raises(MeasurementError, match=fault):
        read_wrdata(CASES / name)


def test_absent_column_fails():
    with pytest.raises(MeasurementError, match="column 'v\\(hold\\)' is absent"):
        read_wrdata(CASES / "small.txt", ["v(out)", "v(hold)"])
    record = read_wrdata(CASES / "small.txt")
    with pytest.raises(MeasurementError, match="column 'v\\(hold\\)' is absent"):
        record["v(hold)"]
