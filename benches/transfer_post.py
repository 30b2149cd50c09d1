import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas
from meas import MeasurementError
from meas.checks import vector

LEVELS = (0.5, 0.7, 0.9, 1.1, 1.3)
MIDDLE = 0.9
SETTLING_CLOCKS = 50
SAMPLES = 19


def line_fit(x, y):
    """Least-squares line y = gain x + intercept, with the residual of each point."""
    x = vector(x, "x")
    y = vector(y, "y")
    if x.size != y.size:
        raise MeasurementError(f"{x.size} levels but {y.size} values")
    if x.size < 3:
        raise MeasurementError(f"{x.size} points leave no residual to judge a line by")
    if np.ptp(x) == 0:
        raise MeasurementError("every level is the same")
    gain, intercept = np.polyfit(x, y, 1)
    return float(gain), float(intercept), y - (gain * x + intercept)


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    outputs, holds = [], []
    for level in LEVELS:
        record = meas.read_wrdata(run / f"transfer_{level}.txt", ["v(clk)", "v(out)", "v(x1.xcore.hold)"])
        t = record[record.scale]
        edges = meas.rising_edges(t, record["v(clk)"])
        outputs.append(meas.held_samples(t, record["v(out)"], edges=edges, skip=SETTLING_CLOCKS, count=SAMPLES))
        holds.append(meas.held_samples(t, record["v(x1.xcore.hold)"], edges=edges, skip=SETTLING_CLOCKS, count=SAMPLES))

    gain, intercept, residuals = line_fit(LEVELS, [samples.mean() for samples in outputs])
    pedestal = holds[LEVELS.index(MIDDLE)].mean() - MIDDLE

    print(f"transfer_gain = {gain:.6f}")
    print(f"transfer_offset_v = {gain * MIDDLE + intercept - MIDDLE:.5f}")
    print(f"transfer_pedestal_mv = {pedestal * 1e3:.3f}")
    print(f"transfer_nonlinearity_mv = {np.max(np.abs(residuals)) * 1e3:.4f}")
    print(f"transfer_drift_mv = {max(np.ptp(samples) for samples in outputs) * 1e3:.4f}")


if __name__ == "__main__":
    main()
