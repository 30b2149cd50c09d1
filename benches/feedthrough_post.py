import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas

TONE = 9.53125e6
WINDOW = (60e-9, 0.95e-6)

run = Path(os.environ.get("SIGNOFF_DIR", "."))
record = meas.read_wrdata(run / "feedthrough.txt",
                          ("v(in1)", "v(out1)", "v(x1.hold)", "v(x1.inb)", "v(in2)", "v(hold2)", "v(x3.hold)"))
t = record[record.scale]
window = (t >= WINDOW[0]) & (t <= WINDOW[1])
t = t[window]
trace = {name: values[window] for name, values in record.items()}


def ratio(out, ref):
    return meas.ratio_db(t, trace[out], trace[ref], TONE)


held = ratio("v(x1.hold)", "v(in1)")
print(f"feedthrough_db = {held.db:.3f}")
print(f"feedthrough_out_db = {ratio('v(out1)', 'v(in1)').db:.3f}")
print(f"feedthrough_nocancel_db = {ratio('v(hold2)', 'v(in2)').db:.3f}")

# null case: the tone found on a DC-held hold node, against the driven input's amplitude
floor = meas.fit_tone(t, trace["v(x3.hold)"], TONE).amplitude / meas.fit_tone(t, trace["v(in1)"], TONE).amplitude
print(f"feedthrough_floor_db = {20 * math.log10(floor):.3f}")

copy = ratio("v(x1.inb)", "v(in1)")
print(f"copy_gain_db = {copy.db:.3f}")
print(f"copy_phase_deg = {math.degrees(math.remainder(copy.phase - math.pi, 2 * math.pi)):.3f}")
