#!/usr/bin/env python3
"""Harmonics of the model fitted at one corner, with a table column made linear or the extracted core edited.

An edit changes the extracted netlist in a model bench's run folder, not the drawing, so its
figures are estimates of the model refitted on the edited netlist."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import meas  # noqa: E402
from model import fit, simulate  # noqa: E402

TONE = 1.09375e6
CYCLES = 7
COLUMNS = {"ron": 1, "t_off": 2, "charge": 3, "leak": 4, "out": 5}


def half_phi_pulldown(lines):
    pulldown = [i for i, line in enumerate(lines)
                if re.match(r"X\S+ (phi xclock_a2 avss|avss xclock_a2 phi) avss", line)]
    if not pulldown:
        raise SystemExit("no phi pull-down fingers in the extracted core")
    dropped = set(pulldown[::2])
    return [line for i, line in enumerate(lines) if i not in dropped]


def wider_sampling_pmos(lines):
    return lines + ["Xwhat_if_sp hold phib in avdd sky130_fd_pr__pfet_g5v0d10v5 "
                    "ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5"]


def compensating_nmos(lines):
    # half the sampling nmos, source and drain on hold, driven by phib, whose driver grows with it
    dummy = [f"Xwhat_if_dn{i} hold phib hold avss sky130_fd_pr__nfet_g5v0d10v5 "
             "ad=0.87 pd=6.29 as=0.87 ps=6.29 w=6 l=0.5" for i in range(5)]
    driver = [f"Xwhat_if_bp{i} avdd xclock_b1 phib avdd sky130_fd_pr__pfet_g5v0d10v5 "
              "ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.5" for i in range(4)]
    return lines + dummy + driver


EDITS = {"half_phi_pulldown": half_phi_pulldown, "wider_sampling_pmos": wider_sampling_pmos,
         "compensating_nmos": compensating_nmos}


def read_table(path):
    lines = path.read_text().splitlines()
    head = [line for line in lines if not line[:1].isdigit()]
    rows = np.array([[float(x) for x in line.split()] for line in lines if line[:1].isdigit()])
    return head, rows


def harmonics(table):
    held = simulate.held_samples(table, TONE, 0.4, 128, skip=4)
    spectrum = meas.amplitude_spectrum(held)
    fundamental = spectrum[CYCLES - 1]
    return (meas.sfdr_dbc(held, CYCLES), 20 * np.log10(spectrum[2 * CYCLES - 1] / fundamental),
            20 * np.log10(spectrum[3 * CYCLES - 1] / fundamental))


def linearised(table, folder):
    """SFDR with each column in turn replaced by its straight-line fit over the input range."""
    head, rows = read_table(table)
    v = rows[:, 0]
    inside = (v >= 0.35) & (v <= 1.45)
    print(f"fitted: sfdr {harmonics(table)[0]:.2f} dBc, hd2 {harmonics(table)[1]:.2f}, hd3 {harmonics(table)[2]:.2f} dBc")
    for name, column in COLUMNS.items():
        straight = rows.copy()
        straight[:, column] = np.polyval(np.polyfit(v[inside], rows[inside, column], 1), v)
        path = folder / f"linear_{name}.txt"
        path.write_text("\n".join(head + [" ".join(f"{x:.8g}" for x in row) for row in straight]) + "\n")
        sfdr, second, third = harmonics(path)
        print(f"{name} linear: sfdr {sfdr:.2f} dBc, hd2 {second:.2f}, hd3 {third:.2f} dBc")


def edited(run, edit, folder):
    """Refits the edge and track tables on the edited core; couplings are kept from the run."""
    core, rest = (run / "cells.spice").read_text().split(".ends", 1)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(EDITS[edit](core.splitlines())) + "\n.ends" + rest)

    header = run / "header.spice"
    fit.run_deck("model/edge.sp", folder, header, netlist)
    tau, copy_level, c_hold = fit.tracking(fit.run_deck("model/track.sp", folder, header, netlist))
    fitted = {line.split()[0]: line.split()[1] for line in (run / "parameters.txt").read_text().splitlines()
              if line and not line[:1].isdigit() and not line.startswith("#")}
    gates = {name: float(fitted[name]) for name in ("k_sample", "k_cancel", "copy_gain", "copy_delay")}
    gates.update(copy_lag_deg=float("nan"), gate_phase_deg=float("nan"))
    table = fit.edges(folder, tau, c_hold, gates)
    fit.write_table(folder / "parameters.txt", fitted["corner"], float(fitted["avdd"]), c_hold, copy_level, gates, table)
    sfdr, second, third = harmonics(folder / "parameters.txt")
    print(f"{edit} at {fitted['corner']}: sfdr {sfdr:.2f} dBc, hd2 {second:.2f}, hd3 {third:.2f} dBc, "
          f"pedestal at 0.9 V {table['pedestal'][fit.GRID.index(fit.VCM)] * 1e3:.1f} mV")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a model bench run folder (cells.spice, header.spice, parameters.txt)")
    parser.add_argument("--edit", choices=sorted(EDITS))
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.edit:
        edited(arguments.run.resolve(), arguments.edit, arguments.out.resolve())
    else:
        linearised(arguments.run / "parameters.txt", arguments.out)
