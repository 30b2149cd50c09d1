import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas
from meas import MeasurementError
from meas.fit import interval_weights

# the current is averaged over whole clocks, the first of them this long after pd rises
SETTLE = 500e-9
PERIOD = 50e-9


def mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two points between {start:.3g} and {stop:.3g} s")
    weights = interval_weights(t[inside])
    return float(np.sum(weights * v[inside]) / np.sum(weights))


def powerdown_figures(t, supply_current, pd, out, ibias, phi):
    instant = meas.single_edge(t, pd, rising=True, name="pd")
    clocks = int((t[-1] - instant - SETTLE) // PERIOD)
    if clocks < 4:
        raise MeasurementError(f"only {clocks} whole clocks after the settling time, fewer than 4")
    stop = t[-1]
    start = stop - clocks * PERIOD
    down = (t >= start) & (t <= stop)
    before = (t >= instant - 100e-9) & (t < instant)
    if not before.any():
        raise MeasurementError("no record in the 100 ns before pd rises")
    return {
        "powerdown_ua": -mean(t, supply_current, start, stop) * 1e6,
        "powerdown_out_mv": float(np.max(np.abs(out[down]))) * 1e3,
        "powerdown_phi_v": float(np.max(phi[down])),
        "powerdown_ibias_shift_mv": (mean(t, ibias, start, stop) - mean(t, ibias, instant - 100e-9, instant)) * 1e3,
    }


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["i(vdd)", "v(pd)", "v(out)", "v(ibias)", "v(x1.xcore.phi)"]
    record = meas.read_wrdata(run / "powerdown.txt", names)
    t = record[record.scale]
    for name, value in powerdown_figures(t, *(record[name] for name in names)).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
