# ----------------------------------------------------------------------------
# test_model.py : tests of the model's parameters, runs and spectrum
# ----------------------------------------------------------------------------

import math
import pathlib

import numpy as np
import pytest

from fretta import model
from fretta.results import ResultError

CASES = pathlib.Path(__file__).parent / "cases"
LSB = 2.0 / 4096


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def two_tones(points, cycles, amplitude, spur_cycles, spur_amplitude):
    index = np.arange(points)
    return (2048 + amplitude * np.sin(2 * np.pi * cycles * index / points)
            + spur_amplitude * np.sin(2 * np.pi * spur_cycles * index / points))


def test_tone_with_a_known_spur():
    # A spur a thousandth of the tone is 60 dB down, and twice that 54 dB
    result = model.spectrum_figures(two_tones(4096, 2039, 1000, 301, 1), 2039)
    assert result["sndr_db"] == pytest.approx(60, abs=1e-6)
    assert result["sfdr_db"] == pytest.approx(60, abs=1e-6)
    assert result["enob"] == pytest.approx((60 - 1.76) / 6.02, abs=1e-6)
    result = model.spectrum_figures(two_tones(4096, 2039, 1000, 301, 2), 2039)
    assert result["sndr_db"] == pytest.approx(20 * math.log10(500), abs=1e-6)


def test_sndr_adds_every_spur_and_sfdr_takes_the_largest():
    codes = two_tones(4096, 2039, 1000, 301, 1) + 0.5 * np.sin(
        2 * np.pi * 1000 * np.arange(4096) / 4096)
    result = model.spectrum_figures(codes, 2039)
    assert result["sndr_db"] == pytest.approx(-10 * math.log10(1e-6 + 0.25e-6), abs=1e-6)
    assert result["sfdr_db"] == pytest.approx(60, abs=1e-6)


def test_tone_on_a_shared_factor_fails():
    with pytest.raises(ResultError):
        model.spectrum_figures(two_tones(4096, 2048 - 8, 1000, 301, 1), 2040)


def test_tone_beyond_nyquist_fails():
    with pytest.raises(ResultError):
        model.spectrum_figures(two_tones(4096, 2039, 1000, 301, 1), 2049)


def test_tone_of_the_sndr_run_is_coherent_and_at_minus_one_dbfs():
    inputs = model.tone()
    assert inputs.size == 4096
    assert math.gcd(model.CYCLES, model.POINTS) == 1
    assert model.CYCLES * model.SAMPLE_RATE / model.POINTS == pytest.approx(24890, abs=1)
    assert np.max(np.abs(inputs)) == pytest.approx(10 ** (-1 / 20), rel=1e-4)


# ----------------------------------------------------------------------------
# Code comparison
# ----------------------------------------------------------------------------

def test_power_spectrum_reads_a_tone_in_dbfs():
    points, cycles = 4096, 2039
    phase = 2 * np.pi * cycles * np.arange(points) / points
    codes = 2048 + 1024 * np.sin(phase) + 64 * np.sin(3 * phase)
    frequency, dbfs = model.power_spectrum(codes)
    peak = int(np.argmax(dbfs))
    assert frequency[peak] == pytest.approx(cycles * 50e3 / points)
    assert dbfs[peak] == pytest.approx(-6.02, abs=0.01)
    spur = int(np.argmin(np.abs(frequency - (3 * cycles % points) * 50e3 / points)))
    assert dbfs[spur] == pytest.approx(-30.10, abs=0.01)


def test_power_spectrum_of_too_few_codes_fails():
    with pytest.raises(ResultError, match="spectrum of 8 codes"):
        model.power_spectrum(np.zeros(8))


def test_largest_code_error_either_way():
    assert model.largest_code_error([10, 20, 30], [10, 23, 30]) == 3
    assert model.largest_code_error([10, 23, 30], [10, 20, 30]) == 3
    assert model.largest_code_error([14, 20, 30], [10, 21, 30]) == 4
    assert model.largest_code_error([10, 21, 30], [14, 20, 30]) == 4


def test_code_lists_of_different_lengths_fail():
    with pytest.raises(ResultError):
        model.largest_code_error([1, 2, 3], [1, 2])
    with pytest.raises(ResultError):
        model.largest_code_error([], [])


def test_codes_file_must_hold_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("12\n4095\n")
    assert model.read_codes(path).tolist() == [12, 4095]
    path.write_text("12\nx\n")
    with pytest.raises(ResultError):
        model.read_codes(path)
    path.write_text("4096\n")
    with pytest.raises(ResultError):
        model.read_codes(path)
    with pytest.raises(ResultError):
        model.read_codes(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_parameters_written_are_read_back(tmp_path):
    values = model.read_parameters(CASES / "model_ideal.txt")
    values["amp_offset"] = -1.25e-4
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, values)
    assert model.read_parameters(path) == pytest.approx(values, rel=1e-9)


def test_missing_or_garbled_parameter_fails(tmp_path):
    with pytest.raises(ResultError):
        model.read_parameters(CASES / "model_missing.txt")
    with pytest.raises(ResultError):
        model.read_parameters(CASES / "model_garbled.txt")
    values = model.read_parameters(CASES / "model_ideal.txt")
    del values["stage2_step"]
    with pytest.raises(ResultError):
        model.write_parameters(tmp_path / "parameters.txt", values)
    values["stage2_step"] = float("nan")
    with pytest.raises(ResultError):
        model.write_parameters(tmp_path / "parameters.txt", values)


# ----------------------------------------------------------------------------
# Parameters from deck figures
# ----------------------------------------------------------------------------

def path_figures(step=0.0325, half=0.52, gain=1.001, offset=2e-4, third=-1e-3,
                 amp_gain=8.4, settle=1e-3, amp_offset=-3e-4, step2=0.27):
    """Figures that the path deck would print for a known circuit."""
    levels = [-0.99, -0.5, 0.0, 0.5, 0.99]
    codes = [1, 17, 32, 46, 61]
    figures = {}
    for k, (level, code) in enumerate(zip(levels, codes)):
        sampled = offset + gain * (level + third * level ** 3)
        released = sampled - step * (code - 32 + half)
        residue = released + 0.004
        figures.update({
            f"level_{k}": level, f"code_{k}": code, f"step_{k}": step,
            f"held_{k}": released + step * half, f"released_{k}": released,
            f"plate1_f_{k}": 2.2e-12, f"plate2_f_{k}": 1.0e-12,
            f"residue_{k}": residue,
            f"out_early_{k}": amp_gain * (1 - settle) * (residue + amp_offset),
            f"out_late_{k}": amp_gain * (residue + amp_offset),
            f"msb2_step_{k}": step2,
        })
    return figures


def test_stage1_parameters_recover_a_known_circuit():
    parameters, checks = model.stage1_parameters(path_figures())
    assert parameters["stage1_step"] == pytest.approx(0.0325, rel=1e-9)
    assert parameters["half_unit"] == pytest.approx(0.52, rel=1e-9)
    assert parameters["sampling_gain"] == pytest.approx(1.001, rel=1e-9)
    assert parameters["sampling_offset"] == pytest.approx(2e-4, rel=1e-6)
    assert parameters["switch_k2"] == pytest.approx(0, abs=1e-9)
    assert parameters["switch_k3"] == pytest.approx(-1e-3, rel=1e-6)
    assert parameters["stage1_capacitance"] == pytest.approx(2.2e-12)
    assert checks["sampling_fit_uv"] == pytest.approx(0, abs=1e-6)


def test_half_unit_sign_follows_the_reads():
    parameters, _ = model.stage1_parameters(path_figures(half=-0.3))
    assert parameters["half_unit"] == pytest.approx(-0.3, rel=1e-9)


def test_residue_parameters_recover_a_known_amplifier():
    parameters, _ = model.residue_parameters(path_figures())
    assert parameters["amp_gain"] == pytest.approx(8.4, rel=1e-9)
    assert parameters["amp_settle_error"] == pytest.approx(1e-3, rel=1e-6)
    assert parameters["amp_offset"] == pytest.approx(-3e-4, rel=1e-6)
    assert parameters["stage2_step"] == pytest.approx(0.27 / 64, rel=1e-9)


def test_missing_deck_figure_fails():
    figures = path_figures()
    del figures["released_3"]
    with pytest.raises(KeyError):
        model.stage1_parameters(figures)


def test_equal_residues_fail():
    figures = path_figures()
    for k in range(5):
        figures[f"residue_{k}"] = 0.01
    with pytest.raises(ResultError):
        model.residue_parameters(figures)


def deck_runs(monkeypatch, noise_figures):
    """Stand-in for run_deck that answers from a known circuit and logs the decks."""
    decks = []
    figures = path_figures()
    figures.update({"comparator1_offset_v": -1.6e-4, "comparator2_offset_v": 1.6e-4})
    figures.update(noise_figures)

    def run_deck(name, body, header, netlist, folder, wanted, control="", signed=()):
        decks.append(name)
        missing = [item for item in wanted if item not in figures]
        if missing:
            raise ResultError(f"{name}: missing {', '.join(missing)}")
        return {item: figures[item] for item in wanted}

    monkeypatch.setattr(model, "run_deck", run_deck)
    return decks


def test_noiseless_parameters_skip_the_noise_decks(monkeypatch, tmp_path):
    decks = deck_runs(monkeypatch, {"comp_noise_uv": 336.0, "ota_out_uv": 491.0})
    quiet, _ = model.measure_parameters("h", "c", tmp_path, 300.15, noise_scale=0.0)
    assert decks == ["model_path"]
    noisy, _ = model.measure_parameters("h", "c", tmp_path, 300.15)
    assert decks[1:] == ["model_path", "model_noise_comparator", "model_noise_ota"]

    assert noisy["comparator1_noise"] == pytest.approx(336e-6)
    assert noisy["comparator2_noise"] == pytest.approx(336e-6)
    assert noisy["amp_noise"] == pytest.approx(491e-6)
    assert (noisy["noise_scale"], quiet["noise_scale"]) == (1.0, 0.0)
    noise = {"comparator1_noise", "comparator2_noise", "amp_noise", "noise_scale"}
    for name in noise - {"noise_scale"}:
        assert quiet[name] == 0
    for name in set(model.PARAMETERS) - noise:
        assert quiet[name] == noisy[name]
    model.write_parameters(tmp_path / "quiet.txt", quiet)


def test_noise_deck_without_its_figure_fails(monkeypatch, tmp_path):
    deck_runs(monkeypatch, {"comp_noise_uv": 336.0})
    with pytest.raises(ResultError, match="ota_out_uv"):
        model.measure_parameters("h", "c", tmp_path, 300.15)


# ----------------------------------------------------------------------------
# Model in Icarus
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model.build_model(tmp_path_factory.mktemp("model"))


def test_ideal_model_gives_ideal_codes(program, tmp_path):
    # Inputs in the middle of codes 100, 1000, 2047, 2048, 3500 and 4000
    codes = [100, 1000, 2047, 2048, 3500, 4000]
    inputs = [(code - 2048 + 0.5) * LSB for code in codes]
    result = model.run_model(program, CASES / "model_ideal.txt", inputs, tmp_path)
    assert result.tolist() == codes


def test_ideal_model_clips_beyond_full_scale(program, tmp_path):
    result = model.run_model(program, CASES / "model_ideal.txt", [-1.2, 1.2], tmp_path)
    assert result.tolist() == [0, 4095]


def test_model_stops_on_a_missing_or_garbled_parameter(program, tmp_path):
    with pytest.raises(ResultError):
        model.run_model(program, CASES / "model_missing.txt", [0.0], tmp_path)
    with pytest.raises(ResultError):
        model.run_model(program, CASES / "model_garbled.txt", [0.0], tmp_path)
    with pytest.raises(ResultError):
        model.run_model(program, tmp_path / "absent.txt", [0.0], tmp_path)
