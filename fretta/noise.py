# ----------------------------------------------------------------------------
# noise.py : input-referred noise estimate of the ADC
# ----------------------------------------------------------------------------
#
# ngspice has no periodic noise analysis, so this is an estimate: .noise of
# the residue amplifier and of the stage-2 comparator's input pair, each at
# its own bias, plus the sampled charge of each tracking network, whose
# integrated .noise is sqrt(2kTC) across both sides for whatever
# capacitance the plates carry, parasitics included. The charge that the Cf
# reset leaves on the summing nodes is found the same way, and is referred
# to the input through the stage-1 capacitance that its own sampled charge
# gives. That capacitance includes the top-plate parasitics, which carry no
# signal, so the reset term reads a few percent low on that account.

import math
import os
import pathlib
import subprocess
import sys

from fretta.cellcopy import copy_cell, is_mosfet
from fretta.results import ResultError
from fretta.spicerun import run_deck

BOLTZMANN = 1.380649e-23

SAMPLING_DECK = "benches/noise_sampling.sp"
AMPLIFIER_DECK = "benches/noise_amp.sp"
COMPARATOR_DECK = "benches/noise_comparator.sp"

# Cf reset switches: each joins a summing node to the output that its Cf
# returns to, and its summing-node end moves to a port of the copy
RESET_SWITCHES = (("sump", "outn", "resetp"), ("sumn", "outp", "resetn"))
RESET_CELL = "residue_amp"
RESET_COPY = "residue_amp_reset"
RESET_NETLIST = "reset_cells.spice"

# The reset-phase operating point must sit where the transient left it
OPERATING_POINT_TOLERANCE_V = 0.05

# Node, its .op figure and its transient figure, in each phase's check
RESET_BIAS = [(name, f"op_{name}_v", f"tran_{name}_v") for name in ("sump", "out_cm", "out_dm")]
AMPLIFIER_BIAS = [("sump", "op_amp_sump_v", "tie_sump_v"),
                  ("out_cm", "op_amp_out_cm_v", "out_cm_v")]


def sampled_capacitance(charge, kelvin):
    """Capacitance a side whose differential sampled charge is charge rms."""
    if charge <= 0 or kelvin <= 0:
        raise ResultError(f"charge {charge} C at {kelvin} K gives no capacitance")
    return charge ** 2 / (2 * BOLTZMANN * kelvin)


def sampled_noise(charge, kelvin):
    """Differential kT/C noise, V rms, held on the plates after sampling."""
    return math.sqrt(2 * BOLTZMANN * kelvin / sampled_capacitance(charge, kelvin))


def reset_copy(netlist):
    """residue_amp with the summing-node end of each Cf reset switch on a port."""
    def rewire(words):
        if not is_mosfet(words):
            return words
        for summing, output, port in RESET_SWITCHES:
            ends = {words[1].lower(), words[3].lower()}
            if ends == {summing, output}:
                index = 1 if words[1].lower() == summing else 3
                words[index] = port
        return words

    ports = [port for _, _, port in RESET_SWITCHES]
    return copy_cell(netlist, RESET_CELL, RESET_COPY, ports, rewire)


def reset_noise(reset_charge, stage1_charge, kelvin):
    """Input-referred noise, V rms, of the charge that the Cf reset leaves on
    the summing nodes: that charge over the stage-1 capacitance a side."""
    return reset_charge / sampled_capacitance(stage1_charge, kelvin)


def check_bias(figures, phase, pairs):
    """Fail when an .op left a node away from the transient. pairs holds
    (node, .op figure, transient figure)."""
    for name, op_name, tran_name in pairs:
        op, tran = figures[op_name], figures[tran_name]
        if abs(op - tran) > OPERATING_POINT_TOLERANCE_V:
            raise ResultError(f"{phase} .op put {name} at {op:.3f} V, where the "
                              f"transient left {tran:.3f} V")


def check_reset_bias(figures):
    """The reset-phase .op against the transient, which the dead state at
    0 V would fail."""
    check_bias(figures, "reset", RESET_BIAS)


def check_amplifier_bias(figures):
    """The amplification .op against the transient, which an .op that falls
    back to the sources' values at time zero would fail."""
    check_bias(figures, "amplification", AMPLIFIER_BIAS)


def quadrature(terms):
    """Root sum of squares of the contributors."""
    return math.sqrt(sum(value * value for value in terms.values()))


def estimate(kelvin, charges, amplifier, comparator):
    """Contributors in V rms referred to the ADC input, and their total.

    charges: differential sampled charge of each network in fC rms
    (stage1_charge_fc, stage2_charge_fc, reset_charge_fc).
    """
    gain = amplifier["ota_gain"]
    if gain <= 1:
        raise ResultError(f"residue gain {gain} is not an amplification")
    terms = {
        "stage1_sampling": sampled_noise(charges["stage1_charge_fc"] * 1e-15, kelvin),
        "cf_reset": reset_noise(charges["reset_charge_fc"] * 1e-15,
                                charges["stage1_charge_fc"] * 1e-15, kelvin),
        "residue_amplifier": amplifier["ota_out_uv"] * 1e-6 / gain,
        "stage2_sampling": sampled_noise(charges["stage2_charge_fc"] * 1e-15, kelvin) / gain,
        "stage2_comparator": comparator["comp_noise_uv"] * 1e-6 / gain,
    }
    return terms, quadrature(terms)


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        charges = run_deck("noise_sampling", SAMPLING_DECK, header, netlist, folder,
                           ["stage1_charge_fc", "stage2_charge_fc"])
        copy = pathlib.Path(folder) / RESET_NETLIST
        text = pathlib.Path(netlist).read_text()
        copy.write_text(text + "\n" + reset_copy(text))
        bias = [figure for _, op, tran in RESET_BIAS + AMPLIFIER_BIAS for figure in (op, tran)]
        amplifier = run_deck("noise_amp", AMPLIFIER_DECK, header, copy, folder,
                             ["reset_charge_fc", "ota_out_uv", "ota_gain"] + bias,
                             signed=["op_out_dm_v", "tran_out_dm_v"])
        check_reset_bias(amplifier)
        check_amplifier_bias(amplifier)
        charges["reset_charge_fc"] = amplifier["reset_charge_fc"]
        comparator = run_deck("noise_comparator", COMPARATOR_DECK, header, netlist,
                              folder, ["comp_noise_uv"])
        terms, total = estimate(kelvin, charges, amplifier, comparator)
        plates = {stage: sampled_capacitance(charges[f"{stage}_charge_fc"] * 1e-15, kelvin)
                  for stage in ("stage1", "stage2", "reset")}
    except (KeyError, ValueError, OSError, ResultError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    for stage, farad in plates.items():
        print(f"{stage}_pf = {farad * 1e12:.4g}")
    for name, value in terms.items():
        print(f"{name}_uv = {value * 1e6:.4g}")
    print(f"input_uv = {total * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
