# ----------------------------------------------------------------------------
# noise.py : input-referred noise estimate of the ADC
# ----------------------------------------------------------------------------
#
# ngspice has no periodic noise analysis, so this is an estimate: .noise of
# the residue amplifier and of the stage-2 comparator's input pair, each at
# its own bias, plus kT/C of the sampling capacitors found in the netlist.

import math
import os
import pathlib
import re
import subprocess
import sys

from fretta.results import ResultError
from fretta.spicerun import logical_lines, run_deck

BOLTZMANN = 1.380649e-23
MIM = "sky130_fd_pr__cap_mim_m3_1"

AMPLIFIER_DECK = "benches/noise_ota.sp"
COMPARATOR_DECK = "benches/noise_comparator.sp"


def sampling_noise(capacitance, kelvin):
    """Differential kT/C noise, V rms, of two sampled sides of capacitance each."""
    if capacitance <= 0:
        raise ResultError(f"sampling capacitance must be positive, got {capacitance}")
    return math.sqrt(2 * BOLTZMANN * kelvin / capacitance)


def quadrature(terms):
    """Root sum of squares of the contributors."""
    return math.sqrt(sum(value * value for value in terms.values()))


def mim_constants(header_text):
    """MIM area and edge constants (F/um^2, um) of the corner in the header."""
    match = re.search(r"\.include\s+(\S*parameters_cap_\w+\.spice)", header_text)
    if not match:
        raise ResultError("the header names no MIM parameter file")
    text = pathlib.Path(match.group(1)).read_text()
    return _corner_value(text, "sw_cap_mim_ca"), _corner_value(text, "sw_cap_mim_dw") * 1e6


def _corner_value(text, name):
    """A kit parameter written {nominal+corner_factor*shift}, at corner_factor = 1."""
    number = r"-?[0-9.]+(?:[eE][+-]?[0-9]+)?"
    pattern = (name + r"\s*=\s*\{\s*(" + number + r")\s*\+\s*corner_factor\s*\*\s*("
               + number + r")\s*\}")
    match = re.search(pattern, text)
    if not match:
        raise ResultError(f"kit parameter {name} not found or not in the expected form")
    return float(match.group(1)) + float(match.group(2))


def plate_capacitance(netlist_text, cell, node, area_per_um2, edge_um):
    """Sum of the MIM capacitors of a cell that touch one of its nodes."""
    inside, total, found = False, 0.0, False
    for line in logical_lines(netlist_text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside or not keyword.startswith("x") or MIM not in words:
            continue
        if node not in words[1:3]:
            continue
        params = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", line))
        try:
            width, length = float(params["w"]), float(params["l"])
        except KeyError as error:
            raise ResultError(f"MIM without w or l in {cell}: {line}") from error
        count = float(params.get("mult", params.get("m", 1)))
        total += count * area_per_um2 * (width + edge_um) * (length + edge_um)
    if not found:
        raise ResultError(f"cell {cell} is not in the netlist")
    if total <= 0:
        raise ResultError(f"no MIM capacitor of {cell} touches {node}")
    return total


def estimate(kelvin, stage1_farad, stage2_farad, amplifier, comparator):
    """Contributors in V rms referred to the ADC input, and their total."""
    for farad in (stage1_farad, stage2_farad):
        if not 1e-14 < farad < 1e-10:
            raise ResultError(f"sampling capacitance {farad:g} F is not plausible")
    gain = amplifier["ota_gain"]
    if gain <= 1:
        raise ResultError(f"residue gain {gain} is not an amplification")
    terms = {
        "stage1_sampling": sampling_noise(stage1_farad, kelvin),
        "residue_amplifier": amplifier["ota_out_uv"] * 1e-6 / gain,
        "stage2_sampling": sampling_noise(stage2_farad, kelvin) / gain,
        "stage2_comparator": comparator["comp_noise_uv"] * 1e-6 / gain,
    }
    return terms, quadrature(terms)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        header_text = pathlib.Path(header).read_text()
        netlist_text = pathlib.Path(netlist).read_text()
        area, edge = mim_constants(header_text)
        stage1 = plate_capacitance(netlist_text, "sar_dac1", "topp", area, edge)
        stage2 = plate_capacitance(netlist_text, "sar_dac2", "topp", area, edge)
        amplifier = run_deck("noise_ota", AMPLIFIER_DECK, header, netlist, folder,
                             ["ota_out_uv", "ota_gain"])
        comparator = run_deck("noise_comparator", COMPARATOR_DECK, header, netlist,
                              folder, ["comp_noise_uv"])
        terms, total = estimate(kelvin, stage1, stage2, amplifier, comparator)
    except (KeyError, ValueError, OSError, ResultError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"stage1_pf = {stage1 * 1e12:.4g}")
    print(f"stage2_pf = {stage2 * 1e12:.4g}")
    for name, value in terms.items():
        print(f"{name}_uv = {value * 1e6:.4g}")
    print(f"input_uv = {total * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
