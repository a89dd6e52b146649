# ----------------------------------------------------------------------------
# levels.py : static levels, start-up, power and model agreement
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys

import numpy as np

from fretta import model
from fretta.results import ResultError, read_results, scalar
from fretta.spicerun import run_deck

DECK = "benches/levels.sp"

BITS = 12
FULL_SCALE_CODES = 2 ** BITS

# A bit read between these fractions of vdd was not decided
LOGIC_LOW = 0.2
LOGIC_HIGH = 0.8

# Eight evenly spaced levels at the middle of the input common-mode range,
# converted in rising order in place of the deck's own set
EVEN_LEVELS = (-0.98, -0.70, -0.42, -0.14, 0.14, 0.42, 0.70, 0.98)
EVEN_COMMON_MODE = 0.9

# Sources whose power makes up the total: one supply a block, the
# references and the bias generator
SOURCES = ("switch", "dac1", "comp", "phases", "amp", "dac2",
           "vrefp", "vrefn", "vcm", "ibias")


def code_from_bits(volts, vdd):
    """Output code from the dout bit voltages, most significant first."""
    volts = np.asarray(volts, dtype=float)
    if volts.size != BITS:
        raise ResultError(f"expected {BITS} dout bits, got {volts.size}")
    undecided = (volts > LOGIC_LOW * vdd) & (volts < LOGIC_HIGH * vdd)
    if undecided.any():
        raise ResultError(f"dout bit between logic levels: {volts.tolist()}")
    bits = (volts >= LOGIC_HIGH * vdd).astype(int)
    return int(bits @ (1 << np.arange(BITS - 1, -1, -1)))


def endpoint_fit(vin, codes):
    """Error of each code from the line through the lowest and highest input.

    Returns (errors in LSB, slope in codes per volt).
    """
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if vin.size != codes.size or vin.size < 3:
        raise ResultError("endpoint fit needs at least three levels with codes")
    low, high = np.argmin(vin), np.argmax(vin)
    if vin[high] == vin[low]:
        raise ResultError("endpoint fit needs two distinct inputs")
    slope = (codes[high] - codes[low]) / (vin[high] - vin[low])
    if slope <= 0:
        raise ResultError(f"codes fall as the input rises (slope {slope:g} per volt)")
    line = codes[low] + slope * (vin - vin[low])
    return codes - line, slope


def worst(errors):
    """Largest magnitude, whatever its sign."""
    return float(np.max(np.abs(errors)))


def power_by_source(charges, volts, window):
    """Average power drawn from each source, in watts, by name.

    charges: integral of each source's ngspice branch current over the
    window, which is negative for a source that delivers current.
    """
    if window <= 0:
        raise ResultError(f"power window must be positive, got {window}")
    if set(charges) != set(volts):
        raise ResultError("every source needs both its charge and its voltage")
    return {name: -volts[name] * charges[name] / window for name in charges}


def source_charges(values):
    """Charges and voltages of the sources in SOURCES, read by name."""
    found = [name[len("charge_"):] for name in values if name.startswith("charge_")]
    unknown = sorted(set(found) - set(SOURCES))
    if unknown:
        raise ResultError(f"charge of an unknown source: {', '.join(unknown)}")
    charges = {name: scalar(values, f"charge_{name}") for name in SOURCES}
    volts = {name: scalar(values, f"volts_{name}") for name in SOURCES}
    return charges, volts


def evaluate(values):
    """Figures of the levels bench from its result file."""
    vdd = scalar(values, "vdd")
    count = int(scalar(values, "conversions"))
    if count < 4:
        raise ResultError(f"too few conversions: {count}")

    vin = [scalar(values, f"vin_{index}") for index in range(count)]
    codes = []
    for index in range(count):
        if scalar(values, f"valid_{index}") < LOGIC_HIGH * vdd:
            raise ResultError(f"conversion {index} was read while valid was low")
        if f"bits_{index}" not in values:
            raise ResultError(f"missing result bits_{index}")
        codes.append(code_from_bits(values[f"bits_{index}"], vdd))

    # The first conversion repeats the second level's input
    if vin[0] != vin[1]:
        raise ResultError("the start-up conversion must repeat the next input")
    startup = abs(codes[0] - codes[1])

    errors, slope = endpoint_fit(vin[1:], codes[1:])

    charges, volts = source_charges(values)
    watts = power_by_source(charges, volts, scalar(values, "window_s"))

    figures = {
        "inl_lsb": worst(errors),
        "startup_error_lsb": float(startup),
        "power_uw": sum(watts.values()) * 1e6,
        "fullscale_vpp": FULL_SCALE_CODES / slope,
    }
    for name in SOURCES:
        figures[f"power_{name}_uw"] = watts[name] * 1e6
    for index, code in enumerate(codes):
        figures[f"code_{index}"] = float(code)
    return figures


def model_agreement(values, folder):
    """Largest code difference between the model and the transistors.

    The model converts the same inputs with parameters from the block decks
    at this corner, with its noise sources off, as the transistors' transient
    has none. The start-up conversion is left out, since the model has no
    supply ramp.
    """
    count = int(scalar(values, "conversions"))
    vin = [scalar(values, f"vin_{index}") for index in range(count)]
    vdd = scalar(values, "vdd")
    circuit = [code_from_bits(values[f"bits_{index}"], vdd) for index in range(count)]
    path, _, _ = model.corner_parameters(folder, noise_scale=0.0)
    program = model.build_model(folder)
    codes = model.run_model(program, path, vin, folder, "levels_model")
    return model.largest_code_error(codes[1:], circuit[1:]), codes


def even_params():
    """Deck parameters that convert EVEN_LEVELS at EVEN_COMMON_MODE."""
    params = {f"vin{index}": level for index, level in enumerate(EVEN_LEVELS, 1)}
    params["vin_cm"] = EVEN_COMMON_MODE
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fretta.levels")
    parser.add_argument("--even", action="store_true",
                        help="convert the evenly spaced levels, without the model")
    options = parser.parse_args(argv)
    params = even_params() if options.even else {}
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        run_deck("levels", DECK, header, netlist, folder, [], params=params)
        values = read_results(os.path.join(folder, "levels.txt"))
        figures = evaluate(values)
    except (KeyError, OSError, ResultError, subprocess.TimeoutExpired) as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # No row judges agreement under mismatch or on the even levels, so these
    # runs skip the model and its decks, and say so.
    if os.environ.get("SIGNOFF_SEED", "").strip():
        print("# model_error_lsb not computed: a mismatch sample, which no row judges")
        return 0
    if options.even:
        print("# model_error_lsb not computed: the even levels, which no row judges")
        return 0
    try:
        error, codes = model_agreement(values, folder)
    except (KeyError, ValueError, OSError, ResultError, subprocess.TimeoutExpired) as error:
        print(f"levels: model: {error}", file=sys.stderr)
        return 1
    for index, code in enumerate(codes):
        print(f"model_code_{index} = {code}")
    print(f"model_error_lsb = {error:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
