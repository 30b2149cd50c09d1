import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import meas  # noqa: E402
from model import fit, simulate  # noqa: E402

SIM_TONE = 1.09375e6
SIM_CYCLES = 7
SIM_SAMPLES = 128
SIM_AMPLITUDE = 0.4


def transistor_feedthrough(folder, header, netlist):
    """The feedthrough bench's own deck, run here because benches share no results."""
    fit.run_deck("benches/feedthrough.sp", folder, header, netlist)
    record = meas.read_wrdata(folder / "feedthrough.txt", ("v(in)", "v(x1.xcore.hold)"))
    t = record[record.scale]
    window = (t >= fit.WINDOW[0]) & (t <= fit.WINDOW[1])
    return meas.ratio_db(t[window], record["v(x1.xcore.hold)"][window], record["v(in)"][window], fit.TONE).db


def model_feedthrough(parameters, folder):
    record = simulate.feedthrough_record(parameters, folder=folder)
    t = record["t"]
    window = (t >= fit.WINDOW[0]) & (t <= fit.WINDOW[1])
    return meas.ratio_db(t[window], record["v"][window], record["in"][window], fit.TONE).db


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    gates, c_hold, t_wake, table = fit.fit(folder, header, netlist, os.environ["SIGNOFF_CORNER"],
                                           float(os.environ["SIGNOFF_VDD"]))
    parameters = folder / "parameters.txt"

    transistors = transistor_feedthrough(folder, header, netlist)
    model = model_feedthrough(parameters, folder)
    held = simulate.held_samples(parameters, SIM_TONE, SIM_AMPLITUDE, SIM_SAMPLES, skip=4, folder=folder)
    sfdr = meas.sfdr_dbc(held, SIM_CYCLES)

    middle = fit.GRID.index(fit.VCM)
    print("\n".join(fit.gate_figures(gates, c_hold)))
    print(f"model_ron_0v9_ohm = {table['ron'][middle]:.2f}")
    print(f"model_t_off_0v9_ps = {table['t_off'][middle] * 1e12:.2f}")
    print(f"model_pedestal_0v9_mv = {table['pedestal'][middle] * 1e3:.3f}")
    print(f"model_t_wake_us = {t_wake * 1e6:.4f}")
    print(f"feedthrough_transistor_db = {transistors:.3f}")
    print(f"feedthrough_model_db = {model:.3f}")
    print(f"feedthrough_error_db = {abs(model - transistors):.3f}")
    print(f"sfdr_model_dbc = {sfdr:.3f}")


if __name__ == "__main__":
    main()
