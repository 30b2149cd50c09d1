import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas

EDGE = 50e-9
WINDOW = (EDGE + 5e-9, EDGE + 24e-9)

run = Path(os.environ.get("SIGNOFF_DIR", "."))
record = meas.read_wrdata(run / "droop.txt", ("v(x1.xcore.hold)", "v(x2.xcore.hold)", "v(nullhold)"))
t = record[record.scale]

slopes = [meas.slope_uv_per_ns(t, record[name], *WINDOW) for name in ("v(x1.xcore.hold)", "v(x2.xcore.hold)")]
print(f"droop_low_uv_per_ns = {slopes[0]:.5f}")
print(f"droop_high_uv_per_ns = {slopes[1]:.5f}")
print(f"droop_uv_per_ns = {meas.droop_uv_per_ns(slopes):.5f}")
print(f"droop_null_uv_per_ns = {abs(meas.slope_uv_per_ns(t, record['v(nullhold)'], *WINDOW)):.3g}")
