# ----------------------------------------------------------------------------
# test_datasheet.py : tests of the datasheet's readers and measurements
# ----------------------------------------------------------------------------

import json
import pathlib

import numpy as np
import pytest

from fretta import datasheet, loop_gain, stamp
from fretta.datasheet import DatasheetError
from fretta.results import ResultError, read_results

CASES = pathlib.Path(__file__).parent / "cases"
DATASHEET = CASES / "datasheet"


# ----------------------------------------------------------------------------
# Transfer and settling
# ----------------------------------------------------------------------------

def test_transfer_finds_the_bent_level_with_its_sign():
    # levels_bent.txt lifts the level at +0.49 mV by 3 codes off an exact line
    vin, codes, errors, slope = datasheet.transfer(read_results(CASES / "levels_bent.txt"))
    assert list(vin) == sorted(vin)
    assert slope == pytest.approx(2048, rel=1e-6)
    bent = int(np.argmin(np.abs(vin - 0.000488281)))
    assert errors[bent] == pytest.approx(3, abs=1e-6)
    assert np.delete(errors, bent) == pytest.approx(np.zeros(len(errors) - 1), abs=1e-6)


def test_transfer_of_a_straight_line_has_no_error():
    _, codes, errors, _ = datasheet.transfer(read_results(CASES / "levels_linear.txt"))
    assert errors == pytest.approx(np.zeros(8), abs=1e-6)
    assert codes[0] == 12 and codes[-1] == 4088


def test_transfer_of_garbled_levels_fails():
    with pytest.raises(ResultError, match="not a number"):
        datasheet.transfer(read_results(CASES / "levels_garbled.txt"))


def test_settling_error_in_stage_2_lsb():
    lsb2 = 2 * 1.1 / 512
    errors = datasheet.settling_error([0.100 - lsb2, 0.100 + 0.5 * lsb2, 0.100], 0.100)
    assert errors == pytest.approx([1.0, 0.5, 0.0])


# ----------------------------------------------------------------------------
# Worst figure of a row
# ----------------------------------------------------------------------------

AT_LEAST = {"name": "ota_pm", "min": 60}
AT_MOST = {"name": "settling", "max": 0.25}
WITHIN = {"name": "comparator_offset", "min": -4.5, "max": 4.5}


def entries(*values):
    return [{"where": f"tt sample {index}", "value": value} for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(63.5, 68.1), (68.1, 63.5)])
def test_worst_of_a_lower_limit_is_the_least(values):
    assert datasheet.worst(entries(*values), AT_LEAST)["value"] == 63.5


@pytest.mark.parametrize("values", [(0.02, 0.11), (0.11, 0.02)])
def test_worst_of_an_upper_limit_is_the_greatest(values):
    assert datasheet.worst(entries(*values), AT_MOST)["value"] == 0.11


@pytest.mark.parametrize("values", [(-4.0, 3.0), (3.0, -4.0)])
def test_worst_of_a_window_is_nearest_either_bound(values):
    assert datasheet.worst(entries(*values), WITHIN)["value"] == -4.0


def test_margin_is_negative_past_the_limit():
    assert datasheet.margin(58.0, AT_LEAST) == pytest.approx(-2.0)
    assert datasheet.margin(0.30, AT_MOST) == pytest.approx(-0.05)
    assert datasheet.margin(-5.0, WITHIN) == pytest.approx(-0.5)


def test_worst_of_nothing_fails():
    with pytest.raises(DatasheetError, match="ota_pm"):
        datasheet.worst([], AT_LEAST)


def test_row_without_a_limit_fails():
    with pytest.raises(DatasheetError, match="no limit"):
        datasheet.margin(1.0, {"name": "loose"})


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def test_values_are_read_with_their_places():
    values = datasheet.read_values(DATASHEET / "values.csv")
    assert len(values) == 5
    assert values[1] == {"row": "ota_pm", "where": "tt temp=85", "value": 71.2945,
                         "unit": "deg", "netlist": "schematic"}
    assert datasheet.folder_name(values[1]["where"]) == "tt_temp_85"
    assert datasheet.corner_of(values[1]["where"]) == "tt"


@pytest.mark.parametrize("name, message", [("values_garbled.csv", "not a number"),
                                           ("values_short.csv", "4 fields"),
                                           ("levels_linear.txt", "header"),
                                           ("no_such_values.csv", "cannot read")])
def test_bad_values_fail(name, message):
    folder = DATASHEET if name.startswith("values") or name.startswith("no_") else CASES
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(folder / name)


def test_printed_figures_are_read_once(tmp_path):
    figures = datasheet.printed_figures(DATASHEET)
    assert datasheet.figure(figures, "pm_deg", DATASHEET) == pytest.approx(71.2945)
    with pytest.raises(DatasheetError, match="2 values"):
        datasheet.figure(figures, "dm_fu", DATASHEET)
    with pytest.raises(DatasheetError, match="not printed"):
        datasheet.figure(figures, "cm_pm_deg", DATASHEET)
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.figure(figures, "label", DATASHEET)
    with pytest.raises(DatasheetError, match="no run.log"):
        datasheet.printed_figures(tmp_path)


def test_columns_are_read_by_name():
    data = datasheet.read_columns(DATASHEET / "loop_gain.txt", ["frequency", "dm_mag", "cm_ph"])
    assert data["frequency"] == pytest.approx([1e6, 1e7, 1e8])
    assert data["dm_mag"] == pytest.approx([100, 10, 1])
    assert data["cm_ph"] == pytest.approx([-90, -110, -150])


@pytest.mark.parametrize("name, columns, message", [
    ("loop_gain_garbled.txt", ["frequency", "cm_mag"], "not finite"),
    ("loop_gain.txt", ["frequency", "gain"], "no column gain"),
    ("no_such_file.txt", ["frequency"], "cannot read"),
])
def test_bad_columns_fail(name, columns, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_columns(DATASHEET / name, columns)


def test_too_few_lines_fail():
    with pytest.raises(DatasheetError, match="fewer than 16"):
        datasheet.read_columns(DATASHEET / "loop_gain.txt", ["frequency"], least=16)


def test_netlist_is_read_from_the_cells_of_the_run(tmp_path):
    assert datasheet.netlist_of(DATASHEET / "run_extracted") == "extracted"
    assert datasheet.netlist_of(DATASHEET / "run_schematic") == "schematic"
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.netlist_of(tmp_path)


@pytest.mark.parametrize("text, message", [("", "not JSON"), ("{\"checks\": []}", "no verdict"),
                                           ("[1, 2]", "no verdict")])
def test_bad_report_fails(tmp_path, text, message):
    (tmp_path / "report.json").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_report(tmp_path / "report.json")


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json is missing"):
        datasheet.Run(tmp_path)


def test_runs_that_printed_other_figures_are_not_mixed(tmp_path):
    (tmp_path / "run.log").write_text("pm_amp_deg = 85.934\npm_deg = 70.0\n")
    with pytest.raises(DatasheetError, match="pm_deg"):
        datasheet.same_figures(DATASHEET, tmp_path)
    (tmp_path / "run.log").write_text("pm_amp_deg = 85.934\npm_deg = 71.2945\n")
    datasheet.same_figures(DATASHEET, tmp_path)


# ----------------------------------------------------------------------------
# Rows of a run
# ----------------------------------------------------------------------------

def small_run(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "SIGNOFF OPEN"}))
    (tmp_path / "spec" / "values.csv").write_text((DATASHEET / "values.csv").read_text())
    pending = tmp_path / "pending"
    pending.write_text("fretta:spec:sndr   the model is not built\n")
    return datasheet.Run(tmp_path, pending=pending)


def test_row_figures_by_corner(tmp_path):
    run = small_run(tmp_path)
    assert datasheet.corner_cell(run, "ota_pm", "tt") == "68.1"
    assert datasheet.corner_cell(run, "settling", "tt") == "0.023"
    assert datasheet.corner_cell(run, "power", "tt") == "35.8"


def test_a_pending_row_without_figures_is_not_yet_measured(tmp_path):
    run = small_run(tmp_path)
    assert datasheet.corner_cell(run, "sndr", "tt") == "not yet measured"
    assert datasheet.corner_cell(run, "ota_pm", "ss") == "not measured in this run"


def test_an_unknown_row_in_the_values_fails(tmp_path):
    run_folder = tmp_path / "run"
    (run_folder / "spec").mkdir(parents=True)
    (run_folder / "report.json").write_text(json.dumps({"verdict": "SIGNOFF PASS"}))
    (run_folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nbogus,tt,1.0,dB,schematic\n")
    with pytest.raises(DatasheetError, match="bogus"):
        datasheet.Run(run_folder)


def test_places_of_every_kind_give_their_corner():
    assert datasheet.corner_of("ff temp=85") == "ff"
    assert datasheet.corner_of("tt, 3sigma of 30 samples") == "tt"
    assert datasheet.folder_name("tt sample 3") == "tt_sample_3"


def test_a_row_whose_bench_is_not_configured_is_not_yet_measured(tmp_path):
    small_run(tmp_path)
    benches = tmp_path / "benches.toml"
    benches.write_text('[[bench]]\nname = "levels"\ndeck = "benches/levels.sp"\n')
    run = datasheet.Run(tmp_path, configs=[datasheet.CONFIGS[0], benches], pending=tmp_path / "pending")
    assert "model" not in run.benches
    assert datasheet.corner_cell(run, "sndr_stretch", "ff") == "not yet measured"
    notes = datasheet.not_measured_notes(run, ["sndr_stretch"])
    assert any("no model bench yet" in line for line in notes)


def test_a_figure_printed_but_not_judged_is_given_in_parentheses(tmp_path):
    run = small_run(tmp_path)
    folder = tmp_path / "spec" / "levels" / "ff"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("b11 = 1.8\n")
    (folder / "post.log").write_text("power_uw = 40.46\n")
    assert datasheet.corner_cell(run, "power", "ff") == "(40.5)"
    assert datasheet.corner_cell(run, "power", "tt") == "35.8"
    (folder / "post.log").write_text("power_uw = 4O.46\n")
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.corner_cell(run, "power", "ff")


def test_report_checks_are_split_by_what_they_judged():
    rows, idle = datasheet.check_rows({"checks": {
        "lock": {"status": "pass", "items": [{"name": "files", "status": "pass"}]},
        "liberty": {"status": "n/a", "items": []}}})
    assert rows == [["lock", "pass", "files: pass"]]
    assert idle == ["liberty"]
    with pytest.raises(DatasheetError, match="no checks"):
        datasheet.check_rows({"verdict": "PASS"})


def test_the_command_fails_without_a_report(tmp_path, capsys):
    assert datasheet.main(["--run", str(tmp_path)]) == 1
    assert "report.json is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Stamps of the two runs
# ----------------------------------------------------------------------------

STAMPS = DATASHEET / "stamps"


def test_runs_of_one_commit_and_layout_match():
    design = stamp.same_design(STAMPS / "converter", STAMPS / "drawn")
    assert design["commit"].startswith("703c65a")


@pytest.mark.parametrize("other, key", [("drawn_other_commit", "commit"),
                                        ("drawn_other_gds", "gds_sha256")])
def test_runs_that_differ_are_refused_in_both_orders(other, key):
    for first, second in ((STAMPS / "converter", STAMPS / other), (STAMPS / other, STAMPS / "converter")):
        with pytest.raises(ResultError, match=key):
            stamp.same_design(first, second)


@pytest.mark.parametrize("other", ["garbled", "absent"])
def test_missing_or_garbled_stamp_is_refused(other):
    with pytest.raises(ResultError):
        stamp.same_design(STAMPS / "converter", STAMPS / other)


def test_the_command_refuses_runs_of_different_commits(tmp_path, capsys):
    small_run(tmp_path)
    (tmp_path / "stamp.txt").write_text((STAMPS / "converter" / "stamp.txt").read_text())
    arguments = ["--run", str(tmp_path), "--layout-run", str(STAMPS / "drawn_other_commit")]
    assert datasheet.main(arguments) == 1
    assert "commit" in capsys.readouterr().err


def test_the_command_refuses_a_layout_run_without_a_stamp(tmp_path, capsys):
    small_run(tmp_path)
    (tmp_path / "stamp.txt").write_text((STAMPS / "converter" / "stamp.txt").read_text())
    assert datasheet.main(["--run", str(tmp_path), "--layout-run", str(tmp_path / "none")]) == 1
    assert "stamp.txt is missing" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Settling against the settled run at the same time from S2 opening
# ----------------------------------------------------------------------------

LSB2 = 2 * 1.1 / 512
S2_STEP = 0.2 * LSB2


def settling_windows(start=25e-6):
    """A 1 us window settling with 200 ns from 10 mV, and its settled copy,
    both taking the same S2 step when S2 opens."""
    short_time = np.linspace(start - 0.2e-6, start + 1.5e-6, 1701)
    settling = 0.01 * np.exp(-np.maximum(short_time - start, 0) / 200e-9)
    held = 0.01 * np.exp(-1e-6 / 200e-9)
    short = np.where(short_time < start + 1e-6, 0.1 + settling, 0.1 + held + S2_STEP)
    settled_time = short_time + 9e-6
    settled = np.where(settled_time < start + 10e-6, 0.1, 0.1 + S2_STEP)
    return {"time": short_time, "top2": short}, {"time": settled_time, "top2": settled}


def test_settling_is_compared_at_the_same_time_from_s2_opening():
    short, settled = settling_windows()
    time, error = datasheet.settling_curves(short, settled, 25e-6)
    # 10 mV decaying with 200 ns, 0.9 us in: 111.1 uV is 0.0259 LSB2
    assert float(np.interp(0.9, time, error)) == pytest.approx(0.0259, rel=0.01)
    # After S2 opens both hold the step, so only the 67.4 uV held at 1 us
    # stays: 0.0157 LSB2, where the step alone would add 0.2
    assert float(np.interp(1.45, time, error)) == pytest.approx(0.0157, rel=0.01)


def test_settled_window_that_does_not_cover_fails():
    short, settled = settling_windows()
    settled = {name: values[400:] for name, values in settled.items()}
    with pytest.raises(DatasheetError, match="does not cover"):
        datasheet.settling_curves(short, settled, 25e-6)
    short, settled = settling_windows()
    short = {name: values[:1500] for name, values in short.items()}
    with pytest.raises(DatasheetError, match="does not cover"):
        datasheet.settling_curves(short, settled, 25e-6)


# ----------------------------------------------------------------------------
# Loop-gain plot
# ----------------------------------------------------------------------------

def test_loop_plot_caption_gives_the_low_frequency_halves(tmp_path):
    run = small_run(tmp_path)
    folder = tmp_path / "spec" / "ota_loop" / "tt_temp_-40"
    folder.mkdir(parents=True)
    _, curves = loop_gain.phase_figures(loop_gain.read_halves(CASES / "loop" / "two_pole.txt"))
    for phase in datasheet.LOOP_PHASES:
        loop_gain.write_curves(folder / datasheet.LOOP_FILE.format(phase=phase), curves)
    (folder / "command.log").write_text("loop_amp_db = 49.54\nloop_amp_tv_db = 60.0\n"
                                        "loop_amp_ti_db = 53.2\n")
    (folder / "cells.spice").write_text("* residue_amp, extracted by Magic\n")
    path, caption = datasheet.plot_loop_gain(run, tmp_path / "loop.png", None)
    assert path.exists()
    assert "reads 49.5 dB, its voltage half 60.0 dB and its current half 53.2 dB" in caption
    assert "extracted residue_amp" in caption


def test_loop_plot_without_the_halves_fails(tmp_path):
    run = small_run(tmp_path)
    folder = tmp_path / "spec" / "ota_loop" / "tt_temp_-40"
    folder.mkdir(parents=True)
    for phase in datasheet.LOOP_PHASES:
        (folder / datasheet.LOOP_FILE.format(phase=phase)).write_text(
            (DATASHEET / "loop_gain.txt").read_text())
    (folder / "command.log").write_text("loop_amp_db = 49.54\n")
    with pytest.raises(DatasheetError, match="dm_tv_mag"):
        datasheet.plot_loop_gain(run, tmp_path / "loop.png", None)


def test_settling_plot_needs_the_residue_run_at_tt_and_85_c(tmp_path):
    run = small_run(tmp_path)
    (tmp_path / "spec" / "residue" / "tt").mkdir(parents=True)
    path, note = datasheet.plot_settling(run, tmp_path / "settling.png", None)
    assert path is None
    assert "spec/residue/tt_temp_85" in note
