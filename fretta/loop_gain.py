# ----------------------------------------------------------------------------
# loop_gain.py : residue amplifier loop gains and phase margins
# ----------------------------------------------------------------------------
#
# Both loops close inside residue_amp, so no series probe fits in the deck
# alone. This bench copies the netlist that sign-off hands it (extracted or
# schematic) and brings the gates that start each loop's forward path out
# as ports, where benches/ota_loop.sp inserts Tian's probes. Every element
# that closes a loop, parasitics included, then stays on the return side of
# the cut, whatever the layout holds.

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from fretta.cellcopy import copy_cell, is_mosfet
from fretta.results import ResultError, read_columns
from fretta.spicerun import run_deck

DECK = "benches/ota_loop.sp"
CELL = "residue_amp"
COPY = "residue_amp_loop"
NETLIST = "loop_cells.spice"

# Cut net and the port that takes the gates on it, in port order
CUTS = (("sump", "sump_gate"), ("sumn", "sumn_gate"), ("ctrl", "ctrl_gate"))

HALVES_FILE = "loop_halves_{phase}.txt"
GAIN_FILE   = "loop_gain_{phase}.txt"

# Phases in the deck's numbering, by their printed names
PHASES = {1: "amp", 2: "rst_cmfb2", 3: "rst_cmfb1"}

# Low-frequency figures are read here, above the summing-node ties' poles
# (near 70 Hz) and below the amplification loop's dominant pole
LOW_FREQUENCY = 1e3

HALF_COLUMNS = ("dm_tv_re", "dm_tv_im", "dm_ti_re", "dm_ti_im",
                "cm_tv_re", "cm_tv_im", "cm_ti_re", "cm_ti_im")

# Operating points that the deck echoes, carried into the bench's figures
OPERATING_POINTS = ("tie_amp_sump_v", "tie_amp_sumn_v", "tie_amp_ctrl_v", "tie_rst_ctrl_v",
                    "tie_rsta_ctrl_v", "out_cm_amp_v", "out_cm_rst_v")


# ----------------------------------------------------------------------------
# Cut copy of the netlist
# ----------------------------------------------------------------------------

def cut_copy(netlist, cell=CELL, copy=COPY, cuts=CUTS):
    """The cell's subcircuit renamed to copy, with the gates on each cut net
    moved to a new port appended after the cell's own ports."""
    renamed = {net.lower(): port for net, port in cuts}

    def rewire(words):
        if is_mosfet(words) and words[2].lower() in renamed:
            words[2] = renamed[words[2].lower()]
        return words

    try:
        return copy_cell(netlist, cell, copy, [port for _, port in cuts], rewire)
    except ResultError as error:
        raise ResultError(f"loop cut: {error}") from error


# ----------------------------------------------------------------------------
# Loop gain from the two halves
# ----------------------------------------------------------------------------

def read_halves(path):
    """Frequency and the four complex halves of one phase's data file."""
    column = read_columns(path, ("frequency",) + HALF_COLUMNS)
    if np.any(np.diff(column["frequency"]) <= 0):
        raise ResultError(f"{path}: frequency does not rise")
    halves = {"frequency": column["frequency"]}
    for loop in ("dm", "cm"):
        for half in ("tv", "ti"):
            key = f"{loop}_{half}"
            halves[key] = column[f"{key}_re"] + 1j * column[f"{key}_im"]
    return halves


def combined(tv, ti):
    """Loop gain from its voltage and current halves: 1/(1+T) = 1/(1+Tv) + 1/(1+Ti)."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase(gain):
    """Phase in degrees, continuous from the lowest frequency."""
    return np.degrees(np.unwrap(np.angle(gain)))


def at_frequency(frequency, values, target):
    """A curve read at one frequency, interpolated in log frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise ResultError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def wrapped(degrees):
    """An angle in degrees brought into (-180, 180]."""
    return 180.0 - (180.0 - degrees) % 360.0


def margin(frequency, gain):
    """Unity-gain frequency, phase margin and the plotted phase of a loop gain.

    The frequency is the first at which the magnitude falls through one. The
    margin is the least over every such fall, 180 degrees plus the phase,
    taken within +-180 degrees. The ties' poles turn the phase by a turn or
    more below 1 kHz, so no phase at the lowest frequency can serve as the
    reference, and a margin past -180 would otherwise read as a large one.
    The plotted phase is the continuous phase moved by whole turns so that
    it reads margin - 180 at the first crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    decibels = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)
    falls = np.nonzero((decibels[:-1] >= 0) & (decibels[1:] < 0))[0]
    if decibels[0] < 0:
        raise ResultError(f"loop gain is below one at {frequency[0]:g} Hz")
    if falls.size == 0:
        raise ResultError(f"loop gain stays above one up to {frequency[-1]:g} Hz")
    crossings, margins, phases = [], [], []
    for index in falls:
        share = decibels[index] / (decibels[index] - decibels[index + 1])
        logs = np.log10(frequency[index:index + 2])
        crossings.append(10 ** (logs[0] + share * (logs[1] - logs[0])))
        phases.append(phase[index] + share * (phase[index + 1] - phase[index]))
        margins.append(wrapped(180 + phases[-1]))
    turns = round((phases[0] - (margins[0] - 180)) / 360)
    return crossings[0], min(margins), phase - 360 * turns


def phase_figures(halves):
    """Margins, crossings and low-frequency magnitudes of both loops in one phase."""
    frequency = halves["frequency"]
    figures, curves = {}, {"frequency": frequency}
    for loop in ("dm", "cm"):
        tv, ti = halves[f"{loop}_tv"], halves[f"{loop}_ti"]
        gain = combined(tv, ti)
        figures[f"{loop}_fu"], figures[f"{loop}_pm"], phase = margin(frequency, gain)
        for name, curve in (("t", gain), ("tv", tv), ("ti", ti)):
            figures[f"{loop}_{name}_db"] = at_frequency(
                frequency, 20 * np.log10(np.abs(curve)), LOW_FREQUENCY)
        curves[f"{loop}_mag"] = np.abs(gain)
        curves[f"{loop}_ph"] = phase
        curves[f"{loop}_tv_mag"] = np.abs(tv)
        curves[f"{loop}_ti_mag"] = np.abs(ti)
    return figures, curves


def write_curves(path, curves):
    """Loop gain, unwrapped phase and both halves' magnitudes, one line a frequency."""
    names = list(curves)
    lines = [" ".join(names)]
    for row in zip(*(curves[name] for name in names)):
        lines.append(" ".join(f"{value:.6e}" for value in row))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def bench_figures(by_phase):
    """Printed figures from each phase's figures, with the worse of the
    amplification and reset phases as pm_deg and cm_pm_deg."""
    missing = [phase for phase in PHASES if phase not in by_phase]
    if missing:
        raise ResultError(f"no loop data for phase {', '.join(map(str, missing))}")
    out = {}
    for phase, name in PHASES.items():
        figures = by_phase[phase]
        out[f"pm_{name}_deg"] = figures["dm_pm"]
        out[f"cm_pm_{name}_deg"] = figures["cm_pm"]
        out[f"ugb_{name}_hz"] = figures["dm_fu"]
        out[f"cm_ugb_{name}_hz"] = figures["cm_fu"]
        for loop, prefix in (("dm", "loop"), ("cm", "cm_loop")):
            out[f"{prefix}_{name}_db"] = figures[f"{loop}_t_db"]
            out[f"{prefix}_{name}_tv_db"] = figures[f"{loop}_tv_db"]
            out[f"{prefix}_{name}_ti_db"] = figures[f"{loop}_ti_db"]
    out["pm_rst_deg"] = min(out["pm_rst_cmfb2_deg"], out["pm_rst_cmfb1_deg"])
    out["cm_pm_rst_deg"] = min(out["cm_pm_rst_cmfb2_deg"], out["cm_pm_rst_cmfb1_deg"])
    out["pm_deg"] = min(out["pm_amp_deg"], out["pm_rst_deg"])
    out["cm_pm_deg"] = min(out["cm_pm_amp_deg"], out["cm_pm_rst_deg"])
    return out


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def main():
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        cut = folder / NETLIST
        cut.write_text(netlist + "\n" + cut_copy(netlist))
        printed = run_deck("ota_loop", DECK, header, cut, folder, OPERATING_POINTS)
        by_phase = {}
        for phase in PHASES:
            figures, curves = phase_figures(read_halves(folder / HALVES_FILE.format(phase=phase)))
            write_curves(folder / GAIN_FILE.format(phase=phase), curves)
            by_phase[phase] = figures
        printed |= bench_figures(by_phase)
    except (KeyError, ValueError, OSError, ResultError, subprocess.TimeoutExpired) as error:
        print(f"loop_gain: {error}", file=sys.stderr)
        return 1

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
