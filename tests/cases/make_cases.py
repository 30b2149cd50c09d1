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


def garbled(content, line, column):
    lines = content.splitlines()
    fields = lines[line].split()
    fields[column] = fields[column].replace("e", "#", 1)
    lines[line] = " " + "  ".join(fields)
    return "\n".join(lines) + "\n"


def dropped(content, column):
    return "".join(" " + "  ".join(line.split()[:column] + line.split()[column + 1:]) + "\n"
                   for line in content.splitlines())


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


def hold_step_record(up, down, up_before, down_before, step=87.5e-9, stop=102e-9, swapped=False):
    # piecewise linear columns on their own knots, so that samples read between rows are exact;
    # the errors hold only around the two sample instants (50 and 100 ns), and the stepped
    # circuits track their new level once the clock rises at 100.5 ns
    ns = 1e-9
    clock = ([0, 25, 26, 50, 51, 75, 76, 100, 101, 110], [HIGH, HIGH, 0, 0, HIGH, HIGH, 0, 0, HIGH, HIGH])
    rise = ([0, step / ns, step / ns + 1, 110], [0.5, 0.5, 1.3, 1.3])
    fall = (rise[0], [1.8 - level for level in rise[1]])

    def error(held, before, track):
        return [0, 44, 45, 55, 56, step / ns, step / ns + 1.5, 100.5, 101, 110], \
               [0, 0, before, before, 0, 0, held, held, track, track]

    low = ([0, 110], [1.5525, 1.5526])
    high = ([0, 110], [2.3854, 2.3852])
    up_error = error(up, up_before, 0.8)
    down_error = error(down, down_before, -0.8)
    knots = sorted({knot for pair in (clock, rise, up_error, down_error) for knot in pair[0] if knot * ns <= stop} | {stop / ns})
    t = np.array(knots) * ns

    def column(pair):
        return np.interp(t, np.array(pair[0]) * ns, pair[1])

    sources = (column(fall), column(rise)) if swapped else (column(rise), column(fall))
    columns = [t, column(clock), *sources,
               column(low) + column(up_error), column(low), column(high) + column(down_error), column(high)]
    names = ["time", "v(clk1)", "v(in1)", "v(in3)", "v(out1)", "v(out2)", "v(out3)", "v(out4)"]
    return names, list(zip(*columns))


def startup_record(pd_cell=((0, 0), (1.002, 0), (1.02, 30), (1.06, 10), (1.08, 9), (1.12, 10), (2, 10))):
    # piecewise linear in us and uA, on a 20 ns grid that holds every knot: the ramped cell comes
    # within 1 % of 10 uA for the last time at 0.696 us, and the woken cell at 1.116 us, 0.115 us
    # after pd falls through its half swing at 1.001 us
    us, ua = 1e-6, 1e-6
    knots = {
        "v(avdd1)": ((0, 0), (1, HIGH), (2, HIGH)),
        "v(pd2)": ((0, HIGH), (1.0, HIGH), (1.002, 0), (2, 0)),
        "cell1": ((0, 0), (0.4, 0), (0.5, 15), (0.7, 10), (2, 10)),
        "cell2": pd_cell,
        "cell3": ((0, 10), (2, 10)),
    }
    t = np.union1d(np.round(np.arange(0, 2.0001, 0.02), 6), [1.002])
    columns = [t * us]
    for name, pairs in knots.items():
        scale = 1 if name.startswith("v(") else ua
        columns.append(np.interp(t, *zip(*pairs)) * scale)
    return ["time", *knots], list(zip(*columns))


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
        "hold_step_up_larger.txt": text(*hold_step_record(0.31e-3, -0.12e-3, 2e-6, -4e-6)),
        "hold_step_down_larger.txt": text(*hold_step_record(0.12e-3, -0.31e-3, -4e-6, 2e-6)),
        "hold_step_signs_swapped.txt": text(*hold_step_record(-0.31e-3, 0.12e-3, 0.0, 0.0)),
        "hold_step_directions_swapped.txt": text(*hold_step_record(0.31e-3, -0.12e-3, 0.0, 0.0, swapped=True)),
        "hold_step_in_track.txt": text(*hold_step_record(0.31e-3, -0.12e-3, 0.0, 0.0, step=62.5e-9)),
        "hold_step_short.txt": text(*hold_step_record(0.31e-3, -0.12e-3, 0.0, 0.0, stop=100.2e-9)),
        "hold_step_garbled.txt": garbled(text(*hold_step_record(0.31e-3, -0.12e-3, 2e-6, -4e-6)), 9, 4),
        "hold_step_no_reference.txt": dropped(text(*hold_step_record(0.31e-3, -0.12e-3, 2e-6, -4e-6)), 7),
        "gm_startup_small.txt": text(*startup_record()),
        "gm_startup_dead.txt": text(*startup_record(pd_cell=((0, 0), (2, 0)))),
        "gm_startup_garbled.txt": garbled(text(*startup_record()), 40, 3),
        "gm_startup_no_awake.txt": dropped(text(*startup_record()), 5),
    }


if __name__ == "__main__":
    for name, content in cases().items():
        (FOLDER / name).write_text(content)
