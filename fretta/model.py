# ----------------------------------------------------------------------------
# model.py : real-number model, its parameters and its SNDR
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import subprocess
import sys

import numpy as np

from fretta.results import ResultError, read_results, scalar
from fretta.spicerun import run_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["model/fretta_model_pkg.sv", "model/input_sampler.sv", "model/stage1_array.sv",
           "model/comparator_model.sv", "model/residue_amplifier.sv", "model/stage2_array.sv",
           "model/fretta_model.sv", "model/model_bench.sv", "rtl/fretta_sar.sv"]

PATH_DECK = "benches/model_path.sp"
COMPARATOR_NOISE_DECK = "benches/noise_comparator.sp"
AMPLIFIER_NOISE_DECK = "benches/noise_ota.sp"

LEVELS = 5
STAGE2_MID = 64

# Tone of the SNDR run: 2039 cycles in 4096 samples at 50 kS/s is 24.89 kHz
SAMPLE_RATE = 50e3
POINTS = 4096
CYCLES = 2039
FULL_SCALE_VPP = 2.0
TONE_DBFS = -1.0

PARAMETERS = ("sampling_offset", "sampling_gain", "switch_k2", "switch_k3",
              "stage1_capacitance", "stage1_step", "half_unit",
              "comparator1_offset", "comparator1_noise",
              "amp_gain", "amp_settle_error", "amp_offset", "amp_noise",
              "stage2_step", "stage2_capacitance",
              "comparator2_offset", "comparator2_noise", "temperature", "noise_scale")

# ----------------------------------------------------------------------------
# Parameters from the block decks
# ----------------------------------------------------------------------------

def stage1_parameters(figures):
    """Sampling transfer, step, half unit and plates from the stage-1 deck.

    Each level k was sampled and the array set to code_k, where held_k is
    read with the half unit in and released_k with it out.
    """
    steps = np.array([figures[f"step_{k}"] for k in range(LEVELS)])
    step = float(np.mean(steps))
    if step <= 0:
        raise ResultError(f"stage-1 step of {step} V")
    held = np.array([figures[f"held_{k}"] for k in range(LEVELS)])
    released = np.array([figures[f"released_{k}"] for k in range(LEVELS)])
    codes = np.array([figures[f"code_{k}"] for k in range(LEVELS)])
    levels = np.array([figures[f"level_{k}"] for k in range(LEVELS)])
    half = float(np.mean(held - released)) / step

    # Plate voltage that the held charge stands for, at the final code
    sampled = released + step * (codes - 32 + half)
    third, second, gain, offset = np.polyfit(levels, sampled, 3)
    if gain <= 0:
        raise ResultError(f"sampling gain of {gain}")
    fit = np.polyval([third, second, gain, offset], levels) - sampled

    plate1 = np.array([figures[f"plate1_f_{k}"] for k in range(LEVELS)])
    plate2 = np.array([figures[f"plate2_f_{k}"] for k in range(LEVELS)])
    return {
        "sampling_offset": float(offset),
        "sampling_gain": float(gain),
        "switch_k2": float(second / gain),
        "switch_k3": float(third / gain),
        "stage1_step": step,
        "half_unit": half,
        "stage1_capacitance": float(np.mean(plate1)),
        "stage2_capacitance": float(np.mean(plate2)),
    }, {
        "step_spread_pct": float(100 * np.ptp(steps) / step),
        "sampling_fit_uv": float(np.max(np.abs(fit)) * 1e6),
    }


def residue_parameters(figures):
    """Amplifier gain, settling and offset and the stage-2 step.

    Each level's residue was amplified, and the stage-2 plates read with S2
    closed after 1 us (out_early) and 3 us (out_late).
    """
    residues = np.array([figures[f"residue_{k}"] for k in range(LEVELS)])
    early = np.array([figures[f"out_early_{k}"] for k in range(LEVELS)])
    late = np.array([figures[f"out_late_{k}"] for k in range(LEVELS)])
    if np.ptp(residues) <= 0:
        raise ResultError("the residues of the levels are all equal")
    gain, intercept = np.polyfit(residues, early, 1)
    settled, _ = np.polyfit(residues, late, 1)
    if gain <= 0 or settled <= 0:
        raise ResultError(f"residue gain of {gain} at 1 us and {settled} settled")
    fit = np.polyval([gain, intercept], residues) - early
    steps = np.array([figures[f"msb2_step_{k}"] for k in range(LEVELS)])
    if np.min(steps) <= 0:
        raise ResultError(f"stage-2 MSB steps {steps.tolist()}")
    return {
        "amp_gain": float(settled),
        "amp_settle_error": float(1 - gain / settled),
        "amp_offset": float(intercept / gain),
        "stage2_step": float(np.mean(steps)) / STAGE2_MID,
    }, {
        "amp_fit_uv": float(np.max(np.abs(fit)) * 1e6),
    }


def measure_parameters(header, netlist, folder, kelvin, noise_scale=1.0):
    """Run the block decks at the corner and return the model's parameters."""
    names = [f"{name}_{k}" for k in range(LEVELS)
             for name in ("level", "code", "held", "released", "step", "plate1_f",
                          "plate2_f", "residue", "out_early", "out_late", "msb2_step")]
    names += ["comparator1_offset_v", "comparator2_offset_v"]
    path = run_deck("model_path", PATH_DECK, header, netlist, folder, names, signed=names)

    # The noiseless model multiplies every noise figure by zero, so the
    # noise decks are skipped for it
    if noise_scale == 0:
        comparator = {"comp_noise_uv": 0.0}
        amplifier = {"ota_out_uv": 0.0}
    else:
        comparator = run_deck("model_noise_comparator", COMPARATOR_NOISE_DECK, header, netlist,
                              folder, ["comp_noise_uv"])
        amplifier = run_deck("model_noise_ota", AMPLIFIER_NOISE_DECK, header, netlist, folder,
                             ["ota_out_uv"])

    parameters, checks = stage1_parameters(path)
    amplifier_parameters, amplifier_checks = residue_parameters(path)
    parameters.update(amplifier_parameters)
    checks.update(amplifier_checks)

    # The noise deck loads the stage-2 comparator. The stage-1 pair is four
    # times wider, so its figure stands in for comparator 1 on the high side.
    parameters.update({
        "comparator1_offset": path["comparator1_offset_v"],
        "comparator2_offset": path["comparator2_offset_v"],
        "comparator1_noise": comparator["comp_noise_uv"] * 1e-6,
        "comparator2_noise": comparator["comp_noise_uv"] * 1e-6,
        "amp_noise": amplifier["ota_out_uv"] * 1e-6,
        "temperature": kelvin,
        "noise_scale": noise_scale,
    })
    return parameters, checks


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def write_parameters(path, parameters):
    """Write every model parameter as 'name = value', in SI units."""
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise ResultError(f"no value for {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(parameters[name]):
            raise ResultError(f"{name} = {parameters[name]}")
    width = max(len(name) for name in PARAMETERS)
    lines = [f"{name:<{width}s} = {parameters[name]:.10g}" for name in PARAMETERS]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """Read a parameter file back, one 'name = value' a line."""
    values = read_results(path)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ResultError(f"{path}: missing {', '.join(missing)}")
    return {name: scalar(values, name) for name in values}


# ----------------------------------------------------------------------------
# Model runs
# ----------------------------------------------------------------------------

def build_model(folder):
    """Compile the model and its bench into the run folder."""
    output = pathlib.Path(folder) / "fretta_model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)]
                            + [str(ROOT / source) for source in SOURCES],
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise ResultError(f"iverilog failed: {result.stderr.strip()}")
    return output


def run_model(program, parameter_path, inputs, folder, name="model"):
    """Convert each input in turn, in volts, and return the output codes."""
    folder = pathlib.Path(folder)
    input_path = folder / f"{name}_input.txt"
    codes_path = folder / f"{name}_codes.txt"
    input_path.write_text("".join(f"{value:.12g}\n" for value in inputs))
    codes_path.unlink(missing_ok=True)
    result = subprocess.run(["vvp", "-n", str(program), f"+params={parameter_path}",
                             f"+input={input_path}", f"+codes={codes_path}"],
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ResultError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    codes = read_codes(codes_path)
    if len(codes) != len(inputs):
        raise ResultError(f"model gave {len(codes)} codes for {len(inputs)} inputs")
    return codes


def read_codes(path):
    """Output codes, one integer a line, each within 0..4095."""
    try:
        lines = pathlib.Path(path).read_text().split()
    except OSError as error:
        raise ResultError(f"cannot read {path}: {error}") from error
    try:
        codes = np.array([int(word) for word in lines])
    except ValueError as error:
        raise ResultError(f"{path}: {error}") from error
    if codes.size and (codes.min() < 0 or codes.max() > 4095):
        raise ResultError(f"{path}: code outside 0..4095")
    return codes


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def tone(points=POINTS, cycles=CYCLES, dbfs=TONE_DBFS):
    """Differential input of a coherent sine, one value a conversion."""
    amplitude = FULL_SCALE_VPP / 2 * 10 ** (dbfs / 20)
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points)


def power_spectrum(codes, sample_rate=SAMPLE_RATE):
    """Frequency of each bin and its power against a full-scale sine (dBFS).

    A full-scale sine spans every code, an amplitude of half the code range.
    DC is left out.
    """
    codes = np.asarray(codes, dtype=float)
    points = codes.size
    if points < 16:
        raise ResultError(f"spectrum of {points} codes")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    full_scale = (2 ** 11 * points / 2) ** 2
    frequency = np.arange(power.size) * sample_rate / points
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(power / full_scale)
    return frequency[1:], dbfs[1:]


def spectrum_figures(codes, cycles):
    """SNDR and SFDR in dB and ENOB of a coherently sampled tone.

    No window: the tone falls on bin cycles exactly, and DC is left out.
    """
    codes = np.asarray(codes, dtype=float)
    points = codes.size
    if points < 16 or not 0 < cycles < points // 2:
        raise ResultError(f"tone of {cycles} cycles in {points} points")
    if math.gcd(int(cycles), points) != 1:
        raise ResultError(f"{cycles} cycles in {points} points is not coherent sampling")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0
    signal = power[cycles]
    rest = np.delete(power, cycles)
    if signal <= 0 or rest.sum() <= 0:
        raise ResultError("spectrum without a tone or without noise")
    sndr = 10 * math.log10(signal / rest.sum())
    sfdr = 10 * math.log10(signal / rest.max())
    return {"sndr_db": sndr, "sfdr_db": sfdr, "enob": (sndr - 1.76) / 6.02}


def largest_code_error(model_codes, circuit_codes):
    """Largest difference, in LSB, between two lists of codes taken in order."""
    model_codes = np.asarray(model_codes, dtype=float)
    circuit_codes = np.asarray(circuit_codes, dtype=float)
    if model_codes.size == 0 or model_codes.size != circuit_codes.size:
        raise ResultError(f"{model_codes.size} model codes against "
                          f"{circuit_codes.size} circuit codes")
    return float(np.max(np.abs(model_codes - circuit_codes)))


def corner_parameters(folder, noise_scale=1.0):
    """Parameter file of this corner, written into the run folder.

    noise_scale multiplies every noise source of the model.
    """
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    parameters, checks = measure_parameters(header, netlist, folder, kelvin, noise_scale)
    path = pathlib.Path(folder) / "model_parameters.txt"
    write_parameters(path, parameters)
    return path, parameters, checks


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        path, parameters, checks = corner_parameters(folder)
        program = build_model(folder)
        codes = run_model(program, path, tone(), folder)
        figures = spectrum_figures(codes, CYCLES)
    except (KeyError, ValueError, OSError, ResultError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name in PARAMETERS:
        print(f"# {name} = {parameters[name]:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.4g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
