import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import supply_rejection_post as post  # noqa: E402
from meas import MeasurementError, ratio_db, read_wrdata  # noqa: E402

VDD = 3.3
RIPPLE = 10e-3
OMEGA = 2 * math.pi * post.TONE
EDGE = post.EDGE
NAMES = ["time", "v(avdd)", "v(clk)", "v(out)", "v(x1.xcore.hold)", "v(quietout)", "v(x2.xcore.hold)"]


def time_grid():
    # uneven steps, finer around the hold edge, as the simulator takes them
    coarse = np.cumsum(np.random.default_rng(7).uniform(0.05e-9, 0.15e-9, 9000))
    fine = np.linspace(EDGE - 2e-9, EDGE + 5e-9, 400)
    t = np.unique(np.concatenate(([0.0], coarse[coarse < 0.88e-6], fine, [0.88e-6])))
    return t


def record(track_db=-37.0, out_db=-30.0, hold_db=-35.0, null_db=None, edge=EDGE, ripple=RIPPLE, settle=0.4e-3):
    """Columns of a run whose rippled nodes move by known fractions of the ripple, on top of the
    quiet circuit's droop, pedestal and slow settling."""
    t = time_grid()
    held = t >= edge
    avdd = VDD + ripple * np.sin(OMEGA * t)
    clk = np.interp(t, [0, edge - 1e-9, edge], [VDD, VDD, 0.0])

    # quiet circuit: a level, then a pedestal, droop and a settling that no tone fit would ignore
    after = np.where(held, t - edge, 0.0)
    settling = np.where(held, settle * np.exp(-after / 150e-9), 0.0)
    quiet_hold = 0.9 - np.where(held, 2e-3 + 3e3 * after, 0.0) + settling
    quiet_out = quiet_hold + 1.2 + 1.5 * settling
    if null_db is not None:
        quiet_hold = quiet_hold + ripple * 10 ** (null_db / 20) * np.cos(OMEGA * t) * held

    def share(db, phase):
        return ripple * 10 ** (db / 20) * np.sin(OMEGA * t + phase)

    out = quiet_out + np.where(held, share(out_db, 0.3), share(track_db, 0.45))
    hold = quiet_hold + np.where(held, share(hold_db, 0.15), share(track_db, 0.4))
    return np.column_stack([t, avdd, clk, out, hold, quiet_out, quiet_hold])


def write(path, data, names=NAMES):
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(tmp_path, **case):
    return post.figures(read_wrdata(write(tmp_path / post.RECORD, record(**case)), post.COLUMNS))


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "supply_rejection_post.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_known_rejection(tmp_path):
    found = figures(tmp_path)
    assert found["supply_rejection_track_db"] == pytest.approx(-37.0, abs=0.01)
    assert found["supply_rejection_out_db"] == pytest.approx(-30.0, abs=0.01)
    assert found["supply_rejection_hold_db"] == pytest.approx(-35.0, abs=0.01)
    assert found["supply_rejection_null_db"] < -55


def test_settling_of_the_quiet_circuit_is_subtracted(tmp_path):
    # fifty times the settling, which the hold node alone would read as part of the tone
    data = read_wrdata(write(tmp_path / post.RECORD, record(settle=20e-3)), post.COLUMNS)
    t, traces = post.window(data, post.HOLD, track=False)
    alone = ratio_db(t, traces["v(x1.xcore.hold)"], traces["v(avdd)"], post.TONE).db
    assert abs(alone + 35.0) > 1
    assert post.rejection_db(t, traces, "hold") == pytest.approx(-35.0, abs=0.01)
    with pytest.raises(MeasurementError, match="null case reads"):
        post.figures(data)


def test_main_prints_every_figure(tmp_path):
    write(tmp_path / post.RECORD, record())
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(printed) == {"supply_rejection_track_db", "supply_rejection_out_db", "supply_rejection_hold_db",
                            "supply_rejection_null_db"}
    assert float(printed["supply_rejection_out_db"]) == pytest.approx(-30.0, abs=0.01)


def test_loud_null_case_fails(tmp_path):
    with pytest.raises(MeasurementError, match="null case reads"):
        figures(tmp_path, null_db=-50.0)


def test_clock_edge_inside_a_window_fails(tmp_path):
    with pytest.raises(MeasurementError, match="clk leaves the hold phase"):
        figures(tmp_path, edge=EDGE + 20e-9)
    with pytest.raises(MeasurementError, match="clk leaves the track phase"):
        figures(tmp_path, edge=EDGE - 20e-9)


def test_record_without_a_hold_fails(tmp_path):
    with pytest.raises(MeasurementError, match="record has no hold"):
        figures(tmp_path, edge=1e-6)


def test_missing_ripple_fails(tmp_path):
    with pytest.raises(MeasurementError, match="reference has no tone"):
        figures(tmp_path, ripple=0.0)


def test_quiet_circuit_on_the_rippled_nodes_fails(tmp_path):
    data = record()
    data[:, 5], data[:, 6] = data[:, 3], data[:, 4]
    with pytest.raises(MeasurementError, match="exactly zero"):
        post.figures(read_wrdata(write(tmp_path / post.RECORD, data), post.COLUMNS))


def test_short_record_fails(tmp_path):
    data = record()
    with pytest.raises(MeasurementError, match="leaves the record"):
        post.figures(read_wrdata(write(tmp_path / post.RECORD, data[data[:, 0] < 0.8e-6]), post.COLUMNS))


@pytest.mark.parametrize("case, message", [
    ("supply_rejection_garbled.txt", "non-numeric value"),
    ("supply_rejection_no_hold.txt", "record has no hold"),
    ("supply_rejection_no_hold_column.txt", "'v(x1.xcore.hold)' is absent"),
    (None, "record is missing"),
])
def test_garbled_or_missing_record_exits_non_zero(tmp_path, case, message):
    if case:
        (tmp_path / post.RECORD).write_text((CASES / case).read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert "=" not in result.stdout
