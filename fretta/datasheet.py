# ----------------------------------------------------------------------------
# datasheet.py : generates the datasheet's figure tables and plots
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

import numpy as np

from fretta import levels, loop_gain, model, results, stamp
from fretta.results import ResultError, read_results

# ----------------------------------------------------------------------------
# Inputs and outputs
# ----------------------------------------------------------------------------

RUN        = pathlib.Path("build/signoff/fretta")
LAYOUT_RUN = pathlib.Path("build/signoff/residue_amp")
CONFIGS    = [pathlib.Path("signoff/fretta.limits.toml"), pathlib.Path("signoff/fretta.toml")]
PENDING    = pathlib.Path("signoff/pending")

TABLES        = pathlib.Path("doc/datasheet_figures.rst")
TRANSFER_PLOT = pathlib.Path("doc/datasheet_transfer.png")
SPECTRUM_PLOT = pathlib.Path("doc/datasheet_spectrum.png")
LOOP_PLOT     = pathlib.Path("doc/datasheet_loop_gain.png")
SETTLING_PLOT = pathlib.Path("doc/datasheet_settling.png")

# Data files that the benches write in their run folders. The model bench
# writes the codes of its tone, one a line, in CODES_FILE.
LEVELS_FILE   = "levels.txt"
CODES_FILE    = "model_codes.txt"
LOOP_FILE     = loop_gain.GAIN_FILE
SETTLING_FILE = "residue_{window}.txt"
SETTLED_FILE  = "residue_{window}_settled.txt"

CORNERS  = ("tt", "ss", "ff")
LSB2     = 2 * (1.45 - 0.35) / 512
PLOT_DPI = 80

# Loop-gain phases of the ota_loop bench, in its own numbering
LOOP_PHASES = {1: "amplification", 2: "reset, refresh on vcm", 3: "reset, refresh across sense"}

# Settling windows of the residue bench and the start of each one's 1 us
# amplification. Each has a settled copy, the end of the 10 us amplification
# of the same sample, written on its own time axis.
SETTLING_WINDOWS = {1: ("+LSB1 after -LSB1", 25e-6), 2: ("-LSB1 after +LSB1", 38e-6)}
SETTLING_JUDGED = {1: "settle_pos_lsb", 2: "settle_neg_lsb"}

# S2 opens 1 us after the amplification starts on the short hold, and 10 us
# after on the settled one
SETTLING_OPENS_US = 1.0
SETTLED_OPENS_US  = 10.0
SETTLING_READ_US  = 1.45

# The settling row runs at both ends of the temperature range, and 85 C
# settles more slowly at tt
SETTLING_PLACE = "tt_temp_85"

DECIMALS = {"LSB": 2, "uW": 1, "Vpp": 3, "dB": 1, "deg": 1, "LSB2": 3, "%": 2,
            "uV": 1, "V": 3, "mV": 2, "ns": 2, "": 0}


class DatasheetError(ResultError):
    """A run folder, report or data file that the datasheet cannot use."""


# ----------------------------------------------------------------------------
# Reading the run
# ----------------------------------------------------------------------------

def read_report(path):
    """The sign-off report as a dict, with its verdict."""
    try:
        report = json.loads(pathlib.Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{path} holds no verdict")
    return report


def read_values(path):
    """Rows of a run's values.csv as dicts with a float value."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    header = ["row", "where", "value", "unit", "netlist"]
    if not rows or rows[0] != header:
        raise DatasheetError(f"{path}: header is not {','.join(header)}")
    entries = []
    for number, fields in enumerate(rows[1:], 2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not {len(header)}")
        entry = dict(zip(header, fields))
        entry["value"] = number_from(entry["value"], f"{path}:{number}")
        entries.append(entry)
    return entries


def number_from(text, where):
    """A finite float, or an error naming where the text came from."""
    return results.finite_number(text, where, DatasheetError)


_PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def printed_figures(folder):
    """Every 'name = value' line of a run's logs, as {name: [texts]}.

    A deck bench logs to run.log and its script to post.log, and a command
    bench to command.log.
    """
    folder = pathlib.Path(folder)
    logs = [folder / "run.log", folder / "command.log", folder / "post.log"]
    if not (logs[0].exists() or logs[1].exists()):
        raise DatasheetError(f"no run.log or command.log in {folder}")
    figures = {}
    for log in logs:
        if not log.exists():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = _PRINTED.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(match.group(2))
    return figures


def figure(figures, name, folder):
    """One printed figure by name, which must be printed once."""
    if name not in figures:
        raise DatasheetError(f"{folder}: {name} is not printed")
    texts = set(figures[name])
    if len(texts) != 1:
        raise DatasheetError(f"{folder}: {name} printed with {len(texts)} values")
    return number_from(texts.pop(), f"{folder}: {name}")


def netlist_of(folder):
    """'extracted' when the run simulated the drawn residue_amp, else 'schematic'."""
    cells = pathlib.Path(folder) / "cells.spice"
    try:
        text = cells.read_text(errors="replace")
    except OSError as error:
        raise DatasheetError(f"cannot read {cells}: {error}") from error
    if re.search(r"^\*\s*residue_amp, extracted", text, re.MULTILINE):
        return "extracted"
    return "schematic"


def read_columns(path, names, least=2):
    """Named columns of a data file with a header line, as float arrays."""
    return results.read_columns(path, names, least, DatasheetError)


def read_limits(paths):
    """Rows of the configurations by name: figure, min, max, unit and the rest."""
    rows = {}
    for path in paths:
        try:
            config = tomllib.loads(pathlib.Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        for row in config.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_benches(paths):
    """Names of the benches that the configurations define."""
    names = set()
    for path in paths:
        try:
            config = tomllib.loads(pathlib.Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        names |= {bench["name"] for bench in config.get("bench", [])}
    return names


def read_pending(path):
    """Open items of the project as {key: reason}."""
    items = {}
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            items[key] = reason.strip()
    return items


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def folder_name(where):
    """Run folder of a values.csv place: 'tt temp=-40' is tt_temp_-40."""
    return re.sub(r"[ =]", "_", where.strip())


def corner_of(where):
    """Corner name of a values.csv place ('tt temp=85', 'tt, 3sigma of 30 samples')."""
    return where.split()[0].rstrip(",")


def margin(value, row):
    """Distance of a value inside its row's limits, negative when outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise DatasheetError(f"row {row['name']} has no limit")
    return min(sides)


def worst(entries, row):
    """The entry whose value sits closest to, or furthest past, the limit."""
    if not entries:
        raise DatasheetError(f"no values for row {row['name']}")
    return min(entries, key=lambda entry: margin(entry["value"], row))


def transfer(values):
    """Inputs, codes and errors from the endpoint line of the levels bench.

    The start-up conversion is left out, and the levels are sorted by input.
    """
    figures = levels.evaluate(values)
    count = int(values["conversions"][0])
    vin = np.array([values[f"vin_{index}"][0] for index in range(1, count)])
    codes = np.array([figures[f"code_{index}"] for index in range(1, count)])
    errors, slope = levels.endpoint_fit(vin, codes)
    order = np.argsort(vin)
    return vin[order], codes[order], errors[order], slope


def settling_error(volts, settled):
    """Distance from the settled output in LSB of stage 2."""
    return np.abs(np.asarray(volts, dtype=float) - settled) / LSB2


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def list_table(header, rows, widths):
    """A list-table directive, one cell a line."""
    lines = [".. list-table::", "   :header-rows: 1",
             "   :widths: " + " ".join(str(width) for width in widths), ""]
    for cells in [header] + rows:
        if len(cells) != len(header):
            raise DatasheetError(f"table row {cells} has {len(cells)} cells, not {len(header)}")
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or " "))
    return lines + [""]


def formatted(value, unit):
    """A figure with the decimals of its unit."""
    return f"{value:.{DECIMALS.get(unit, 3)}f}"


def limit_text(row):
    """Limit of a row in words."""
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


# ----------------------------------------------------------------------------
# One sign-off run
# ----------------------------------------------------------------------------

class Run:
    """A sign-off run folder with its report, values and bench run folders."""

    def __init__(self, folder, configs=CONFIGS, pending=PENDING):
        self.folder = pathlib.Path(folder)
        report = self.folder / "report.json"
        if not report.exists():
            raise DatasheetError(f"{report} is missing: run 'signoff run' first")
        self.report = read_report(report)
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.rows = read_limits(configs)
        self.benches = read_benches(configs)
        self.pending = read_pending(pending)
        unknown = sorted({entry["row"] for entry in self.values} - set(self.rows))
        if unknown:
            raise DatasheetError(f"values.csv holds rows that no configuration names: {', '.join(unknown)}")

    def row(self, name):
        if name not in self.rows:
            raise DatasheetError(f"no row {name} in {', '.join(str(path) for path in CONFIGS)}")
        return self.rows[name]

    def entries(self, name, corner=None):
        """values.csv entries of a row, at one corner if given."""
        self.row(name)
        return [entry for entry in self.values if entry["row"] == name
                and (corner is None or corner_of(entry["where"]) == corner)]

    def bench(self, name):
        """Bench and figure of a row."""
        bench, _, figure_name = self.row(name)["figure"].partition(".")
        return bench, figure_name

    def run_folder(self, bench, place):
        return self.folder / "spec" / bench / place

    def places(self, bench):
        """Run folders that a bench left, by name."""
        folder = self.folder / "spec" / bench
        return sorted(path.name for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []

    def printed(self, bench, place, name):
        folder = self.run_folder(bench, place)
        return figure(printed_figures(folder), name, folder)

    def printed_if_any(self, bench, place, name):
        """A printed figure, or None when the run folder is missing or the run
        printed no such name (a run that timed out, for one)."""
        folder = self.run_folder(bench, place)
        if not folder.is_dir():
            return None
        figures = printed_figures(folder)
        return figure(figures, name, folder) if name in figures else None

    def is_pending(self, name):
        return f"fretta:spec:{name}" in self.pending

    def item(self, name):
        """The report's spec item of a row, or None when the report has none."""
        items = self.report.get("checks", {}).get("spec", {}).get("items", [])
        found = [item for item in items if item.get("name") == name]
        return found[0] if found else None

    def status(self, name):
        """Words for a row's state in this run, from the report."""
        row, item = self.row(name), self.item(name)
        if item is None:
            return "stretch, gates nothing" if row.get("stretch") else "not judged"
        if not self.entries(name):
            words = "not measured"
        else:
            words = {"pass": "met", "fail": "missed"}.get(item.get("status"), item.get("status"))
        return words + (", pending" if item.get("pending") else "")

    def netlist(self, bench):
        """Which netlist a bench's runs simulated, read from their cells."""
        if bench == "model":
            return "model"
        kinds = {netlist_of(self.run_folder(bench, place)) for place in self.places(bench)}
        if not kinds:
            return " "
        return "schematic, residue_amp extracted" if "extracted" in kinds else "schematic"

    def missing_text(self, name):
        """Words for a row with no value in this run."""
        if self.is_pending(name) or self.bench(name)[0] not in self.benches:
            return "not yet measured"
        return "not measured in this run"

    def relative(self, path):
        return pathlib.Path(path).as_posix()


# ----------------------------------------------------------------------------
# Characteristics
# ----------------------------------------------------------------------------

LABELS = {
    "levels":            "Eight levels, largest error from the endpoint line",
    "startup":           "First conversion after the supply ramp against the second",
    "power":             "Power while converting",
    "fullscale":         "Span of the endpoint line (project row)",
    "interstage_gain":   "Inter-stage gain error seen by stage 2 (project row)",
    "noise":             "Input-referred noise at 85 C, estimate from .noise",
    "switch_stress":     "Largest voltage across an input-switch device (project row)",
    "ota_gain":          "Residue amplifier DC gain",
    "ota_pm":            "Phase margin, worse of amplification and reset",
    "cm_pm":             "Common-mode phase margin, worse of amplification and reset",
    "settling":          "Residue settling error at the end of the 1 us phase",
    "stage2_drift":      "Stage-2 top-plate drift in one decision cycle (project row)",
    "stage2_held":       "Stage-2 top-plate drift over six decision cycles (project row)",
    "sndr":              "SNDR, -1 dBFS tone near Nyquist (model)",
    "sndr_stretch":      "SNDR stretch goal, gates nothing (model)",
    "agreement":         "Model codes against the transistors at the eight levels",
    "levels_mismatch":   "Eight levels under mismatch, largest error",
    "comparator_offset": "Stage-1 comparator offset, 3 sigma (project row)",
    "amplifier_offset":  "Amplifier offset at the stage-2 input, 3 sigma (project row)",
    "logic_bench":       "Failures of the logic's self-checking bench and reset test",
    "logic_setup":       "Worst setup slack, slow and fast Liberty, 5 % derate",
    "logic_hold":        "Worst hold slack, slow and fast Liberty, 5 % derate",
    "logic_route":       "Routing and DRC violations",
}

CONVERTER_ROWS = ("levels", "startup", "power", "fullscale", "interstage_gain", "noise",
                  "switch_stress", "ota_gain", "ota_pm", "cm_pm", "settling",
                  "stage2_drift", "stage2_held", "sndr", "sndr_stretch", "agreement")


def netlist_words(run, name):
    """Which netlist made a row's figures."""
    bench, _ = run.bench(name)
    if name == "agreement":
        return "model against transistors"
    return run.netlist(bench)


def corner_cell(run, name, corner):
    """A row's worst figure at one corner, or why there is none.

    A figure that the bench printed at the corner without the row judging it
    (a corner that the row does not bind, or a row that another corner left
    without a value) is given in parentheses.
    """
    row = run.row(name)
    entries = run.entries(name, corner)
    if entries:
        return formatted(worst(entries, row)["value"], row.get("unit", ""))
    bench, figure_name = run.bench(name)
    folder = run.run_folder(bench, corner)
    if folder.is_dir():
        figures = printed_figures(folder)
        if figure_name in figures:
            return f"({formatted(figure(figures, figure_name, folder), row.get('unit', ''))})"
    if "corners" in row and corner not in row["corners"]:
        return " "
    return run.missing_text(name)


def characteristic_lines(run, names):
    """Table rows: label, limit, tt, ss, ff, status, netlist, bench."""
    lines = []
    for name in names:
        row = run.row(name)
        bench, _ = run.bench(name)
        cells = [corner_cell(run, name, corner) for corner in CORNERS]
        lines.append([LABELS[name], limit_text(row)] + cells
                     + [run.status(name), netlist_words(run, name), bench])
    return lines


def not_measured_notes(run, names):
    """A sentence for every row without a judged figure, with its reason."""
    notes = []
    for name in names:
        if run.entries(name):
            continue
        key = f"fretta:spec:{name}"
        item = run.item(name)
        if key in run.pending:
            notes.append(f"- {LABELS[name]}: not yet measured, because {run.pending[key]} "
                         f"(``signoff/pending``, {key}).")
        elif item is not None:
            notes.append(f"- {LABELS[name]}: not measured in this run. The report gives: "
                         f"{rst_text(item.get('text', 'no reason'))}.")
        elif run.bench(name)[0] not in run.benches:
            notes.append(f"- {LABELS[name]}: not yet measured, because the configuration has "
                         f"no {run.bench(name)[0]} bench yet.")
        else:
            notes.append(f"- {LABELS[name]}: not measured in this run, and the report "
                         f"holds no item for it.")
    if not notes:
        return []
    return ["The rows without a judged figure are these:", ""] + notes + [""]


def rst_text(text):
    """Report text made safe for reStructuredText."""
    text = text.rstrip(".")
    return re.sub(r"([*`|_\\])", r"\\\1", text)


def section_converter(run):
    lines = ["The following table gives the rows of the specification and the project's",
             "own rows at the three corners. Each corner column gives the worst figure of",
             "the corner (for the amplifier rows, the worse of -40 and 85 C). A figure in",
             "parentheses was printed by the bench at that corner but not judged by the",
             "row, either because the row binds another corner or because the row was",
             "left without a value at another corner. The state is the run's verdict on",
             "the row, and pending marks a row on the project's list of open items.", ""]
    lines += list_table(["Row", "Limit", "tt", "ss", "ff", "State", "Netlist", "Bench"],
                        characteristic_lines(run, CONVERTER_ROWS), [26, 12, 9, 9, 9, 12, 13, 10])
    return lines + not_measured_notes(run, CONVERTER_ROWS)


# ----------------------------------------------------------------------------
# Residue amplifier
# ----------------------------------------------------------------------------

def printed_cell(run, bench, place, name, decimals, scale=1.0):
    """A printed figure of one bench run, or why there is none."""
    if not run.run_folder(bench, place).is_dir():
        return "not run"
    value = run.printed_if_any(bench, place, name)
    return "no value" if value is None else f"{value * scale:.{decimals}f}"


def section_amplifier(run):
    places = run.places("ota_ac")
    if not places:
        return ["The run holds no ota_ac runs, so the residue amplifier is not yet measured.", ""]
    rows = []
    for place in places:
        rows.append([f"``{place}``",
                     netlist_of(run.run_folder("ota_ac", place)),
                     printed_cell(run, "ota_ac", place, "gain_db", 1),
                     printed_cell(run, "ota_loop", place, "pm_amp_deg", 1),
                     printed_cell(run, "ota_loop", place, "pm_rst_deg", 1),
                     printed_cell(run, "ota_loop", place, "cm_pm_amp_deg", 1),
                     printed_cell(run, "ota_loop", place, "cm_pm_rst_deg", 1),
                     printed_cell(run, "ota_loop", place, "ugb_amp_hz", 2, 1e-6),
                     printed_cell(run, "residue", place, "settle_lsb", 3),
                     # The bench prints amp_current_ua in amperes
                     printed_cell(run, "residue", place, "amp_current_ua", 1, 1e6)])
    lines = ["The following table gives the residue amplifier in each run of its benches,",
             "named by its folder (corner and temperature) under ``spec/ota_ac``,",
             "``spec/ota_loop`` and ``spec/residue``. The phase margins are those of",
             "the differential and common-mode loops in the amplification phase and the",
             "worse of the two reset phases, with the real C1, Cf and C2 around the",
             "amplifier. The unity-gain frequency is that of the differential loop in",
             "the amplification phase.", ""]
    lines += list_table(["Run", "Netlist", "DC gain (dB)", "PM amplify (deg)", "PM reset (deg)",
                         "CM PM amplify (deg)", "CM PM reset (deg)", "Unity gain (MHz)",
                         "Settling (LSB2)", "Current (uA)"],
                        rows, [12, 10, 9, 9, 9, 9, 9, 9, 9, 9])
    return lines


# ----------------------------------------------------------------------------
# Run, mismatch, layout and open items
# ----------------------------------------------------------------------------

def check_rows(report):
    """Table rows of the checks that judged something, and the names of the rest."""
    checks = report.get("checks", {})
    if not checks:
        raise DatasheetError("the report holds no checks")
    rows, idle = [], []
    for name, check in checks.items():
        if check.get("status") == "n/a":
            idle.append(name)
            continue
        items = "; ".join(f"{item.get('name')}: {item.get('status')}" for item in check.get("items", []))
        rows.append([name, check.get("status", "unknown"), rst_text(items or " ")])
    return rows, idle


def check_notes(report, names):
    """The notes of some checks of a report, as a list."""
    notes = [f"- {name}: {rst_text(note)}." for name in names
             for note in report.get("checks", {}).get(name, {}).get("notes", [])]
    if not notes:
        return []
    return ["The run notes the following about what it left out or estimated:", ""] + notes + [""]


def section_run(run):
    report = run.report
    lines = [f"The run's verdict is {report['verdict']}"
             + (", and it is not a release." if not report.get("release") else ", a release."),
             "The following table gives each check of the run as its report"
             f" (``{run.relative(run.folder / 'report.json')}``) holds it.", ""]
    rows, idle = check_rows(report)
    lines += list_table(["Check", "State", "Items"], rows, [14, 10, 76])
    if idle:
        lines += [f"The checks {', '.join(idle)} had nothing to judge in this configuration.", ""]
    if report.get("not_run"):
        lines += [f"Not run: {rst_text(', '.join(map(str, report['not_run'])))}.", ""]
    return lines + check_notes(report, ["spec"])


MISMATCH_ROWS = (("comparator_offset", "comparator_offset_mv"),
                 ("amplifier_offset", "amp_offset_mv"))


def section_mismatch(run):
    rows = []
    for name, figure_name in MISMATCH_ROWS:
        row = run.row(name)
        bench, _ = run.bench(name)
        bounds = sorted(entry["value"] for entry in run.entries(name))
        judged = (f"{bounds[0]:.2f} / +{bounds[-1]:.2f}" if len(bounds) == 2
                  else run.missing_text(name))
        samples = [place for place in run.places(bench) if place.startswith("tt_sample_")]
        values = [run.printed(bench, place, figure_name) for place in samples]
        spread = f"{min(values):.2f} to {max(values):.2f}" if values else "no sample"
        rows.append([LABELS[name], limit_text(row), judged, str(len(values)), spread,
                     run.status(name), run.netlist(bench)])
    lines = ["The following table gives the offsets under device mismatch, from 30",
             "fixed-seed samples at tt (mismatch bench, ``spec/mismatch/tt_sample_N``).",
             "The judged figure is the mean less and plus 3 sigma, as the run gives it,",
             "and the sample range is that of the figures the samples printed.", ""]
    lines += list_table(["Row", "Limit", "3 sigma (mV)", "Samples", "Range (mV)", "State",
                         "Netlist"], rows, [28, 14, 14, 8, 14, 10, 12])

    name = "levels_mismatch"
    row = run.row(name)
    samples = [place for place in run.places("levels") if place.startswith("tt_sample_")]
    cells = []
    for place in samples:
        figures = printed_figures(run.run_folder("levels", place))
        cells.append([f"``{place}``", formatted(figure(figures, "inl_lsb", place), "LSB")
                      if "inl_lsb" in figures else "no value"])
    lines += ["The following table gives the eight levels under mismatch at tt, each",
              f"sample's largest error from its endpoint line ({limit_text(row)}, state:",
              f"{run.status(name)}, levels bench, {run.netlist('levels')}).", ""]
    if cells:
        lines += list_table(["Run folder", "Largest error (LSB)"], cells, [50, 50])
    else:
        lines += ["The run holds no levels sample.", ""]
    return lines + not_measured_notes(run, [name])


def section_layout(folder):
    folder = pathlib.Path(folder)
    report_path = folder / "report.json"
    if not report_path.exists():
        return [f"The drawn core has no sign-off run in ``{folder.as_posix()}``, so its DRC,",
                "LVS and extracted figures are not given here.", ""]
    report = read_report(report_path)
    lines = [f"The following table gives the checks of the drawn core's own run",
             f"(``{folder.as_posix()}``, verdict {report['verdict']}).", ""]
    rows = []
    for name, check in report.get("checks", {}).items():
        for item in check.get("items", []):
            rows.append([name, item.get("name", " "), item.get("status", " "),
                         rst_text(item.get("text", " "))])
    if not rows:
        raise DatasheetError(f"{report_path} holds no check items")
    lines += list_table(["Check", "Item", "State", "Result"], rows, [10, 18, 8, 64])
    lines += check_notes(report, [name for name in report.get("checks", {})
                                  if report["checks"][name].get("status") != "n/a"])
    figures = report.get("figures", {})
    for key, words, unit in (("residue_amp.area_um2", "Area of the drawn core", "um2"),
                             ("residue_amp.wiring_fF", "Extracted wiring capacitance", "fF")):
        if key in figures:
            lines += [f"{words}: {number_from(str(figures[key]), key):.0f} {unit}.", ""]
    values = read_values(folder / "spec" / "values.csv")
    gains = [entry for entry in values if entry["row"] == "ota_gain"]
    if gains:
        lines += ["The following table gives the open-loop DC gain of the extracted core",
                  "alone at each corner and temperature (ota_ac bench of that run).", ""]
        lines += list_table(["Run", "DC gain (dB)", "Netlist"],
                            [[f"``{folder_name(entry['where'])}``", f"{entry['value']:.1f}",
                              "extracted" if entry["netlist"] == "layout" else entry["netlist"]]
                             for entry in gains], [40, 30, 30])
    return lines


def section_open(run):
    lines = ["The following table lists the project's open items (``signoff/pending``).", ""]
    lines += list_table(["Item", "Reason"],
                        [[f"``{key}``", rst_text(reason)] for key, reason in run.pending.items()], [30, 70])
    failed = []
    for item in run.report.get("checks", {}).get("spec", {}).get("items", []):
        if item.get("status") != "pass" and not item.get("pending"):
            failed.append(f"- {item.get('name')}: {item.get('status')}, "
                          f"{rst_text(item.get('text', ''))}.")
    if failed:
        lines += ["The following rows failed in this run and are not on that list:", ""]
        lines += failed + [""]
    else:
        lines += ["Every row that failed in this run is on that list.", ""]
    return lines


# ----------------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------------

MODEL_FIGURES = (("sndr_db", "SNDR", "dB", 1), ("sfdr_db", "SFDR", "dB", 1), ("enob", "ENOB", "bit", 2))


def section_model(run):
    rows = []
    for name, label, unit, decimals in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            if run.run_folder("model", corner).is_dir():
                value = run.printed("model", corner, name)
                cells.append(f"{value:.{decimals}f}")
            else:
                cells.append("not yet measured")
        rows.append([f"{label} ({unit})", "model"] + cells + [f"model, ``spec/model/CORNER``"])
    agreement = characteristic_lines(run, ["agreement"])[0]
    rows.append(["Largest code difference from the transistors (LSB)", agreement[6]]
                + agreement[2:5] + ["levels, ``spec/levels/CORNER``"])
    lines = ["The following table gives the model's figures at each corner. SFDR and ENOB",
             "are printed by the model bench without a row of their own.", ""]
    lines += list_table(["Figure", "Netlist", "tt", "ss", "ff", "Bench, run folder"],
                        rows, [30, 14, 12, 12, 12, 20])
    return lines + not_measured_notes(run, ["sndr", "agreement"])


# ----------------------------------------------------------------------------
# Budgets and power
# ----------------------------------------------------------------------------

# Budgets of the design plan (Fretta architecture, section 3)
NOISE_BUDGET = (("Stage-1 sampling, 2kT/C1", 70, "stage1_sampling_uv"),
                ("Residue amplifier, divided by G", 100, "residue_amplifier_uv"),
                ("Stage-2 sampling, divided by G", 18, "stage2_sampling_uv"),
                ("Stage-2 comparator, divided by G", 50, "stage2_comparator_uv"),
                ("Bootstrapped switch and references", 40, None),
                ("Cf reset, charge left on the summing nodes", None, "cf_reset_uv"),
                ("Total", 139, "input_uv"))

DECISION_BUDGET = (("Stage-1 comparator offset, 3 sigma", 6, "comparator_offset"),
                   ("Residue amplifier offset, 3 sigma", 5, "amplifier_offset"),
                   ("Comparator and sampling noise, 4 sigma", 4, None),
                   ("DAC settling and comparator kickback", 1.5, None))

POWER_BUDGET = (("Residue amplifier with CMFB", 40, ("amp",)),
                ("Bias current", 4, ("ibias",)),
                ("Two comparators", 2, ("comp",)),
                ("DAC drivers and reference charge", 2, ("dac1", "dac2", "vrefp", "vrefn", "vcm")),
                ("Bootstrapped switches", 1, ("switch",)),
                ("Phase receivers (residue_phases)", None, ("phases",)),
                ("Logic at 1 MHz", 5, None))

POWER_LABELS = {"amp": "residue_amp (vdd_amp)", "ibias": "ibias", "phases": "residue_phases (vdd_phases)",
                "comp": "comparators (vdd_comp)", "dac1": "sar_dac1 (vdd_dac1)",
                "dac2": "sar_dac2 (vdd_dac2)", "switch": "bootstrap_switch (vdd_switch)",
                "vrefp": "vrefp", "vrefn": "vrefn", "vcm": "vcm"}

# The flow's estimate of the logic's power, printed by the flow bench
FLOW_POWER = "logic_power_uw"


def single_place(run, bench):
    """The one run folder of a bench without corners, or None when it did not run."""
    places = run.places(bench)
    if len(places) > 1:
        raise DatasheetError(f"{bench} left {len(places)} run folders, expected one")
    return places[0] if places else None


def logic_power(run):
    """The flow's power estimate in uW, or None when the flow did not run."""
    place = single_place(run, "flow")
    return None if place is None else run.printed("flow", place, FLOW_POWER)


def noise_places(run):
    """Noise run folder of each corner, from the noise row's entries."""
    places = {}
    for corner in CORNERS:
        entries = run.entries("noise", corner)
        if len(entries) > 1:
            raise DatasheetError(f"noise row has {len(entries)} values at {corner}, expected one")
        places[corner] = folder_name(entries[0]["where"]) if entries else None
    return places


def section_budgets(run):
    places = noise_places(run)
    rows = []
    for label, budget, name in NOISE_BUDGET:
        cells = []
        for corner in CORNERS:
            if name is None:
                cells.append("not in the estimate")
            elif places[corner] is None:
                cells.append(run.missing_text("noise"))
            else:
                cells.append(f"{run.printed('noise', places[corner], name):.1f}")
        rows.append([label, "not in the plan" if budget is None else str(budget)] + cells)
    folders = ", ".join(f"``spec/noise/{place}``" for place in places.values() if place)
    lines = ["The following table gives the noise budget in uV rms at the converter input,",
             f"against the noise bench at 85 C ({folders or 'no run'}), extracted",
             "residue_amp.", ""]
    lines += list_table(["Contributor", "Budget", "tt", "ss", "ff"], rows, [40, 12, 16, 16, 16])

    rows = []
    for label, budget, name in DECISION_BUDGET:
        if name is None:
            rows.append([label, f"{budget:g}", "not measured"])
            continue
        bounds = [abs(entry["value"]) for entry in run.entries(name)]
        rows.append([label, f"{budget:g}",
                     f"{max(bounds):.2f} ({name})" if bounds else run.missing_text(name)])
    rows.append(["Total", "16.5", "not measured"])
    lines += ["The following table gives the errors of a stage-1 decision in mV at the",
              "stage-1 input, which the redundancy corrects up to half a stage-1 LSB",
              "(16.7 mV with the 1.1 V span). The offsets are the larger side of the",
              "3 sigma figures of section 4.3, whose rows hold them to 4.5 and 3.75 mV.", ""]
    lines += list_table(["Error", "Budget", "Measured"], rows, [50, 20, 30])

    rows = [["Quantization", "141", "by the LSB"]]
    noise = run.entries("noise")
    rows.append(["Noise", "139", f"{worst(noise, run.row('noise'))['value']:.1f} (noise, worst corner)"
                 if noise else run.missing_text("noise")])
    gain = run.entries("interstage_gain")
    rows.append(["Inter-stage gain error of 1 %", "90",
                 f"{worst(gain, run.row('interstage_gain'))['value']:.2f} % (residue, worst corner)"
                 if gain else run.missing_text("interstage_gain")])
    rows.append(["Capacitor mismatch, static", "100", "not measured"])
    rows.append(["Distortion of switch and drivers, -80 dBc", "63", "not yet measured (model)"])
    sndr = run.entries("sndr")
    rows.append(["Total, SNDR 68.1 dB", "248",
                 f"SNDR {worst(sndr, run.row('sndr'))['value']:.1f} dB (model, worst corner)"
                 if sndr else "not yet measured (model)"])
    lines += ["The following table gives the SNDR budget for a -1 dBFS tone in uV rms",
              "against the figures that stand for each term. The static capacitor",
              "mismatch needs a full-code linearity record, which is later work.", ""]
    lines += list_table(["Contributor", "Budget", "Measured"], rows, [40, 15, 45])

    rows = []
    for label, budget, sources in POWER_BUDGET:
        if sources is None:
            value = logic_power(run)
            measured = "not yet measured" if value is None else f"{value:.2f}"
            where = "flow, routed netlist"
        else:
            parts = [run.printed_if_any("levels", "tt", f"power_{source}_uw") for source in sources]
            measured = ("no value" if None in parts else f"{sum(parts):.2f}")
            where = "levels, ``spec/levels/tt``"
        rows.append([label, " " if budget is None else str(budget), measured, where])
    total = run.entries("power", "tt")
    value = logic_power(run)
    if total:
        measured = total[0]["value"] + (value or 0)
        words = f"{measured:.2f}" + ("" if value is not None else " without the logic")
    else:
        words = run.missing_text("power")
    rows.append(["Total", "54", words, "levels and flow"])
    lines += ["The following table gives the power budget at tt in uW against the levels",
              "bench, extracted residue_amp, and the flow's estimate for the logic. The",
              "plan counted the phase receivers with the amplifier.", ""]
    lines += list_table(["Block", "Budget", "Measured", "Bench, run folder"], rows, [40, 12, 20, 28])
    return lines


def section_power(run):
    rows = []
    for source in levels.SOURCES:
        cells = [printed_cell(run, "levels", corner, f"power_{source}_uw", 2) for corner in CORNERS]
        rows.append([POWER_LABELS[source]] + cells)
    rows.append(["Total"] + [printed_cell(run, "levels", corner, "power_uw", 2) for corner in CORNERS])
    value = logic_power(run)
    rows.append(["Logic, flow estimate",
                 *(["not yet measured"] * 3 if value is None else [f"{value:.2f}", " ", " "])])
    lines = ["The following table gives the power in uW drawn from each supply, reference",
             "and the bias source at each corner (levels bench, ``spec/levels/CORNER``,",
             "extracted residue_amp). A reference that takes back more charge than it",
             "gives shows a negative figure. The specification's limit binds at tt only.", ""]
    return lines + list_table(["Supply", "tt", "ss", "ff"], rows, [40, 20, 20, 20])


# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------

LOGIC_ROWS = ("logic_bench", "logic_setup", "logic_hold", "logic_route")


def section_logic(run):
    rows = []
    for name in LOGIC_ROWS:
        row = run.row(name)
        entries = run.entries(name)
        bench, _ = run.bench(name)
        if entries:
            text = formatted(worst(entries, row)["value"], row.get("unit", ""))
        else:
            text = run.missing_text(name)
        rows.append([LABELS[name], limit_text(row), text, run.status(name), bench])
    value = logic_power(run)
    rows.append(["Power at 1 MHz, estimate from the routed netlist (uW)", " ",
                 "not yet measured" if value is None else f"{value:.2f}", " ", "flow"])
    lines = ["The following table gives the logic's figures. The logic has no process",
             "corner of its own in these benches, so each is run once.", ""]
    lines += list_table(["Figure", "Limit", "Value", "State", "Bench"], rows, [44, 14, 16, 14, 12])
    return lines + not_measured_notes(run, LOGIC_ROWS)


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure_object, path):
    figure_object.tight_layout()
    figure_object.savefig(path, dpi=PLOT_DPI, metadata={"Software": None})
    pyplot().close(figure_object)


def same_figures(first, second):
    """Fail unless two runs of one bench printed the same figures."""
    one, other = printed_figures(first), printed_figures(second)
    common = sorted(set(one) & set(other))
    if not common:
        raise DatasheetError(f"{first} and {second} print no figure in common")
    differing = [name for name in common if set(one[name]) != set(other[name])]
    if differing:
        raise DatasheetError(f"{second} is not the run of {first}: "
                             f"{', '.join(differing[:5])} differ")


def data_folder(run, bench, place, files, plots_from):
    """Folder holding a bench run's data files: the run's own, or else the
    same bench run of plots_from, which must have printed the same figures."""
    own = run.run_folder(bench, place)
    if all((own / name).exists() for name in files):
        return own
    if plots_from is not None:
        other = pathlib.Path(plots_from) / "spec" / bench / place
        if all((other / name).exists() for name in files):
            same_figures(own, other)
            return other
    return None


def source_words(run, folder, bench, place):
    """Where a plot's data came from, in words."""
    own = run.run_folder(bench, place)
    if pathlib.Path(folder) == own:
        return f"``{run.relative(own)}``"
    return (f"data from ``{pathlib.Path(folder).as_posix()}``, a run of the same deck whose "
            f"printed figures equal those of ``{run.relative(own)}``")


def plot_transfer(run, path):
    plt = pyplot()
    figure_object, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    used = []
    for corner in CORNERS:
        folder = run.run_folder("levels", corner)
        if not (folder / LEVELS_FILE).exists():
            continue
        vin, codes, errors, _ = transfer(read_results(folder / LEVELS_FILE))
        reported = run.printed("levels", corner, "inl_lsb")
        if abs(np.max(np.abs(errors)) - reported) > 1e-4:
            raise DatasheetError(f"{folder}: endpoint error {np.max(np.abs(errors)):.4f} LSB "
                                 f"against the printed inl_lsb {reported:.4f}")
        upper.plot(vin, codes, "o-", markersize=3, label=corner)
        lower.plot(vin, errors, "o-", markersize=3, label=corner)
        used.append(corner)
    if not used:
        pyplot().close(figure_object)
        return None
    for bound in (-2, 2):
        lower.axhline(bound, color="red", linewidth=0.8, linestyle="--")
    upper.set_ylabel("Code")
    lower.set_ylabel("Error from endpoint line (LSB)")
    lower.set_xlabel("Differential input (V)")
    upper.legend()
    save(figure_object, path)
    folders = ", ".join(f"``spec/levels/{corner}``" for corner in used)
    return (f"Eight-level transfer and its error from the endpoint line, with the "
            f"specification's +-2 LSB, from the levels bench ({folders}, extracted "
            f"residue_amp).")


def plot_loop_gain(run, path, plots_from):
    entries = run.entries("ota_pm", "tt")
    if not entries:
        return None, "No loop-gain plot: the run holds no ota_pm figure at tt."
    place = folder_name(worst(entries, run.row("ota_pm"))["where"])
    files = [LOOP_FILE.format(phase=phase) for phase in LOOP_PHASES]
    folder = data_folder(run, "ota_loop", place, files, plots_from)
    if folder is None:
        return None, (f"No loop-gain plot: the ota_loop run ``spec/ota_loop/{place}`` holds "
                      f"no {', '.join(files)}.")
    printed = printed_figures(folder)
    plt = pyplot()
    figure_object, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for index, (phase, label) in enumerate(LOOP_PHASES.items()):
        data = read_columns(folder / LOOP_FILE.format(phase=phase),
                            ["frequency", "dm_mag", "dm_ph", "cm_mag", "cm_ph",
                             "dm_tv_mag", "dm_ti_mag"])
        color = f"C{index}"
        upper.semilogx(data["frequency"], 20 * np.log10(data["dm_mag"]), color=color,
                       label=f"differential, {label}")
        upper.semilogx(data["frequency"], 20 * np.log10(data["cm_mag"]), color=color,
                       linestyle="--", label=f"common mode, {label}")
        if phase == 1:
            upper.semilogx(data["frequency"], 20 * np.log10(data["dm_tv_mag"]), color=color,
                           linestyle=":", linewidth=0.8, label="voltage half, amplification")
            upper.semilogx(data["frequency"], 20 * np.log10(data["dm_ti_mag"]), color=color,
                           linestyle="-.", linewidth=0.8, label="current half, amplification")
        lower.semilogx(data["frequency"], data["dm_ph"], color=color)
        lower.semilogx(data["frequency"], data["cm_ph"], color=color, linestyle="--")
    upper.axhline(0, color="black", linewidth=0.8)
    lower.axhline(-120, color="red", linewidth=0.8, linestyle="--")
    upper.set_ylabel("Loop gain (dB)")
    lower.set_ylabel("Phase (deg)")
    lower.set_xlabel("Frequency (Hz)")
    upper.legend(fontsize=6)
    save(figure_object, path)
    at_low = figure(printed, "loop_amp_db", folder)
    voltage = figure(printed, "loop_amp_tv_db", folder)
    current = figure(printed, "loop_amp_ti_db", folder)
    return path, (f"Loop gain of the residue amplifier in its three phases, differential "
                  f"(solid) and common mode (dashed), at tt and the temperature of its least "
                  f"phase margin. Each loop is cut at the gates that start its forward path "
                  f"(the input pair, and the CMFB device), so Cf, the sense capacitors and "
                  f"every wiring capacitance around them stay in the loop, and the voltage "
                  f"and current injections of Tian's method are combined. At "
                  f"{loop_gain.LOW_FREQUENCY * 1e-3:g} kHz the differential loop in "
                  f"amplification reads {at_low:.1f} dB, its voltage half {voltage:.1f} dB "
                  f"and its current half {current:.1f} dB (dotted and dash-dotted). The "
                  f"phase is drawn so that it reads the margin less 180 degrees where the "
                  f"gain falls through 0 dB, and the dashed red line is the phase for 60 "
                  f"degrees of margin. ota_loop bench, "
                  f"{source_words(run, folder, 'ota_loop', place)}, {netlist_of(folder)} "
                  f"residue_amp.")


def settling_curves(short, settled, start):
    """Time from the start of amplification in us, and the 1 us waveform's
    distance in LSB2 from the settled waveform at the same time from S2
    opening, over the stretch that both windows hold. That stretch must run
    from the start of amplification to the judged instant."""
    time = (np.asarray(short["time"]) - start) * 1e6
    settled_time = (np.asarray(settled["time"]) - start) * 1e6 - (SETTLED_OPENS_US - SETTLING_OPENS_US)
    first, last = max(time[0], settled_time[0]), min(time[-1], settled_time[-1])
    if first > 0 or last < SETTLING_READ_US:
        raise DatasheetError(f"the windows share {first:.3f} to {last:.3f} us, which does not "
                             f"cover 0 to {SETTLING_READ_US:g} us")
    kept = (time >= first) & (time <= last)
    reference = np.interp(time[kept], settled_time, settled["top2"])
    return time[kept], settling_error(np.asarray(short["top2"])[kept], reference)


def plot_settling(run, path, plots_from):
    place = SETTLING_PLACE
    files = [name.format(window=window) for window in SETTLING_WINDOWS
             for name in (SETTLING_FILE, SETTLED_FILE)]
    if not run.run_folder("residue", place).is_dir():
        return None, f"No settling plot: the run holds no residue run ``spec/residue/{place}``."
    folder = data_folder(run, "residue", place, files, plots_from)
    if folder is None:
        return None, (f"No settling plot: the residue run ``spec/residue/{place}`` holds "
                      f"no {', '.join(files)}.")
    printed = printed_figures(folder)
    plt = pyplot()
    figure_object, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    read_at = SETTLING_READ_US
    for index, (window, (label, start)) in enumerate(SETTLING_WINDOWS.items()):
        short = read_columns(folder / SETTLING_FILE.format(window=window), ["time", "top2"])
        settled = read_columns(folder / SETTLED_FILE.format(window=window), ["time", "top2"])
        time, error = settling_curves(short, settled, start)
        judged = figure(printed, SETTLING_JUDGED[window], folder)
        drawn = float(np.interp(read_at, time, error))
        if abs(drawn - judged) > 0.02:
            raise DatasheetError(f"{folder}: window {window} reads {drawn:.3f} LSB2 at "
                                 f"{read_at:g} us against the printed {SETTLING_JUDGED[window]} "
                                 f"{judged:.3f}")
        upper.plot((short["time"] - start) * 1e6, short["top2"] * 1e3, color=f"C{index}", label=label)
        lower.semilogy(time, np.maximum(error, 1e-4), color=f"C{index}", label=label)
        lower.plot([read_at], [judged], "o", color=f"C{index}", markersize=4)
    lower.axhline(0.25, color="red", linewidth=0.8, linestyle="--")
    for axis in (upper, lower):
        axis.axvline(SETTLING_OPENS_US, color="black", linewidth=0.8, linestyle=":")
    upper.set_ylabel("Stage-2 top plate (mV)")
    lower.set_ylabel("Error from settled (LSB2)")
    lower.set_xlabel("Time from the start of amplification (us)")
    upper.legend()
    save(figure_object, path)
    return path, (f"Stage-2 top plate during the 1 us amplification and after S2 opens "
                  f"(dotted line), and its distance from the 10 us amplification of the "
                  f"same sample at the same time before and after its own S2 opening, so "
                  f"that both sides of the comparison hold S2's charge step or neither "
                  f"does. The dashed red line is the specification's 0.25 LSB2, and the "
                  f"dots are the judged settling figures, read {read_at - SETTLING_OPENS_US:g} "
                  f"us after S2 opens. residue bench at tt and 85 C, "
                  f"{source_words(run, folder, 'residue', place)}, {netlist_of(folder)} "
                  f"residue_amp.")


def plot_spectrum(run, path):
    folder = run.run_folder("model", "tt")
    data_path = folder / CODES_FILE
    if not data_path.exists():
        return None, (f"No spectrum plot: the model run at tt has not written "
                      f"``spec/model/tt/{CODES_FILE}``, so the model's spectrum is not yet "
                      f"measured.")
    try:
        codes = model.read_codes(data_path)
        computed = model.spectrum_figures(codes, model.CYCLES)
        frequency, dbfs = model.power_spectrum(codes)
    except ResultError as error:
        raise DatasheetError(str(error)) from error
    printed = printed_figures(folder)
    for name, _, _, decimals in MODEL_FIGURES:
        if abs(computed[name] - figure(printed, name, folder)) > 10 ** -decimals:
            raise DatasheetError(f"{data_path}: {name} of the codes is {computed[name]:.4g}, "
                                 f"but the run printed {figure(printed, name, folder):.4g}")
    title = ", ".join(f"{label} {figure(printed, name, folder):.{decimals}f} {unit}"
                      for name, label, unit, decimals in MODEL_FIGURES)
    plt = pyplot()
    figure_object, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(frequency * 1e-3, dbfs, linewidth=0.7)
    axis.set_ylim(bottom=max(-160.0, float(np.min(dbfs[np.isfinite(dbfs)]))))
    axis.set_xlabel("Frequency (kHz)")
    axis.set_ylabel("Power (dBFS)")
    axis.set_title(title)
    save(figure_object, path)
    return path, (f"Output spectrum of the real-number model at tt, -1 dBFS tone near "
                  f"25 kHz, {codes.size} conversions (model bench, ``{run.relative(folder)}``).")


def section_plots(run, plots_from):
    lines = []
    caption = plot_transfer(run, TRANSFER_PLOT)
    made = [(TRANSFER_PLOT, caption)] if caption else []
    notes = [] if caption else ["No transfer plot: the run holds no levels.txt at any corner."]
    for intended, (path, text) in ((LOOP_PLOT, plot_loop_gain(run, LOOP_PLOT, plots_from)),
                                   (SETTLING_PLOT, plot_settling(run, SETTLING_PLOT, plots_from)),
                                   (SPECTRUM_PLOT, plot_spectrum(run, SPECTRUM_PLOT))):
        if path is None:
            # A plot of an earlier run must not stay beside this run's tables
            intended.unlink(missing_ok=True)
            notes.append(text)
        else:
            made.append((path, text))
    if not caption:
        TRANSFER_PLOT.unlink(missing_ok=True)
    for path, text in made:
        lines += [f".. figure:: {path.name}", "   :width: 80 %", "", f"   {text}", ""]
    return lines + [line for note in notes for line in (note, "")]


# ----------------------------------------------------------------------------
# Generated file
# ----------------------------------------------------------------------------

def part(name, lines):
    """A part of the generated file that the datasheet includes by its markers."""
    return [f".. begin {name}", ""] + lines + [f".. end {name}", ""]


def generate(run, layout_run, plots_from, design):
    lines = [".. " + "-" * 76,
             f".. {TABLES.name} : generated datasheet figures, do not edit",
             ".. " + "-" * 76,
             f".. Written by fretta/datasheet.py (make datasheet) from {run.folder.as_posix()}",
             f".. and {pathlib.Path(layout_run).as_posix()}, both at commit {design['commit']}",
             f".. with residue_amp.gds {design['gds_sha256'][:16]}, and the plots beside",
             ".. them. Edit the script, never this file.", ""]
    lines += part("run", section_run(run))
    lines += part("converter", section_converter(run))
    lines += part("amplifier", section_amplifier(run))
    lines += part("mismatch", section_mismatch(run))
    lines += part("model", section_model(run))
    lines += part("plots", section_plots(run, plots_from))
    lines += part("budgets", section_budgets(run))
    lines += part("power", section_power(run))
    lines += part("logic", section_logic(run))
    lines += part("layout", section_layout(layout_run))
    lines += part("open", section_open(run))
    return "\n".join(lines).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from a sign-off run")
    parser.add_argument("--run", default=str(RUN), help="sign-off run folder of fretta.toml")
    parser.add_argument("--layout-run", default=str(LAYOUT_RUN),
                        help="sign-off run folder of residue_amp.toml")
    parser.add_argument("--plots-from", default=None,
                        help="a signoff sim folder whose bench runs supply plot data that "
                             "the sign-off run lacks, when they printed the same figures")
    arguments = parser.parse_args(argv)
    try:
        run = Run(arguments.run)
        design = stamp.same_design(run.folder, arguments.layout_run)
        text = generate(run, pathlib.Path(arguments.layout_run), arguments.plots_from, design)
    except ResultError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    TABLES.write_text(text)
    print(f"datasheet: wrote {TABLES} from {arguments.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
