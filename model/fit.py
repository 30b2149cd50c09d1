import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import meas  # noqa: E402
from meas import MeasurementError  # noqa: E402

# the wake-up bench's post script imports its neighbours by their bare names
sys.path.append(str(ROOT / "benches"))
import wakeup_post  # noqa: E402

GRID = [round(0.3 + 0.1 * i, 1) for i in range(13)]
TONE = 9.53125e6
WINDOW = (60e-9, 0.95e-6)
R_SOURCE = 50.0
VCM = 0.9

# track.sp
TRACK_FREQUENCY = 10e6

# edge.sp: the ramp passes its level at the clock drive's mid-swing and stops 1 ns later
DRIVE_EDGE = 29.5e-9
RAMP_SLOPE = 25e6
RAMP_STOP = 1e-9
HOLD_FIT = (5e-9, 24e-9)
SAMPLE_AFTER_EDGE = 24.5e-9

# wake.sp: one circuit on a DC input, whose settled level is the mean of its last held samples
WAKE_COLUMNS = ("v(clk)", "v(pd)", "v(out)")
WAKE_SETTLED = 10


def run_deck(deck, folder, header, netlist):
    """Runs one of the model's block decks on the configured netlists; raises on any failure."""
    lines = (ROOT / deck).read_text().splitlines()
    body = [line for line in lines[1:] if line.strip() != ".include cells/wurch.spice"]
    if len(body) != len(lines) - 2:
        raise MeasurementError(f"{deck} must include cells/wurch.spice once, after its title")
    includes = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}", f".include {ROOT / 'cells/wurch.spice'}"]

    name = Path(deck).stem
    run = folder / f"{name}.sp"
    run.write_text("\n".join([lines[0]] + includes + body) + "\n")
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as err:
        status = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=log, stderr=err).returncode
    text = (folder / f"{name}.log").read_text(errors="replace") + (folder / f"{name}.err").read_text(errors="replace")
    if status != 0 or re.search(r"^\s*error|simulation\(s\) aborted|timestep too small", text, re.I | re.M):
        raise MeasurementError(f"ngspice failed on {name}.sp (exit {status}); see {folder / name}.log and .err")
    return (folder / f"{name}.log").read_text(errors="replace")


def coupling(folder):
    """Gate couplings k_sample and k_cancel and the copy's gain and delay at the tone."""
    names = ("v(copy_c)", "v(inb_c)", "v(xcore_c.hold)", "v(in_s)", "v(xcore_s.hold)")
    record = meas.read_wrdata(folder / "coupling.txt", names)
    t = record[record.scale]
    window = (t >= WINDOW[0]) & (t <= WINDOW[1])
    t = t[window]

    def ratio(out, ref):
        return meas.ratio_db(t, record[out][window], record[ref][window], TONE)

    sample = ratio("v(xcore_s.hold)", "v(in_s)")
    cancel = ratio("v(xcore_c.hold)", "v(inb_c)")
    copy = ratio("v(inb_c)", "v(copy_c)")

    # inb = -g in(t - delay); an uninverted copy gets a negative gain
    omega = 2 * math.pi * TONE
    gain = 10 ** (copy.db / 20)
    lag = math.remainder(math.pi - copy.phase, 2 * math.pi)
    if abs(lag) > math.pi / 2:
        gain = -gain
        lag = math.remainder(-copy.phase, 2 * math.pi)

    # The model's couplings are real, so the phase between the two gates' couplings joins the copy's delay.
    delay = (lag + sample.phase - cancel.phase) / omega
    return {
        "k_sample": 10 ** (sample.db / 20),
        "k_cancel": 10 ** (cancel.db / 20),
        "copy_gain": gain,
        "copy_delay": delay,
        "copy_lag_deg": math.degrees(lag),
        "gate_phase_deg": math.degrees(math.remainder(sample.phase - cancel.phase, 2 * math.pi)),
    }


def tracking(log):
    """Track time constants over the grid, the copy's level and the hold capacitance."""
    points = re.findall(r"^track_point (\S+) (\S+) (\S+)$", log, re.M)
    levels = [float(level) for level, _, _ in points]
    if levels != GRID:
        raise MeasurementError(f"track run gave levels {levels}, expected {GRID}")
    lag = np.array([float(value) for _, value, _ in points])
    copy_level = dict(zip(levels, (float(value) for _, _, value in points)))[VCM]

    capacitance = dict(re.findall(r"input_capacitance (track|hold) (\S+)", log))
    if set(capacitance) != {"track", "hold"}:
        raise MeasurementError("track run did not print both input capacitances")
    c_hold = float(capacitance["track"]) - float(capacitance["hold"])
    if not (np.isfinite(lag).all() and (lag > 0).all() and lag.max() < 1 and 1e-13 < c_hold < 1e-11):
        raise MeasurementError(f"track run out of range: lags {lag}, hold capacitance {c_hold}")
    tau = np.tan(lag) / (2 * math.pi * TRACK_FREQUENCY)
    return tau, copy_level, c_hold


def hold_line(path):
    """Clock edge time and the hold line after it (value at the edge, slope) of one edge run."""
    record = meas.read_wrdata(path, ("v(src)", "v(clk)", "v(x1.xcore.hold)", "v(out)"))
    t = record[record.scale]
    edges = meas.falling_edges(t, record["v(clk)"])
    if edges.size != 1:
        raise MeasurementError(f"{path.name}: {edges.size} falling clock edges, expected 1")
    edge = edges[0]
    hold = record["v(x1.xcore.hold)"]
    window = (t >= edge + HOLD_FIT[0]) & (t <= edge + HOLD_FIT[1])
    if window.sum() < 10:
        raise MeasurementError(f"{path.name}: record ends before the hold fit")
    slope, intercept = np.polyfit(t[window] - edge, hold[window], 1)
    sample = edge + SAMPLE_AFTER_EDGE
    return {"edge": edge, "held": intercept, "slope": slope, "src_end": record["v(src)"][-1],
            "hold_sample": np.interp(sample, t, hold), "out_sample": np.interp(sample, t, record["v(out)"])}


def on_grid(x, y):
    """y(x) on the grid, linear between points and extended by the end segments."""
    order = np.argsort(x)
    x, y = np.asarray(x)[order], np.asarray(y)[order]
    grid = np.array(GRID)
    values = np.interp(grid, x, y)
    below, above = grid < x[0], grid > x[-1]
    values[below] = y[0] + (grid[below] - x[0]) * (y[1] - y[0]) / (x[1] - x[0])
    values[above] = y[-1] + (grid[above] - x[-1]) * (y[-1] - y[-2]) / (x[-1] - x[-2])
    return values


def edges(folder, tau, c_hold, gates):
    """Pedestal, turn-off instant, leakage and buffer transfer over the grid."""
    still = [hold_line(folder / f"edge_still_{level}") for level in GRID]
    ramp = [hold_line(folder / f"edge_ramp_{level}") for level in GRID]

    pedestal = np.array([run["held"] - level for run, level in zip(still, GRID)])
    held = np.array([run["held"] for run in still])
    leak = -np.array([run["slope"] for run in still]) * c_hold
    out = on_grid([run["hold_sample"] for run in still], [run["out_sample"] for run in still])

    # The ramp's held value is the tracked input at the turn-off instant plus the pedestal there,
    # moved afterwards by both gates' couplings while the ramp runs out; solved by iteration.
    k_sample, k_cancel, gain, delay = (gates[name] for name in ("k_sample", "k_cancel", "copy_gain", "copy_delay"))
    t_off = []
    for level, run, lag in zip(GRID, ramp, tau):
        def source(t):
            return level + RAMP_SLOPE * (min(t, DRIVE_EDGE + RAMP_STOP) - DRIVE_EDGE)
        turn_off = run["edge"]
        for _ in range(8):
            v_held = (run["held"] - k_sample * (run["src_end"] - source(turn_off))
                      + k_cancel * gain * (run["src_end"] - source(turn_off - delay)))
            tracked = source(turn_off) - RAMP_SLOPE * lag
            step = v_held - tracked - np.interp(tracked, GRID, pedestal)
            turn_off += step / RAMP_SLOPE
        if abs(step) > 1e-7:
            raise MeasurementError(f"turn-off instant at {level} V does not converge")
        t_off.append(turn_off - run["edge"])

    return {"ron": tau / c_hold - R_SOURCE, "t_off": np.array(t_off), "charge": pedestal * c_hold,
            "leak": on_grid(held, leak), "out": out, "pedestal": pedestal}


def wake_up(folder):
    """Time from pd falling until every later held sample stays within half an LSB of the settled level."""
    record = meas.read_wrdata(folder / "wake.txt", WAKE_COLUMNS)
    t, clock, pd, out = record[record.scale], *(record[name] for name in WAKE_COLUMNS)
    times, held = wakeup_post.wake_errors(t, clock, pd, out, np.zeros_like(out))
    if held.size < 2 * WAKE_SETTLED:
        raise MeasurementError(f"only {held.size} held samples after pd falls, fewer than {2 * WAKE_SETTLED}")
    errors = held - held[-WAKE_SETTLED:].mean()
    t_wake, _ = wakeup_post.wake_time(times, errors)
    if t_wake < 0:
        raise MeasurementError(f"the held sample read {-t_wake * 1e9:.1f} ns before pd falls already agrees")
    return t_wake


def write_table(path, corner, avdd, c_hold, copy_level, t_wake, gates, table):
    scalars = [("corner", corner), ("avdd", f"{avdd:g}"), ("c_hold", f"{c_hold:.6e}"), ("r_source", f"{R_SOURCE:g}"),
               ("k_sample", f"{gates['k_sample']:.6e}"), ("k_cancel", f"{gates['k_cancel']:.6e}"),
               ("copy_gain", f"{gates['copy_gain']:.6f}"), ("copy_delay", f"{gates['copy_delay']:.6e}"),
               ("copy_level", f"{copy_level:.6f}"), ("t_wake", "0" if t_wake is None else f"{t_wake:.6e}"),
               ("points", str(len(GRID)))]
    lines = [f"# wurch model parameters at {corner}, fitted by model/fit.py from block runs on the extracted core",
             f"# copy_delay holds the copy's lag of {gates['copy_lag_deg']:.3f} degrees and the "
             f"{gates['gate_phase_deg']:.3f} degrees between the gates' couplings, at {TONE:g} Hz"]
    if t_wake is None:
        lines.append("# t_wake was not fitted: this table is for runs that hold pd low from time 0, which never read it")
    else:
        lines.append("# t_wake comes from model/wake.sp, the whole circuit waking on a DC input")
    lines += [f"{name} {value}" for name, value in scalars]
    lines.append("# v ron t_off charge leak out")
    for i, level in enumerate(GRID):
        lines.append(f"{level:.1f} {table['ron'][i]:.6g} {table['t_off'][i]:.6e} {table['charge'][i]:.6e} "
                     f"{table['leak'][i]:.6e} {table['out'][i]:.6f}")
    path.write_text("\n".join(lines) + "\n")


def fit(folder, header, netlist, corner, avdd, wake=True):
    """Runs the block decks in folder and writes folder/parameters.txt; returns the figures.

    Without the wake-up deck (wake False) t_wake is None, and the table suits only runs that hold
    pd low from time 0.
    """
    run_deck("model/coupling.sp", folder, header, netlist)
    gates = coupling(folder)
    tau, copy_level, c_hold = tracking(run_deck("model/track.sp", folder, header, netlist))
    run_deck("model/edge.sp", folder, header, netlist)
    table = edges(folder, tau, c_hold, gates)
    for name, values in table.items():
        if not np.isfinite(values).all():
            raise MeasurementError(f"fitted {name} is not finite: {values}")
    t_wake = None
    if wake:
        run_deck("model/wake.sp", folder, header, netlist)
        t_wake = wake_up(folder)
    write_table(folder / "parameters.txt", corner, avdd, c_hold, copy_level, t_wake, gates, table)
    return gates, c_hold, t_wake, table


if __name__ == "__main__":
    folder = Path(os.environ["SIGNOFF_DIR"])
    fit(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
        os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]))


def gate_figures(gates, c_hold):
    """The fitted couplings, copy and hold capacitance as `name = value` lines."""
    return [
        f"model_k_sample_db = {20 * math.log10(gates['k_sample']):.3f}",
        f"model_k_cancel_db = {20 * math.log10(gates['k_cancel']):.3f}",
        f"model_copy_gain_db = {20 * math.log10(abs(gates['copy_gain'])):.3f}",
        f"model_copy_sign = {1 if gates['copy_gain'] > 0 else -1}",
        f"model_copy_delay_ps = {gates['copy_delay'] * 1e12:.2f}",
        f"model_c_hold_pf = {c_hold * 1e12:.4f}",
    ]
