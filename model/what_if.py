#!/usr/bin/env python3
"""Harmonics of the model fitted at one corner, with a table column made linear or the extracted core edited.

An edit changes the extracted netlist in a model bench's run folder, not the drawing, so its
figures are estimates of the model refitted on the edited netlist. A scaled hold capacitor also
refits the gate couplings, which fall as it grows, and reruns both track bandwidth decks on the
edited core. The other edits keep the couplings of the run, and every edit keeps the run's wake-up time."""
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import meas  # noqa: E402
from model import fit, simulate  # noqa: E402

# tones of the sim and sim_9m5 benches, cycles in the record
TONES = {"1m1": (1.09375e6, 7), "9m5": (9.53125e6, 61)}
SAMPLES = 128
AMPLITUDE = 0.4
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


# typical densities of the kit's mim model and the generator's largest side
MIM_AREA = 2.0e-15
MIM_PERIMETER = 0.19e-15
MIM_SIDE_MAX = 30.0


def mim_capacitance(length, width):
    return MIM_AREA * length * width + 2 * MIM_PERIMETER * (length + width)


def mim_side(capacitance):
    """Side of a square mim capacitor of the given capacitance."""
    return (-4 * MIM_PERIMETER + math.sqrt(16 * MIM_PERIMETER ** 2 + 4 * MIM_AREA * capacitance)) / (2 * MIM_AREA)


def scaled_hold(scale):
    """Hold capacitor scaled in place by equal square units, as few as the generator's largest side allows."""
    def edit(lines):
        pattern = re.compile(r"X\S+ hold avss sky130_fd_pr__cap_mim_m3_1 l=(\S+) w=(\S+)$")
        found = [i for i, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise SystemExit(f"{len(found)} hold capacitors in the extracted core, expected 1")
        length, width = (float(x) for x in pattern.match(lines[found[0]]).groups())
        total = scale * mim_capacitance(length, width)
        units = 1
        while mim_side(total / units) > MIM_SIDE_MAX:
            units += 1
        side = round(mim_side(total / units), 2)
        capacitors = [f"Xwhat_if_ch{i} hold avss sky130_fd_pr__cap_mim_m3_1 l={side:g} w={side:g}" for i in range(units)]
        return lines[:found[0]] + lines[found[0] + 1:] + capacitors
    return edit


EDITS = {"half_phi_pulldown": half_phi_pulldown, "wider_sampling_pmos": wider_sampling_pmos,
         "compensating_nmos": compensating_nmos}


# track bandwidth decks, both from a 50 ohm source to out with clk high
BANDWIDTH_DECKS = {"whole": "benches/bandwidth.sp", "core": "benches/core_bandwidth.sp"}
CORE_INCLUDE = ".include cells/wurch_core.spice"
TOP_INCLUDE = ".include cells/wurch.spice"


def bandwidth_mhz(log):
    """The f3db_mhz figure of a bandwidth deck's log."""
    found = re.findall(r"^f3db_mhz = (.*)$", log, re.M)
    if len(found) != 1:
        raise meas.MeasurementError(f"bandwidth log holds {len(found)} f3db_mhz lines, expected 1")
    try:
        value = float(found[0])
    except ValueError:
        raise meas.MeasurementError(f"f3db_mhz is not a number: {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise meas.MeasurementError(f"f3db_mhz out of range: {value}")
    return value


def bandwidths(folder, header, netlist):
    """Track bandwidth of the whole circuit and of the core alone on the edited netlist."""
    figures = {}
    for name, deck in BANDWIDTH_DECKS.items():
        text = (ROOT / deck).read_text()
        # The edited core comes from the netlist, so the core deck takes the top level's include
        # in place of the schematic core, which would otherwise replace it.
        if CORE_INCLUDE in text:
            if text.count(CORE_INCLUDE) != 1:
                raise meas.MeasurementError(f"{deck} must include cells/wurch_core.spice once")
            text = text.replace(CORE_INCLUDE, TOP_INCLUDE)
        scratch = folder / "decks" / Path(deck).name
        scratch.parent.mkdir(exist_ok=True)
        scratch.write_text(text)
        figures[name] = bandwidth_mhz(fit.run_deck(str(scratch), folder, header, netlist))
    return figures


def read_table(path):
    lines = path.read_text().splitlines()
    head = [line for line in lines if not line[:1].isdigit()]
    rows = np.array([[float(x) for x in line.split()] for line in lines if line[:1].isdigit()])
    return head, rows


def folded_bin(cycles, order, samples):
    """Bin of a harmonic after sampling, folded into 0 to samples / 2."""
    position = order * cycles % samples
    return min(position, samples - position)


def harmonics_of(held, cycles):
    """SFDR and the second and third harmonics in dBc of a coherent record."""
    sfdr = meas.sfdr_dbc(held, cycles)
    spectrum = meas.amplitude_spectrum(held)
    levels = [20 * math.log10(spectrum[folded_bin(cycles, order, len(held)) - 1] / spectrum[cycles - 1]) for order in (2, 3)]
    return (sfdr, *levels)


def harmonics(table, tone):
    frequency, cycles = TONES[tone]
    return harmonics_of(simulate.held_samples(table, frequency, AMPLITUDE, SAMPLES, skip=4), cycles)


def report(label, table):
    for tone, (frequency, _) in TONES.items():
        sfdr, second, third = harmonics(table, tone)
        print(f"{label} at {frequency / 1e6:g} MHz: sfdr {sfdr:.2f} dBc, hd2 {second:.2f}, hd3 {third:.2f} dBc")


def linearised(table, folder):
    """SFDR with each column in turn replaced by its straight-line fit over the input range."""
    head, rows = read_table(table)
    v = rows[:, 0]
    inside = (v >= 0.35) & (v <= 1.45)
    report("fitted", table)
    for name, column in COLUMNS.items():
        straight = rows.copy()
        straight[:, column] = np.polyval(np.polyfit(v[inside], rows[inside, column], 1), v)
        path = folder / f"linear_{name}.txt"
        path.write_text("\n".join(head + [" ".join(f"{x:.8g}" for x in row) for row in straight]) + "\n")
        report(f"{name} linear", path)


def edited(run, label, edit, folder, couplings=False, track_bandwidth=False):
    """Refits the edge and track tables on the edited core, the couplings and bandwidths when asked."""
    core, rest = (run / "cells.spice").read_text().split(".ends", 1)
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(edit(core.splitlines())) + "\n.ends" + rest)

    header = run / "header.spice"
    fitted = {line.split()[0]: line.split()[1] for line in (run / "parameters.txt").read_text().splitlines()
              if line and not line[:1].isdigit() and not line.startswith("#")}
    if couplings:
        fit.run_deck("model/coupling.sp", folder, header, netlist)
        gates = fit.coupling(folder)
    else:
        gates = {name: float(fitted[name]) for name in ("k_sample", "k_cancel", "copy_gain", "copy_delay")}
        gates.update(copy_lag_deg=float("nan"), gate_phase_deg=float("nan"))
    fit.run_deck("model/edge.sp", folder, header, netlist)
    tau, copy_level, c_hold = fit.tracking(fit.run_deck("model/track.sp", folder, header, netlist))
    table = fit.edges(folder, tau, c_hold, gates)
    for name, values in table.items():
        if not np.isfinite(values).all():
            raise meas.MeasurementError(f"refitted {name} is not finite: {values}")
    fit.write_table(folder / "parameters.txt", fitted["corner"], float(fitted["avdd"]), c_hold, copy_level,
                    float(fitted["t_wake"]), gates, table)

    middle = fit.GRID.index(fit.VCM)
    print(f"{label} at {fitted['corner']}: c_hold {c_hold * 1e12:.4f} pF, ron at 0.9 V {table['ron'][middle]:.2f} ohm, "
          f"pedestal at 0.9 V {table['pedestal'][middle] * 1e3:.1f} mV, "
          f"k_sample {20 * math.log10(gates['k_sample']):.2f} dB, k_cancel {20 * math.log10(gates['k_cancel']):.2f} dB")
    report(label, folder / "parameters.txt")
    if track_bandwidth:
        figures = bandwidths(folder, header, netlist)
        print(f"{label} track bandwidth: whole circuit {figures['whole']:.1f} MHz, core alone {figures['core']:.1f} MHz")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="a model bench run folder (cells.spice, header.spice, parameters.txt)")
    change = parser.add_mutually_exclusive_group()
    change.add_argument("--edit", choices=sorted(EDITS))
    change.add_argument("--hold-scale", type=float, help="hold capacitor scaled by this factor")
    parser.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args()
    if arguments.hold_scale is not None and not arguments.hold_scale > 0:
        parser.error("--hold-scale must be positive")
    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.edit:
        edited(arguments.run.resolve(), arguments.edit, EDITS[arguments.edit], arguments.out.resolve())
    elif arguments.hold_scale is not None:
        edited(arguments.run.resolve(), f"hold capacitor x{arguments.hold_scale:g}", scaled_hold(arguments.hold_scale),
               arguments.out.resolve(), couplings=True, track_bandwidth=True)
    else:
        linearised(arguments.run / "parameters.txt", arguments.out)
