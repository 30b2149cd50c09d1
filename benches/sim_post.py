import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import meas

SETTLING_CLOCKS = 20
SAMPLES = 128

# record and the tone's cycles in it
TONES = {"1m1": ("sim_1m1.txt", 7), "9m5": ("sim_9m5.txt", 61)}

if len(sys.argv) != 2 or sys.argv[1] not in TONES:
    sys.exit(f"usage: sim_post.py {'|'.join(TONES)}")
name, cycles = TONES[sys.argv[1]]

run = Path(os.environ.get("SIGNOFF_DIR", "."))
record = meas.read_wrdata(run / name, ("v(out)", "v(clk)"))
held = meas.held_samples(record[record.scale], record["v(out)"], record["v(clk)"],
                         before=0.5e-9, skip=SETTLING_CLOCKS, count=SAMPLES)
print(f"sfdr_dbc = {meas.sfdr_dbc(held, cycles):.3f}")
