import contextlib
import math
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
import meas  # noqa: E402

BUILD = ROOT / "build" / "model"
SOURCES = (ROOT / "model" / "wurch.sv", ROOT / "model" / "drive_wurch.sv")
PROGRAM = BUILD / "drive_wurch.vvp"

FEEDTHROUGH_TONE = 9.53125e6
FEEDTHROUGH_WINDOW = (60e-9, 0.95e-6)
FEEDTHROUGH_POINTS = 47501
FEEDTHROUGH_COLUMNS = ("t", "in", "v", "out", "inb")
SAMPLE_COLUMNS = ("t", "out", "v")


class ModelError(RuntimeError):
    """The model did not build or run, or its record cannot be trusted."""


def compile():
    """Build drive_wurch into build/model/, again only when a source is newer than the build."""
    if PROGRAM.exists() and all(PROGRAM.stat().st_mtime >= source.stat().st_mtime for source in SOURCES):
        return PROGRAM
    BUILD.mkdir(parents=True, exist_ok=True)

    # parallel callers each build their own file and the last one to finish is kept
    partial = PROGRAM.with_name(f"{PROGRAM.name}.{os.getpid()}")
    command = ["iverilog", "-g2012", "-o", str(partial), *map(str, SOURCES)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise ModelError(f"cannot run iverilog: {error}") from None
    if result.returncode != 0 or not partial.is_file():
        partial.unlink(missing_ok=True)
        raise ModelError(f"iverilog failed with code {result.returncode}:\n{result.stdout}{result.stderr}")
    os.replace(partial, PROGRAM)
    return PROGRAM


def read_record(path, columns, rows):
    """Read a record of drive_wurch: a header naming the columns, then exactly `rows` lines of numbers."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no record at {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != tuple(columns):
        raise ModelError(f"{path} does not start with the header '{' '.join(columns)}'")
    if len(lines) - 1 != rows:
        raise ModelError(f"{path} has {len(lines) - 1} rows, not {rows}")

    values = np.empty((rows, len(columns)))
    for index, line in enumerate(lines[1:]):
        fields = line.split()
        if len(fields) != len(columns):
            raise ModelError(f"{path} line {index + 2} has {len(fields)} fields, not {len(columns)}")
        try:
            values[index] = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path} line {index + 2} is not numeric: {line!r}") from None
    if not np.isfinite(values).all():
        row = int(np.flatnonzero(~np.isfinite(values).all(axis=1))[0])
        raise ModelError(f"{path} line {row + 2} holds NaN or inf: {lines[row + 1]!r}")
    return {name: values[:, column] for column, name in enumerate(columns)}


def plusarg(name, value, least=-math.inf):
    value = float(value)
    if not math.isfinite(value) or value < least:
        raise ModelError(f"{name} must be finite and at least {least}, got {value}")
    return f"+{name}={value!r}"


def source(frequency, amplitude, offset, vcm):
    if not frequency > 0:
        raise ModelError(f"frequency must be positive, got {frequency}")
    return [plusarg("frequency", frequency), plusarg("amplitude", amplitude, 0),
            plusarg("offset", offset), plusarg("vcm", vcm)]


def run(parameters, plusargs, columns, rows, folder=None, name="record.txt"):
    """Run drive_wurch on a parameter table, in `folder` or in a temporary folder, and read its record."""
    program = compile()
    parameters = Path(parameters).resolve()
    if not parameters.is_file():
        raise ModelError(f"no parameter table at {parameters}")

    if folder is None:
        place = tempfile.TemporaryDirectory(prefix="wurch_model_")
    else:
        Path(folder).mkdir(parents=True, exist_ok=True)
        place = contextlib.nullcontext(str(folder))
    with place as directory:
        record = Path(directory) / name
        record.unlink(missing_ok=True)
        command = ["vvp", "-n", str(program), f"+parameters={parameters}", f"+out={record}", *plusargs]
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=directory)
        except OSError as error:
            raise ModelError(f"cannot run vvp: {error}") from None
        output = result.stdout + result.stderr
        if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
            raise ModelError(f"model run failed with code {result.returncode}:\n{output.strip()}")
        return read_record(record, columns, rows)


def feedthrough_record(parameters, frequency=FEEDTHROUGH_TONE, amplitude=0.4, offset=0.9, vcm=0.9, folder=None):
    """One track phase, then hold to 0.95 us: t, in, v, out and inb every 20 ps."""
    plusargs = ["+mode=feedthrough", *source(frequency, amplitude, offset, vcm)]
    return run(parameters, plusargs, FEEDTHROUGH_COLUMNS, FEEDTHROUGH_POINTS, folder, "model_feedthrough.txt")


def feedthrough_ratio(record, column="v"):
    """Tone on `column` against in, fitted over 60 ns to 0.95 us as on the transistors."""
    t = record["t"]
    window = (t >= FEEDTHROUGH_WINDOW[0]) & (t <= FEEDTHROUGH_WINDOW[1])
    return meas.ratio_db(t[window], record[column][window], record["in"][window], FEEDTHROUGH_TONE)


def feedthrough_db(parameters, folder=None):
    """Hold-mode feedthrough of the model in dB, at the hold node."""
    return feedthrough_ratio(feedthrough_record(parameters, folder=folder)).db


def sample_record(parameters, frequency, amplitude, samples, skip, offset=0.9, vcm=0.9, folder=None):
    """Held samples 0.5 ns before each rising clock edge at 20 MS/s: t, out and v."""
    if int(samples) != samples or samples < 1 or int(skip) != skip or skip < 0:
        raise ModelError(f"samples must be a positive and skip a non-negative whole number, got {samples} and {skip}")
    plusargs = ["+mode=samples", *source(frequency, amplitude, offset, vcm),
                f"+samples={int(samples)}", f"+skip={int(skip)}"]
    return run(parameters, plusargs, SAMPLE_COLUMNS, int(samples), folder, "model_samples.txt")


def held_samples(parameters, frequency, amplitude, samples, skip, offset=0.9, vcm=0.9, folder=None):
    """out at each held sample."""
    return sample_record(parameters, frequency, amplitude, samples, skip, offset, vcm, folder)["out"]
