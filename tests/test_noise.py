# ----------------------------------------------------------------------------
# test_noise.py : tests of the noise estimate
# ----------------------------------------------------------------------------

import math

import pytest

from fretta import noise
from fretta.results import ResultError

KELVIN = 358.15

# sqrt(2kTC) at 358.15 K: 0.1407 fC for 2.0 pF a side, 0.0703 fC for 0.5 pF
CHARGES = {"stage1_charge_fc": 0.14066, "stage2_charge_fc": 0.07033}


def test_two_picofarads_from_their_charge():
    assert noise.sampled_capacitance(0.14066e-15, KELVIN) == pytest.approx(2e-12, rel=1e-3)


def test_noise_of_two_picofarads_at_85_celsius():
    # 2kT/C with C = 2.0 pF at 358.15 K is 70.3 uV
    assert noise.sampled_noise(0.14066e-15, KELVIN) == pytest.approx(70.33e-6, rel=1e-3)


def test_no_charge_gives_no_capacitance():
    with pytest.raises(ResultError):
        noise.sampled_capacitance(0.0, KELVIN)


def test_quadrature_sum():
    assert noise.quadrature({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)


def test_gain_divides_only_the_later_stages():
    amplifier = {"ota_out_uv": 870.0, "ota_gain": 8.7}
    comparator = {"comp_noise_uv": 435.0}
    terms, total = noise.estimate(KELVIN, CHARGES, amplifier, comparator)
    assert terms["residue_amplifier"] == pytest.approx(100e-6)
    assert terms["stage2_comparator"] == pytest.approx(50e-6)
    assert terms["stage1_sampling"] == pytest.approx(70.33e-6, rel=1e-3)
    assert terms["stage2_sampling"] == pytest.approx(140.66e-6 / 8.7, rel=1e-3)
    assert total == pytest.approx(math.sqrt(sum(v * v for v in terms.values())))


def test_attenuation_is_refused():
    with pytest.raises(ResultError):
        noise.estimate(KELVIN, CHARGES, {"ota_out_uv": 1, "ota_gain": 0.5},
                       {"comp_noise_uv": 1})


def test_missing_charge_fails():
    with pytest.raises(KeyError):
        noise.estimate(KELVIN, {"stage1_charge_fc": 0.14},
                       {"ota_out_uv": 1, "ota_gain": 8}, {"comp_noise_uv": 1})
