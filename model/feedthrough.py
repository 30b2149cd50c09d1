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

    print("\n".join(fit.gate_figures(gates, c_hold)))
    print(f"feedthrough_model_db = {model:.3f}")


if __name__ == "__main__":
    main()
