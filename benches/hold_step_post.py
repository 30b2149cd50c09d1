import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas
from meas import MeasurementError
from step_post import held_error

SAMPLE_BEFORE = 0.5e-9


def hold_errors(t, clock, source, stepped, reference, rising, name):
    """Error of the sample whose hold the step fell in, against the reference."""
    instant = meas.single_edge(t, source, rising, name)
    rises = meas.rising_edges(t, clock)
    falls = meas.falling_edges(t, clock)
    earlier, closing = rises[rises < instant], rises[rises > instant]
    if closing.size == 0:
        raise MeasurementError(f"{name} steps at {instant:.6g} s and no clock edge closes its hold")
    if earlier.size == 0:
        raise MeasurementError(f"{name} steps at {instant:.6g} s, before the first held sample")
    opened = falls[(falls > earlier[-1]) & (falls < instant)]
    if opened.size == 0 or instant > closing[0] - SAMPLE_BEFORE:
        raise MeasurementError(f"{name} steps at {instant:.6g} s, outside the hold before the sample")
    return float(held_error(t, closing[:1], stepped, reference)[0])


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    names = ["v(clk1)", "v(in1)", "v(in3)", "v(out1)", "v(out2)", "v(out3)", "v(out4)"]
    record = meas.read_wrdata(run / "hold_step.txt", names)
    t, clock = record[record.scale], record["v(clk1)"]
    up = hold_errors(t, clock, record["v(in1)"], record["v(out1)"], record["v(out2)"], True, "in1")
    down = hold_errors(t, clock, record["v(in3)"], record["v(out3)"], record["v(out4)"], False, "in3")

    print(f"hold_step_up_mv = {up * 1e3:.4f}")
    print(f"hold_step_down_mv = {down * 1e3:.4f}")
    print(f"hold_step_mv = {meas.largest_magnitude([up, down]) * 1e3:.4f}")


if __name__ == "__main__":
    main()
