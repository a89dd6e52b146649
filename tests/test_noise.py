# ----------------------------------------------------------------------------
# test_noise.py : tests of the noise estimate
# ----------------------------------------------------------------------------

import pathlib

import pytest

from fretta import noise
from fretta.results import ResultError

CASES = pathlib.Path(__file__).parent / "cases"


def test_sampling_noise_of_two_picofarads_at_85_celsius():
    # 2kT/C with C = 2.0 pF at 358.15 K is 70.3 uV
    assert noise.sampling_noise(2e-12, 358.15) == pytest.approx(70.33e-6, rel=1e-3)


def test_quadrature_sum():
    assert noise.quadrature({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)


def test_gain_divides_only_the_later_stages():
    amplifier = {"ota_out_uv": 870.0, "ota_gain": 8.7}
    comparator = {"comp_noise_uv": 435.0}
    terms, total = noise.estimate(358.15, 2e-12, 0.5e-12, amplifier, comparator)
    assert terms["residue_amplifier"] == pytest.approx(100e-6)
    assert terms["stage2_comparator"] == pytest.approx(50e-6)
    assert terms["stage1_sampling"] == pytest.approx(70.33e-6, rel=1e-3)
    assert total > terms["residue_amplifier"]


def test_attenuation_is_refused():
    with pytest.raises(ResultError):
        noise.estimate(300, 2e-12, 0.5e-12, {"ota_out_uv": 1, "ota_gain": 0.5},
                       {"comp_noise_uv": 1})


def test_plate_capacitance_counts_only_that_node_and_cell():
    text = (CASES / "noise_cells.spice").read_text()
    farad = noise.plate_capacitance(text, "sar_dac1", "topp", 2e-15, 0.15)
    assert farad == pytest.approx(3 * 2e-15 * 4.0 * 4.0)


def test_missing_cell_fails():
    text = (CASES / "noise_cells.spice").read_text()
    with pytest.raises(ResultError):
        noise.plate_capacitance(text, "sar_dac2", "topp", 2e-15, 0.15)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert noise.main() == 1


def test_kit_corner_shift_is_added_with_its_sign():
    text = ".param sw_cap_mim_ca = {2e-15+corner_factor*-2.2e-16} + other\n"
    assert noise._corner_value(text, "sw_cap_mim_ca") == pytest.approx(1.78e-15)
    text = ".param sw_cap_mim_ca = {2e-15+corner_factor*2.3e-16} + other\n"
    assert noise._corner_value(text, "sw_cap_mim_ca") == pytest.approx(2.23e-15)


def test_unexpected_kit_parameter_form_fails():
    with pytest.raises(ResultError):
        noise._corner_value(".param sw_cap_mim_ca = 2e-15\n", "sw_cap_mim_ca")


def test_mim_constants_are_farad_per_square_micron_and_microns():
    header = f".include {CASES / 'parameters_cap_case.spice'}\n"
    area, edge = noise.mim_constants(header)
    assert area == pytest.approx(1.78e-15)
    assert edge == pytest.approx(0.055)
    # A 3.8 um unit at this corner holds 26.5 fF
    assert area * (3.8 + edge) ** 2 == pytest.approx(26.45e-15, rel=1e-3)


def test_header_without_mim_parameters_fails():
    with pytest.raises(ResultError):
        noise.mim_constants(".include /nowhere/models_fet.spice\n")


def test_capacitance_outside_any_plausible_range_fails():
    amplifier = {"ota_out_uv": 870.0, "ota_gain": 8.7}
    comparator = {"comp_noise_uv": 435.0}
    with pytest.raises(ResultError):
        noise.estimate(358.15, 2.0, 0.5e-12, amplifier, comparator)
    with pytest.raises(ResultError):
        noise.estimate(358.15, 2e-12, 0.5e-24, amplifier, comparator)
