import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas
from meas import MeasurementError

TONE = 9.53125e6
EDGE = 450e-9
TRACK = (20e-9, 440e-9)
HOLD = (EDGE + 10e-9, 880e-9)
NULL_MARGIN = 20
RECORD = "supply_rejection.txt"
RIPPLE = "v(avdd)"
CLOCK = "v(clk)"
PAIRS = {"out": ("v(out)", "v(quietout)"), "hold": ("v(x1.xcore.hold)", "v(x2.xcore.hold)")}
COLUMNS = (RIPPLE, CLOCK, *(name for pair in PAIRS.values() for name in pair))


def check_hold(record):
    t, clock = record[record.scale], record[CLOCK]
    try:
        falls = meas.falling_edges(t, clock)
    except MeasurementError:
        falls = []
    if len(falls) == 0:
        raise MeasurementError(f"record has no hold, clk never falls between {t[0]:.6g} and {t[-1]:.6g} s")


def window(record, span, track):
    """Time and traces of one span, which must lie in the record with clk in the named phase throughout."""
    t = record[record.scale]
    start, stop = span
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:.6g} to {stop:.6g} s leaves the record ({t[0]:.6g} to {t[-1]:.6g} s)")
    inside = (t >= start) & (t <= stop)
    traces = {name: values[inside] for name, values in record.items()}

    # a moved clock edge inside the window must fail, not blur the fit
    threshold = np.mean(traces[RIPPLE]) / 2
    clock = traces[CLOCK]
    if (clock.min() <= threshold) if track else (clock.max() >= threshold):
        phase = "track" if track else "hold"
        raise MeasurementError(f"clk leaves the {phase} phase between {start:.6g} and {stop:.6g} s")
    return t[inside], traces


def rejection_db(t, traces, node):
    # the quiet circuit's trace carries the droop, pedestal and bias settling, so subtracting it
    # leaves the ripple's effect alone
    rippled, quiet = PAIRS[node]
    return meas.ratio_db(t, traces[rippled] - traces[quiet], traces[RIPPLE], TONE).db


def null_db(t, traces):
    """Largest tone that the fit finds on the quiet circuit, against the ripple."""
    ripple = meas.fit_tone(t, traces[RIPPLE], TONE).amplitude
    residue = max(meas.fit_tone(t, traces[quiet], TONE).amplitude for _, quiet in PAIRS.values())
    if residue == 0:
        raise MeasurementError("the quiet circuit fits exactly zero, so its columns are likely dead nodes")
    return 20 * math.log10(residue / ripple)


def figures(record):
    check_hold(record)

    t, track = window(record, TRACK, track=True)
    result = {"supply_rejection_track_db": rejection_db(t, track, "out")}

    t, hold = window(record, HOLD, track=False)
    result["supply_rejection_out_db"] = rejection_db(t, hold, "out")
    result["supply_rejection_hold_db"] = rejection_db(t, hold, "hold")

    # subtraction removes the quiet circuit's droop and settling only to first order, so they must
    # stay well below what is measured
    null = null_db(t, hold)
    smallest = min(result["supply_rejection_out_db"], result["supply_rejection_hold_db"])
    if null > smallest - NULL_MARGIN:
        raise MeasurementError(f"null case reads {null:.1f} dB, less than {NULL_MARGIN:g} dB below {smallest:.1f} dB")
    result["supply_rejection_null_db"] = null
    return result


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(meas.read_wrdata(run / RECORD, COLUMNS))
    except MeasurementError as error:
        sys.exit(f"supply_rejection_post: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
