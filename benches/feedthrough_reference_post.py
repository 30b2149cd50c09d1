import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas

TONE = 9.53125e6
WINDOW = (60e-9, 0.95e-6)

run = Path(os.environ.get("SIGNOFF_DIR", "."))
record = meas.read_wrdata(run / "reference.txt", ("v(in1)", "v(x1.hold)", "v(x2.xcore.hold)"))
t = record[record.scale]
window = (t >= WINDOW[0]) & (t <= WINDOW[1])
t = t[window]
trace = {name: values[window] for name, values in record.items()}

print(f"feedthrough_nocancel_db = {meas.ratio_db(t, trace['v(x1.hold)'], trace['v(in1)'], TONE).db:.3f}")

# null case: the tone found on a DC-held hold node, against the driven input's amplitude
floor = meas.fit_tone(t, trace["v(x2.xcore.hold)"], TONE).amplitude / meas.fit_tone(t, trace["v(in1)"], TONE).amplitude
print(f"feedthrough_floor_db = {20 * math.log10(floor):.3f}")
