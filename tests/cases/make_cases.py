# generates the wrdata records in this folder; run it again after changing a case
# python3 tests/cases/make_cases.py
from pathlib import Path

import numpy as np

FOLDER = Path(__file__).resolve().parent
PERIOD = 50e-9
EDGE = 1e-9
TRACK = 25e-9
HIGH = 3.3
OFFSET = 0.9
AMPLITUDE = 0.4


def held_record(periods, cycles, samples, hd3_dbc, constant=False):
    # the output tracks a clean tone and holds it with a known third harmonic,
    # so samples read on the wrong clock edge see no distortion
    frequency = cycles / (samples * PERIOD)
    hd3 = AMPLITUDE * 10 ** (hd3_dbc / 20)

    def tone(t):
        return OFFSET if constant else OFFSET + AMPLITUDE * np.cos(2 * np.pi * frequency * t + 0.2)

    def held(t):
        phase = 2 * np.pi * frequency * t + 0.2
        return OFFSET if constant else tone(t) + hd3 * np.cos(3 * phase)

    rows = []
    previous = tone(0.0)
    for k in range(periods):
        start = k * PERIOD
        rows.append((start, previous, 0.0))
        for offset in np.arange(EDGE, TRACK + EDGE / 2, 4e-9):
            rows.append((start + offset, tone(start + offset), HIGH))
        previous = held(start + TRACK + EDGE / 2)
        rows.append((start + TRACK + EDGE, previous, 0.0))
    rows.append((periods * PERIOD, previous, 0.0))
    return ["time", "v(out)", "v(clk)"], rows


def small_record():
    return ["time", "v(out)", "v(clk)"], [(k * 1e-9, 0.9 + 0.01 * k, 0.0 if k < 3 else HIGH) for k in range(6)]


def text(names, rows):
    lines = [" " + "".join(f"{name:<23}" for name in names)]
    lines += [" " + "  ".join(field if isinstance(field, str) else f"{field:.12e}" for field in row) for row in rows]
    return "\n".join(lines) + "\n"


def damaged(row, column, field):
    names, rows = small_record()
    rows = [[f"{value:.12e}" for value in values] for values in rows]
    if field is None:
        del rows[row][column]
    else:
        rows[row][column] = field
    return text(names, rows)


def cases():
    names, rows = small_record()
    small = text(names, rows)
    return {
        "held_hd3.txt": text(*held_record(periods=129, cycles=7, samples=128, hd3_dbc=-60)),
        "held_short.txt": text(*held_record(periods=10, cycles=7, samples=128, hd3_dbc=-60)),
        "held_constant.txt": text(*held_record(periods=20, cycles=7, samples=128, hd3_dbc=-60, constant=True)),
        "small.txt": small,
        "empty.txt": "",
        "header_only.txt": small.splitlines(keepends=True)[0],
        "no_header.txt": "".join(small.splitlines(keepends=True)[1:]),
        "nan_row.txt": damaged(2, 1, "nan"),
        "garbled_row.txt": damaged(3, 1, "9.3000#0000000e-01"),
        "wrong_columns.txt": damaged(4, 2, None),
        "time_backwards.txt": damaged(3, 0, f"{1e-9:.12e}"),
    }


if __name__ == "__main__":
    for name, content in cases().items():
        (FOLDER / name).write_text(content)
