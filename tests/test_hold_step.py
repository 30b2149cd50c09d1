import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import meas
from hold_step_post import hold_errors
from meas import MeasurementError


def post(tmp_path, case):
    if case is not None:
        shutil.copy(CASES / case, tmp_path / "hold_step.txt")
    result = subprocess.run([sys.executable, str(ROOT / "benches/hold_step_post.py")], cwd=ROOT,
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    return result, {name: float(value) for name, value in figures.items()}


def columns(case):
    record = meas.read_wrdata(CASES / case)
    return record[record.scale], [record[name] for name in list(record)[1:]]


@pytest.mark.parametrize("case, up, down, worst", [
    ("hold_step_up_larger.txt", 0.31, -0.12, 0.31),
    ("hold_step_down_larger.txt", 0.12, -0.31, 0.31),
    ("hold_step_signs_swapped.txt", -0.31, 0.12, 0.31),
])
def test_post_prints_known_errors(tmp_path, case, up, down, worst):
    result, figures = post(tmp_path, case)
    assert result.returncode == 0, result.stderr
    assert figures["hold_step_up_mv"] == pytest.approx(up, abs=1e-4)
    assert figures["hold_step_down_mv"] == pytest.approx(down, abs=1e-4)
    assert figures["hold_step_mv"] == pytest.approx(worst, abs=1e-4)
    assert sorted(figures) == ["hold_step_down_mv", "hold_step_mv", "hold_step_up_mv"]


def test_error_of_the_closing_sample():
    t, (clock, rise, fall, up, low, down, high) = columns("hold_step_up_larger.txt")
    assert hold_errors(t, clock, rise, up, low, True, "in1") == pytest.approx(0.31e-3, abs=1e-12)
    assert hold_errors(t, clock, fall, down, high, False, "in3") == pytest.approx(-0.12e-3, abs=1e-12)


@pytest.mark.parametrize("case, message", [
    ("hold_step_directions_swapped.txt", "in1 must rise exactly once"),
    ("hold_step_in_track.txt", "outside the hold before the sample"),
    ("hold_step_short.txt", "no clock edge closes its hold"),
    ("hold_step_garbled.txt", "non-numeric value"),
    ("hold_step_no_reference.txt", "'v(out4)' is absent"),
])
def test_post_fails_on_a_bad_record(tmp_path, case, message):
    result, figures = post(tmp_path, case)
    assert result.returncode != 0
    assert not figures
    assert "MeasurementError" in result.stderr
    assert message in result.stderr


def test_post_fails_without_a_record(tmp_path):
    result, figures = post(tmp_path, None)
    assert result.returncode != 0
    assert not figures
    assert "record is missing" in result.stderr


def test_step_before_the_first_sample_fails():
    t, (clock, rise, fall, up, low, down, high) = columns("hold_step_up_larger.txt")
    early = 0.5 + 0.8 * (t > 30e-9)
    with pytest.raises(MeasurementError, match="before the first held sample"):
        hold_errors(t, clock, early, up, low, True, "in1")
