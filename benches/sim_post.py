import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas

SETTLING_CLOCKS = 100
SAMPLES = 128

run = Path(os.environ.get("SIGNOFF_DIR", "."))
for name, cycles, figure in (("sim_1m1.txt", 7, "sfdr_dbc"), ("sim_9m5.txt", 61, "sfdr_9m5_dbc")):
    record = meas.read_wrdata(run / name, ("v(out)", "v(clk)"))
    held = meas.held_samples(record[record.scale], record["v(out)"], record["v(clk)"],
                             before=0.5e-9, skip=SETTLING_CLOCKS, count=SAMPLES)
    print(f"{figure} = {meas.sfdr_dbc(held, cycles):.3f}")
