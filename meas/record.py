from pathlib import Path

import numpy as np

from .errors import MeasurementError


class Record(dict):
    """Columns of one wrdata file by name; the first column is the scale."""

    def __init__(self, path, names, data):
        super().__init__((name, data[:, index]) for index, name in enumerate(names))
        self.path = path
        self.scale = names[0]

    def __missing__(self, name):
        raise MeasurementError(f"{self.path}: column {name!r} is absent (columns: {' '.join(self)})")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _find_bad_row(path, names, lines, rows):
    for number in rows:
        fields = lines[number - 1].split()
        if len(fields) != len(names):
            raise MeasurementError(f"{path}: line {number} has {len(fields)} columns, the header has {len(names)}")
        bad = [field for field in fields if not _is_number(field)]
        if bad:
            raise MeasurementError(f"{path}: line {number} has a non-numeric value {bad[0]!r}")


def read_wrdata(path, columns=()):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: record is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path}: record cannot be read ({error})") from None

    lines = text.splitlines()
    numbers = [number for number, line in enumerate(lines, 1) if line.strip()]
    if not numbers:
        raise MeasurementError(f"{path}: record is empty")

    # header
    names = lines[numbers[0] - 1].split()
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: line {numbers[0]} is not a header of column names (set wr_vecnames)")
    if len(names) < 2:
        raise MeasurementError(f"{path}: header names a single column")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path}: header repeats a column name")
    rows = numbers[1:]
    if not rows:
        raise MeasurementError(f"{path}: record has a header but no data rows")

    # rows
    try:
        data = np.loadtxt(lines[numbers[0]:], comments=None, ndmin=2)
    except ValueError:
        _find_bad_row(path, names, lines, rows)
        raise MeasurementError(f"{path}: rows cannot be read as numbers") from None
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path}: rows have {data.shape[1]} columns, the header has {len(names)}")

    # values
    for label, test in (("NaN", np.isnan), ("inf", np.isinf)):
        bad = test(data)
        if bad.any():
            row, column = np.argwhere(bad)[0]
            raise MeasurementError(f"{path}: line {rows[row]} has {label} in {names[column]}")
    step = np.diff(data[:, 0])
    if (step <= 0).any():
        row = int(np.flatnonzero(step <= 0)[0]) + 1
        raise MeasurementError(f"{path}: line {rows[row]} {names[0]} is not strictly increasing")

    record = Record(path, names, data)
    absent = [name for name in columns if name not in record]
    if absent:
        raise MeasurementError(f"{path}: column {absent[0]!r} is absent (columns: {' '.join(names)})")
    return record
