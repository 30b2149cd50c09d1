import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import fit, simulate  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    gates, c_hold, _, _ = fit.fit(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                  os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), wake=False)
    model = simulate.feedthrough_db(folder / "parameters.txt", folder=folder)

    print(f"model_k_sample_db = {20 * math.log10(gates['k_sample']):.3f}")
    print(f"model_k_cancel_db = {20 * math.log10(gates['k_cancel']):.3f}")
    print(f"model_copy_gain_db = {20 * math.log10(abs(gates['copy_gain'])):.3f}")
    print(f"model_copy_sign = {1 if gates['copy_gain'] > 0 else -1}")
    print(f"model_copy_delay_ps = {gates['copy_delay'] * 1e12:.2f}")
    print(f"model_c_hold_pf = {c_hold * 1e12:.4f}")
    print(f"feedthrough_model_db = {model:.3f}")


if __name__ == "__main__":
    main()
