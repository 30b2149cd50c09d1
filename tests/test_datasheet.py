import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

CORNERS = datasheet.CORNERS
meas = datasheet.meas


def test_figures_of_a_log():
    figures = datasheet.read_figures(CASES / "datasheet_run.log")
    assert figures == {
        "phi_edge": pytest.approx(4.975992e-06),
        "idd_ma": pytest.approx(1.22996),
        "phi_fall_ns": pytest.approx(0.0292868),
        "phi_skew_ps": 7,
        "feedthrough_db": pytest.approx(-83.218),
        "droop_null_uv_per_ns": pytest.approx(3.19e-11),
    }


@pytest.mark.parametrize("case", ["datasheet_garbled.log", "datasheet_nan.log", "datasheet_empty_value.log",
                                  "datasheet_twice.log"])
def test_garbled_log_fails(case):
    with pytest.raises(datasheet.GarbledInput):
        datasheet.read_figures(CASES / case)


@pytest.mark.parametrize("name, point", [
    ("tt_3v3_25", datasheet.Point("tt_3v3_25")),
    ("ff_3v6_125_vdd_3.0", datasheet.Point("ff_3v6_125", (("vdd", 3.0),))),
    ("ss_3v0_m40_temp_-40.0", datasheet.Point("ss_3v0_m40", (("temp", -40.0),))),
    ("tt_3v3_25_temp_125_vdd_3.6", datasheet.Point("tt_3v3_25", (("temp", 125.0), ("vdd", 3.6)))),
    ("tt_3v3_25_sample_17", datasheet.Point("tt_3v3_25", sample=17)),
])
def test_run_folder_names(name, point):
    assert datasheet.parse_point(name, CORNERS) == point


def test_run_folder_of_another_corner_is_not_read():
    assert datasheet.parse_point("tt_rc_low_temp_25.0", CORNERS) is None


@pytest.mark.parametrize("name", ["tt_3v3_25_vdd", "tt_3v3_25_sample_x", "tt_3v3_25_sample_1_sample_2",
                                  "tt_3v3_25_temp_1e3"])
def test_garbled_run_folder_fails(name):
    with pytest.raises(datasheet.GarbledInput):
        datasheet.parse_point(name, CORNERS)


def test_where_of_values_csv():
    assert datasheet.parse_where("ff_3v6_125 vdd=3.0", CORNERS) == datasheet.Point("ff_3v6_125", (("vdd", 3.0),))
    assert datasheet.parse_where("tt_3v3_25 sample 20", CORNERS) == datasheet.Point("tt_3v3_25", sample=20)
    with pytest.raises(datasheet.GarbledInput):
        datasheet.parse_where("tt_3v3_25 vdd", CORNERS)


def test_sweep():
    points = datasheet.read_sweep(CASES / "datasheet_sweep.csv")
    assert len(points) == 4
    assert points[1] == datasheet.SweepPoint("tt_3v3_25", -6.0, 1093750.0, 56, 78.25)
    failed = [point for point in points if point.error]
    assert [(point.corner, point.sfdr_dbc) for point in failed] == [("ss_3v0_m40", None)]


def test_garbled_sweep_fails():
    with pytest.raises(datasheet.GarbledInput, match="line 4"):
        datasheet.read_sweep(CASES / "datasheet_sweep_garbled.csv")


def test_post_script_table():
    table = datasheet.read_columns(CASES / "datasheet_step_samples.txt", ("sample", "error_mv"))
    assert list(table["sample"]) == [1, 2, 3]
    assert list(table["error_mv"]) == [-2.5, 0.41, 0.12]
    with pytest.raises(datasheet.GarbledInput, match="line 4"):
        datasheet.read_columns(CASES / "datasheet_step_garbled.txt", ("sample", "error_mv"))
    with pytest.raises(datasheet.GarbledInput, match="absent"):
        datasheet.read_columns(CASES / "datasheet_step_samples.txt", ("sample", "error_v"))


SPECS = [
    {"figure": "sim.sfdr_dbc", "min": 58, "own": False},
    {"figure": "sim.sfdr_dbc", "min": 58, "corners": ["tt_3v3_25"], "own": False},
    {"figure": "sim.sfdr_dbc", "min": 64, "stretch": True, "own": False},
    {"figure": "sim.sfdr_dbc", "min": 58, "corners": ["ff_3v6_125"], "at": {"vdd": [3.0]}, "own": True},
    {"figure": "sim.idd_ma", "max": 2.5, "corners": ["tt_3v3_25"], "own": False},
]


def test_limits_merge_and_follow_the_swept_point():
    limits = datasheet.spec_limits(SPECS, "sim.sfdr_dbc")
    assert [limit.text() for limit in limits] == ["58 or more", "stretch 64 or more"]
    swept = datasheet.spec_limits(SPECS, "sim.sfdr_dbc", (("vdd", 3.0),))
    assert [limit.text() for limit in swept] == ["58 or more at ff_3v6_125 (project)"]


@pytest.mark.parametrize("values, status", [
    ((68.2, 62.3, 63.2), "met, stretch missed at ss_3v0_m40 and ff_3v6_125"),
    ((62.3, 68.2, 63.2), "met, stretch missed at tt_3v3_25 and ff_3v6_125"),
    ((57.9, 68.2, 64.0), "missed at tt_3v3_25, stretch missed at tt_3v3_25"),
    ((68.2, 64.0, 57.9), "missed at ff_3v6_125, stretch missed at ff_3v6_125"),
])
def test_status_names_every_corner_missed(values, status):
    line = datasheet.Line("SFDR", dict(zip(CORNERS, values)), "{:.1f}", "extracted core", "signoff",
                          datasheet.spec_limits(SPECS, "sim.sfdr_dbc"))
    assert line.status() == status


def test_status_judges_only_the_limit_corners():
    limits = datasheet.spec_limits(SPECS, "sim.idd_ma")
    line = datasheet.Line("Supply current", dict(zip(CORNERS, (1.3, 2.6, 2.7))), "{:.2f}", "extracted core",
                          "signoff", limits)
    assert line.status() == "met"
    line.values["tt_3v3_25"] = 2.51
    assert line.status() == "missed at tt_3v3_25"
    line.values["tt_3v3_25"] = None
    assert line.status() == "not run"


def test_ports_are_those_of_the_readme():
    text = (ROOT / "README.md").read_text()
    section = text.split("## Ports", 1)[1].split("\n## ", 1)[0]
    rows = [[cell.strip() for cell in line.strip().strip("|").split("|")]
            for line in section.splitlines() if line.startswith("|")]
    ports = table_rows(datasheet.ports())
    assert [[label, *cells] for label, cells in ports.items()] == [rows[0]] + rows[2:]
    assert ["pd", "logic input", "0 to avdd", "power-down, high is down"] in rows


def run_folders(root, figures, tables=None):
    """Run folders of a sign-off in the layout of signoff's output, from {(bench, corner): {name: value}}."""
    for (bench, corner), values in figures.items():
        folder = root / "signoff" / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    for corner, case in (tables or {}).items():
        (root / "signoff" / "spec" / "wakeup" / corner / "wakeup_samples.txt").write_text((CASES / case).read_text())
    return datasheet.Runs(root / "signoff", root / "core", root / "characterise", root / "sweep.csv")


def table_rows(lines):
    rows = []
    for line in lines:
        if line.startswith("   * -"):
            rows.append([])
        if rows and line.lstrip().startswith(("* -", "-")):
            rows[-1].append(line.split("-", 1)[1].strip())
    return {row[0]: row[1:] for row in rows}


POWERDOWN = {"powerdown_ua": 0.0283, "powerdown_out_mv": 0.0001, "powerdown_phi_v": 0,
             "powerdown_ibias_shift_mv": 0.0061}
WAKEUP = {"wakeup_us": 0.55, "wakeup_samples": 12, "wakeup_last_error_mv": -0.0259}


def test_power_down_table_leaves_a_missing_corner_empty(tmp_path):
    figures = {("powerdown", corner): POWERDOWN for corner in CORNERS}
    figures[("wakeup", "tt_3v3_25")] = WAKEUP
    figures[("wakeup", "ff_3v6_125")] = dict(WAKEUP, wakeup_us=2.5)
    runs = run_folders(tmp_path, figures)
    lines = datasheet.power_down(runs)
    rows = table_rows(lines)
    assert rows["avdd current, pd high (uA)"] == ["1 or less (project)", "0.028", "0.028", "0.028",
                                                   "extracted core", "1", "met"]
    wake = next(row for label, row in rows.items() if label.startswith("Time after pd falls"))
    assert wake == ["2 or less (project)", "0.55", "", "2.50", "extracted core", "1", "missed at ff_3v6_125"]
    text = " ".join(lines)
    assert "No wakeup run was found at ss_3v0_m40." in text
    assert "No powerdown run" not in text
    assert "2.50 us at ff_3v6_125" in text
    assert "wakeup: no run at ss_3v0_m40" in runs.missing["signoff"]


def test_power_down_without_runs_is_left_out(tmp_path):
    runs = run_folders(tmp_path, {})
    assert datasheet.power_down(runs) == []
    assert any(item.startswith("powerdown: no runs") for item in runs.missing["signoff"])
    assert any(item.startswith("wakeup: no runs") for item in runs.missing["signoff"])


def test_wakeup_curve_leaves_out_a_missing_corner(tmp_path):
    figures = {("wakeup", corner): WAKEUP for corner in CORNERS}
    runs = run_folders(tmp_path, figures, {"tt_3v3_25": "datasheet_wakeup_samples.txt",
                                           "ff_3v6_125": "datasheet_wakeup_samples.txt"})
    block = datasheet.wakeup_curve(runs, tmp_path)
    assert (tmp_path / "wakeup.png").stat().st_size > 0
    caption = " ".join(" ".join(block).split())
    assert "No samples were found at ss_3v0_m40" in caption
    assert "as much as 2,192 mV" in caption
    assert any(item.startswith("wakeup: no table") for item in runs.missing["signoff"])


def test_wakeup_curve_without_runs_is_not_drawn(tmp_path):
    runs = run_folders(tmp_path, {})
    assert datasheet.wakeup_curve(runs, tmp_path) is None
    assert not (tmp_path / "wakeup.png").exists()


def test_garbled_wakeup_samples_fail(tmp_path):
    runs = run_folders(tmp_path, {("wakeup", corner): WAKEUP for corner in CORNERS},
                       {corner: "datasheet_wakeup_samples.txt" for corner in CORNERS[:2]}
                       | {"ff_3v6_125": "datasheet_wakeup_garbled.txt"})
    with pytest.raises(datasheet.GarbledInput, match="wakeup_samples.txt: line 5"):
        datasheet.wakeup_curve(runs, tmp_path)


def test_every_row_has_a_line_in_the_performance_table(tmp_path):
    runs = run_folders(tmp_path, {})
    datasheet.performance(runs)
    names = {spec["name"] for spec in runs.specs}
    assert {"cancellation_depth", "hold_step", "wake_copy", "bias_start"} <= names
    assert not [note for note in runs.notes if "no line in the performance table" in note]


def test_performance_lines_of_the_copy_bias(tmp_path):
    figures = {}
    for corner, depth, step, wake, start in zip(CORNERS, (-31.2, -22.4, -19.6), (0.114, 0.385, 0.41),
                                                (-87.5, -41.0, -24.8), (0.79, None, 0.66)):
        figures[("feedthrough", corner)] = {"cancellation_depth_db": depth}
        figures[("hold_step", corner)] = {"hold_step_mv": step}
        figures[("wakeup", corner)] = {"wake_copy_db": wake}
        if start is not None:
            figures[("gm_startup", corner)] = {"gm_start_us": start}
    rows = table_rows(datasheet.performance(run_folders(tmp_path, figures)))
    depth = next(row for label, row in rows.items() if label.startswith("Depth of cancellation"))
    assert depth == ["-20 or less (project)", "-31.2", "-22.4", "-19.6", "extracted core", "1", "missed at ff_3v6_125"]
    step = next(row for label, row in rows.items() if label.startswith("Held sample after a full-scale step"))
    assert step == ["0.39 or less (project)", "0.114", "0.385", "0.410", "extracted core", "1",
                    "missed at ff_3v6_125"]
    assert rows["Woken copy against one that never slept (dB)"][:4] == ["-40 or less (project)", "-87.5", "-41.0",
                                                                        "-24.8"]
    assert rows["Start of the copy bias, supply ramp or pd (us)"] == ["2 or less (project)", "0.79", "", "0.66",
                                                                      "schematic", "1", "met"]


def characterise_folders(root, bench, figures):
    """Run folders of make characterise, from {folder name: {name: value}}, with the logs of a bench without a post."""
    for name, values in figures.items():
        folder = root / "characterise" / bench / "spec" / bench / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


COPY_BIAS = {
    ("feedthrough", "tt_3v3_25"): {"cancellation_depth_db": -31.24, "copy_gain_db": 0.052, "copy_phase_deg": -1.61},
    ("feedthrough", "ff_3v6_125"): {"cancellation_depth_db": -24.8, "copy_gain_db": -0.31, "copy_phase_deg": -2.87},
    ("hold_step", "tt_3v3_25"): {"hold_step_up_mv": 0.1142, "hold_step_down_mv": -0.0981, "hold_step_mv": 0.1142},
    ("hold_step", "ff_3v6_125"): {"hold_step_up_mv": 0.2013, "hold_step_down_mv": -0.4402, "hold_step_mv": 0.4402},
    ("gm_startup", "tt_3v3_25"): {"gm_cell_ua": 12.0137, "gm_cell_gm_r": 0.14894, "gm_pd_high_na": 8.1e-12,
                                  "gm_ramp_start_us": 0.665, "gm_pd_start_us": 0.0889, "gm_start_us": 0.665},
    ("gm_startup", "ff_3v6_125"): {"gm_cell_ua": 14.644, "gm_cell_gm_r": 0.14902, "gm_pd_high_na": 4.8e-7,
                                   "gm_ramp_start_us": 0.735, "gm_pd_start_us": 2.108, "gm_start_us": 2.108},
    ("wakeup", "tt_3v3_25"): {"wake_copy_db": -87.52, "wake_copy_gain_db": 0.0012},
    ("wakeup", "ff_3v6_125"): {"wake_copy_db": -24.8, "wake_copy_gain_db": -0.52},
}


def test_copy_bias_table_leaves_a_missing_corner_empty(tmp_path):
    runs = run_folders(tmp_path, COPY_BIAS)
    rows = table_rows(datasheet.copy_bias(runs))
    assert rows["Depth of cancellation (dB)"] == ["-20 or less (project)", "-31.2", "", "-24.8", "extracted core", "1",
                                                  "met"]
    assert rows["Copy gain g (dB)"][1:4] == ["+0.05", "", "-0.31"]
    assert rows["Held sample after a step of in during its hold, 0.5 to 1.3 V (mV)"][1:4] == ["+0.114", "", "+0.201"]
    assert rows["The same, 1.3 to 0.5 V (mV)"][1:4] == ["-0.098", "", "-0.440"]
    assert rows["Current of the cell's diode (uA)"] == ["", "12.01", "", "14.64", "schematic", "1", ""]
    assert rows["gm of the diode times one unit resistor"][1:4] == ["0.1489", "", "0.1490"]
    assert rows["Start from the supply ramp (us)"][1:4] == ["0.67", "", "0.73"]
    assert rows["Start after pd falls (us)"][1:4] == ["0.09", "", "2.11"]
    assert rows["Later of the two starts (us)"] == ["2 or less (project)", "0.67", "", "2.11", "schematic", "1",
                                                    "missed at ff_3v6_125"]
    assert rows["Woken copy less one that never slept (dB)"][-1] == "missed at ff_3v6_125"
    assert "gm_startup: no run at ss_3v0_m40" in runs.missing["signoff"]


def test_copy_bias_without_runs_keeps_its_text_and_no_table(tmp_path):
    runs = run_folders(tmp_path, {})
    lines = datasheet.copy_bias(runs)
    assert lines[:2] == ["Copy bias", "---------"]
    assert ".. list-table::" not in lines
    for bench in ("feedthrough", "hold_step", "gm_startup", "wakeup"):
        assert any(item.startswith(f"{bench}: no runs") for item in runs.missing["signoff"])


def test_cancellation_adds_the_depth_to_the_raw_coupling(tmp_path):
    figures = {key: values for key, values in COPY_BIAS.items() if key[0] == "feedthrough"}
    figures[("feedthrough_reference", "tt_3v3_25")] = {"feedthrough_nocancel_db": -51.4}
    figures[("feedthrough_reference", "ss_3v0_m40")] = {"feedthrough_nocancel_db": -52.2}
    rows = table_rows(datasheet.cancellation(run_folders(tmp_path, figures)))
    assert rows["Feedthrough computed (dB)"][:3] == ["-82.6", "", ""]
    assert rows["``20 log |1 - g exp(-j phi)|`` (dB)"][:3] == ["-31.2", "", "-24.8"]


@pytest.mark.parametrize("swap", [False, True])
def test_copy_against_temperature(tmp_path, swap):
    low, high = (0.4121, -0.3668) if swap else (-0.3668, 0.4121)
    gains = {"tt_3v3_25": (0.0049, low, 0.0312, 0.2415), "ss_3v0_m40": (high, -0.0213)}
    temps = {"tt_3v3_25": ("-40.0", "125.0", "0.0", "25.0"), "ss_3v0_m40": ("-40.0", "125.0")}
    figures = {}
    for corner, values in gains.items():
        for temp, gain in zip(temps[corner], values):
            figures[f"{corner}_temp_{temp}"] = {"copy_gain_tran_db": gain, "copy_phase_tran_deg": -2.0 + gain,
                                                "copy_depth_db": -25 - float(temp) / 100}
    characterise_folders(tmp_path, "copy", figures)
    runs = run_folders(tmp_path, {})
    lines = datasheet.copy_temperature(runs)
    rows = table_rows(lines)
    assert list(rows) == ["Figure"] + [f"Depth of cancellation at {temp} C (dB)" for temp in (-40, 0, 25, 125)]
    assert rows["Depth of cancellation at 125 C (dB)"] == ["-26.2", "-26.2", "", "schematic", "3"]
    assert rows["Depth of cancellation at 0 C (dB)"][:3] == ["-25.0", "", ""]
    text = " ".join(" ".join(lines).split())
    assert "the copy gain spans -0.37 to +0.41 dB and its phase error spans -2.37 to -1.59 degrees" in text
    assert "copy: no run at ff_3v6_125 temp=-40" in runs.missing["characterise"]


def test_garbled_copy_run_fails(tmp_path):
    characterise_folders(tmp_path, "copy", {"tt_3v3_25_temp_-40.0": {"copy_gain_tran_db": 0.0049,
                                                                     "copy_depth_db": "-2x.9"}})
    with pytest.raises(datasheet.GarbledInput, match="copy_depth_db"):
        datasheet.copy_temperature(run_folders(tmp_path, {}))


def test_start_time_of_an_exponential():
    t = np.linspace(0, 2e-6, 2001)
    cell = 10e-6 * (1 - np.exp(-t / 0.1e-6))
    start = datasheet.start_time(t, cell, np.full_like(t, 10e-6))
    assert start == pytest.approx(0.1e-6 * math.log(100), rel=1e-3)


def test_start_time_is_the_last_exit_from_one_percent():
    record = meas.read_wrdata(CASES / "gm_startup_small.txt")
    t = record[record.scale]
    assert datasheet.start_time(t, record["cell1"], record["cell3"]) == pytest.approx(0.696e-6, abs=1e-12)
    assert datasheet.start_time(t, record["cell2"], record["cell3"]) == pytest.approx(1.116e-6, abs=1e-12)


def test_start_time_of_a_cell_that_never_starts_or_never_left():
    t = np.linspace(0, 1e-6, 11)
    awake = np.full_like(t, 10e-6)
    assert datasheet.start_time(t, np.zeros_like(t), awake) is None
    assert datasheet.start_time(t, awake * 1.001, awake) is None
    with pytest.raises(datasheet.MeasurementError, match="no current"):
        datasheet.start_time(t, awake, np.zeros_like(t))


STARTS = {"gm_ramp_start_us": 0.696, "gm_pd_start_us": 0.115}


def startup_folders(tmp_path, records, figures=None):
    runs = run_folders(tmp_path, {("gm_startup", corner): (figures or {}).get(corner, STARTS) for corner in records})
    for corner, case in records.items():
        if case is not None:
            (tmp_path / "signoff" / "spec" / "gm_startup" / corner / "gm_startup.txt").write_text((CASES / case).read_text())
    return runs


def test_startup_record_has_the_printed_starts(tmp_path):
    runs = startup_folders(tmp_path, {"tt_3v3_25": "gm_startup_small.txt"})
    record = datasheet.startup_record(runs, "tt_3v3_25")
    assert record.fall == pytest.approx(1.001e-6)
    assert record.ramp_start == pytest.approx(0.696e-6)
    assert record.pd_start == pytest.approx(0.115e-6)


@pytest.mark.parametrize("figures, name", [
    ({"gm_ramp_start_us": 0.115, "gm_pd_start_us": 0.696}, "gm_ramp_start_us"),
    ({"gm_ramp_start_us": 0.696, "gm_pd_start_us": 0.230}, "gm_pd_start_us"),
    ({"gm_ramp_start_us": 0.696, "gm_pd_start_us": 0.0588}, "gm_pd_start_us"),
])
def test_startup_record_that_disagrees_with_its_run_fails(tmp_path, figures, name):
    runs = startup_folders(tmp_path, {"tt_3v3_25": "gm_startup_small.txt"}, {"tt_3v3_25": figures})
    with pytest.raises(datasheet.GarbledInput, match=name):
        datasheet.startup_record(runs, "tt_3v3_25")


@pytest.mark.parametrize("case, match", [("gm_startup_garbled.txt", "line 41"), ("gm_startup_no_awake.txt", "cell3"),
                                         ("empty.txt", "empty")])
def test_garbled_startup_record_fails(tmp_path, case, match):
    runs = startup_folders(tmp_path, {"tt_3v3_25": case})
    with pytest.raises(datasheet.MeasurementError, match=match):
        datasheet.startup_record(runs, "tt_3v3_25")


def test_startup_curve_names_a_dead_cell_and_a_missing_corner(tmp_path):
    runs = startup_folders(tmp_path, {"tt_3v3_25": "gm_startup_small.txt", "ff_3v6_125": "gm_startup_dead.txt"},
                           {"ff_3v6_125": {"gm_ramp_start_us": 0.696}})
    block = datasheet.startup_curve(runs, tmp_path)
    assert (tmp_path / "bias_startup.png").stat().st_size > 0
    caption = " ".join(" ".join(block).split())
    assert "cut at 25 uA, below the peaks of up to 30 uA" in caption
    assert "at the end of the record at ff_3v6_125 (pd)" in caption
    assert "No record was found at ss_3v0_m40" in caption
    assert "gm_startup: no runs" not in " ".join(runs.missing["signoff"])
    assert "gm_startup: no run at ss_3v0_m40" in runs.missing["signoff"]


def test_startup_curve_without_records_is_not_drawn(tmp_path):
    runs = startup_folders(tmp_path, {"tt_3v3_25": None})
    assert datasheet.startup_curve(runs, tmp_path) is None
    assert not (tmp_path / "bias_startup.png").exists()
    assert any(item.startswith("gm_startup: no record") for item in runs.missing["signoff"])


def test_copy_curve(tmp_path):
    characterise_folders(tmp_path, "copy", {
        f"{corner}_temp_{temp}": {"copy_gain_tran_db": 0.1, "copy_phase_tran_deg": -2.0, "copy_gain_db": 0.2,
                                  "copy_phase_deg": -1.7} for corner in CORNERS[:2] for temp in ("-40.0", "125.0")})
    runs = run_folders(tmp_path, {})
    block = datasheet.copy_curve(runs, tmp_path)
    assert block[0] == ".. figure:: copy_temperature.png"
    assert (tmp_path / "copy_temperature.png").stat().st_size > 0
    assert "No run was found at ff_3v6_125, so it has no curve." in " ".join(" ".join(block).split())
    assert "copy: no run at ff_3v6_125" in runs.missing["characterise"]


def test_copy_curve_without_runs_is_not_drawn(tmp_path):
    runs = run_folders(tmp_path, {})
    assert datasheet.copy_curve(runs, tmp_path) is None
    assert not (tmp_path / "copy_temperature.png").exists()


def test_datasheet_without_runs_has_the_copy_bias_and_no_curves(tmp_path):
    runs = run_folders(tmp_path, {})
    text = datasheet.datasheet(runs, tmp_path)
    assert "\nCopy bias\n---------\n" in text
    assert ".. figure:: bias_startup.png" not in text and ".. figure:: copy_temperature.png" not in text
    assert not [note for note in runs.notes if "performance table" in note]
