import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas

SETTLING_CLOCKS = 100
SAMPLES = 128

# record, cycles in the record, figure
TONES = {"1m1": ("sim_1m1.txt", 7, "sfdr_dbc"), "9m5": ("sim_9m5.txt", 61, "sfdr_dbc")}

run = Path(os.environ.get("SIGNOFF_DIR", "."))
for tone in sys.argv[1:]:
    name, cycles, figure = TONES[tone]
    record = meas.read_wrdata(run / name, ("v(out)", "v(clk)"))
    held = meas.held_samples(record[record.scale], record["v(out)"], record["v(clk)"],
                             before=0.5e-9, skip=SETTLING_CLOCKS, count=SAMPLES)
    print(f"{figure} = {meas.sfdr_dbc(held, cycles):.3f}")
