import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas

TONE = 9.53125e6
WINDOW = (60e-9, 0.95e-6)

run = Path(os.environ.get("SIGNOFF_DIR", "."))
record = meas.read_wrdata(run / "feedthrough.txt", ("v(in)", "v(out)", "v(x1.xcore.hold)", "v(x1.inb)"))
t = record[record.scale]
window = (t >= WINDOW[0]) & (t <= WINDOW[1])
t = t[window]
trace = {name: values[window] for name, values in record.items()}


def ratio(out, ref):
    return meas.ratio_db(t, trace[out], trace[ref], TONE)


print(f"feedthrough_db = {ratio('v(x1.xcore.hold)', 'v(in)').db:.3f}")
print(f"feedthrough_out_db = {ratio('v(out)', 'v(in)').db:.3f}")

copy = ratio("v(x1.inb)", "v(in)")
print(f"copy_gain_db = {copy.db:.3f}")
print(f"copy_phase_deg = {math.degrees(math.remainder(copy.phase - math.pi, 2 * math.pi)):.3f}")
print(f"cancellation_depth_db = {meas.cancellation_depth_db(copy):.3f}")
