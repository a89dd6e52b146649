# ----------------------------------------------------------------------------
# noise.py : input-referred noise estimate of the ADC
# ----------------------------------------------------------------------------
#
# ngspice has no periodic noise analysis, so this is an estimate: .noise of
# the residue amplifier and of the stage-2 comparator's input pair, each at
# its own bias, plus the sampled charge of each tracking network, whose
# integrated .noise is sqrt(2kTC) across both sides for whatever
# capacitance the plates carry, parasitics included.

import math
import os
import subprocess
import sys

from fretta.results import ResultError
from fretta.spicerun import run_deck

BOLTZMANN = 1.380649e-23

SAMPLING_DECK = "benches/noise_sampling.sp"
AMPLIFIER_DECK = "benches/noise_ota.sp"
COMPARATOR_DECK = "benches/noise_comparator.sp"


def sampled_capacitance(charge, kelvin):
    """Capacitance a side whose differential sampled charge is charge rms."""
    if charge <= 0 or kelvin <= 0:
        raise ResultError(f"charge {charge} C at {kelvin} K gives no capacitance")
    return charge ** 2 / (2 * BOLTZMANN * kelvin)


def sampled_noise(charge, kelvin):
    """Differential kT/C noise, V rms, held on the plates after sampling."""
    return math.sqrt(2 * BOLTZMANN * kelvin / sampled_capacitance(charge, kelvin))


def quadrature(terms):
    """Root sum of squares of the contributors."""
    return math.sqrt(sum(value * value for value in terms.values()))


def estimate(kelvin, charges, amplifier, comparator):
    """Contributors in V rms referred to the ADC input, and their total.

    charges: differential sampled charge of each network in fC rms
    (stage1_charge_fc, stage2_charge_fc).
    """
    gain = amplifier["ota_gain"]
    if gain <= 1:
        raise ResultError(f"residue gain {gain} is not an amplification")
    terms = {
        "stage1_sampling": sampled_noise(charges["stage1_charge_fc"] * 1e-15, kelvin),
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
        amplifier = run_deck("noise_ota", AMPLIFIER_DECK, header, netlist, folder,
                             ["ota_out_uv", "ota_gain"])
        comparator = run_deck("noise_comparator", COMPARATOR_DECK, header, netlist,
                              folder, ["comp_noise_uv"])
        terms, total = estimate(kelvin, charges, amplifier, comparator)
        plates = {stage: sampled_capacitance(charges[f"{stage}_charge_fc"] * 1e-15, kelvin)
                  for stage in ("stage1", "stage2")}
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
