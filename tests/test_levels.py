# ----------------------------------------------------------------------------
# test_levels.py : tests of the levels measurement
# ----------------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from fretta import levels, spicerun
from fretta.results import ResultError, read_results

CASES = pathlib.Path(__file__).parent / "cases"


def figures(name):
    return levels.evaluate(read_results(CASES / name))


def test_linear_codes_have_no_error():
    result = figures("levels_linear.txt")
    assert result["inl_lsb"] == pytest.approx(0, abs=1e-5)
    assert result["startup_error_lsb"] == 0
    assert result["fullscale_vpp"] == pytest.approx(2.0, rel=1e-6)


def test_bent_code_and_startup_are_found():
    result = figures("levels_bent.txt")
    assert result["inl_lsb"] == pytest.approx(3, abs=1e-5)
    assert result["startup_error_lsb"] == 5


def test_power_counts_every_source_with_its_sign():
    # 1.8 V x 3.66 nC + 1.45 V x 0.1 nC - 0.35 V x 0.1 nC over 160 us
    assert figures("levels_linear.txt")["power_uw"] == pytest.approx(41.8625, rel=1e-9)


def test_power_of_each_block():
    result = figures("levels_linear.txt")
    assert result["power_amp_uw"] == pytest.approx(33.75, rel=1e-9)
    assert result["power_ibias_uw"] == pytest.approx(1.8, rel=1e-9)
    assert result["power_vrefn_uw"] == pytest.approx(-0.21875, rel=1e-9)
    assert result["power_vcm_uw"] == 0


def test_power_by_block_adds_up_to_the_total():
    result = figures("levels_linear.txt")
    parts = [result[f"power_{name}_uw"] for name in levels.SOURCES]
    assert sum(parts) == pytest.approx(result["power_uw"], rel=1e-12)


def edited(tmp_path, replace):
    text = (CASES / "levels_linear.txt").read_text()
    for old, new in replace.items():
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "levels.txt").write_text(text)
    return levels.evaluate(read_results(tmp_path / "levels.txt"))


def test_power_follows_the_source_name_in_either_order(tmp_path):
    one = edited(tmp_path, {"charge_amp = -3e-09": "charge_amp = -2e-10",
                            "charge_dac1 = -2e-10": "charge_dac1 = -3e-09"})
    assert one["power_amp_uw"] == pytest.approx(2.25)
    assert one["power_dac1_uw"] == pytest.approx(33.75)
    other = edited(tmp_path, {"charge_comp = -5e-11": "charge_comp = -3e-09",
                              "charge_amp = -3e-09": "charge_amp = -5e-11"})
    assert other["power_comp_uw"] == pytest.approx(33.75)
    assert other["power_amp_uw"] == pytest.approx(0.5625)


def test_missing_block_charge_fails(tmp_path):
    with pytest.raises(ResultError, match="charge_comp"):
        edited(tmp_path, {"charge_comp = -5e-11\n": ""})


def test_block_without_its_voltage_fails(tmp_path):
    with pytest.raises(ResultError, match="volts_amp"):
        edited(tmp_path, {"volts_amp = 1.8\n": ""})


def test_charge_of_an_unknown_source_fails(tmp_path):
    with pytest.raises(ResultError, match="vdd"):
        edited(tmp_path, {"window_s": "charge_vdd = -4e-9\nvolts_vdd = 1.8\nwindow_s"})


def test_power_of_a_sinking_source_is_negative():
    watts = levels.power_by_source({"vdd": 1e-9}, {"vdd": 1.0}, 1e-5)["vdd"]
    assert watts == pytest.approx(-1e-4)


def test_code_reads_most_significant_bit_first():
    volts = [1.8] + [0.0] * 11
    assert levels.code_from_bits(volts, 1.8) == 2048
    assert levels.code_from_bits(volts[::-1], 1.8) == 1


def test_worst_error_is_found_in_either_order():
    assert levels.worst([2.0, -3.0]) == 3.0
    assert levels.worst([-3.0, 2.0]) == 3.0
    assert levels.worst([1.5, -0.5]) == 1.5
    assert levels.worst([-0.5, 1.5]) == 1.5


def test_endpoints_are_found_whatever_the_order():
    vin = [0.5, -1.0, 1.0, 0.0]
    codes = [3072, 0, 4096, 2050]
    errors, slope = levels.endpoint_fit(vin, codes)
    assert slope == pytest.approx(2048)
    assert max(abs(errors)) == pytest.approx(2)


def test_falling_codes_fail():
    with pytest.raises(ResultError):
        levels.endpoint_fit([-1.0, 0.0, 1.0], [4000, 2048, 100])


def test_undecided_bit_fails():
    with pytest.raises(ResultError):
        levels.code_from_bits([0.9] + [0.0] * 11, 1.8)


def test_garbled_file_fails():
    with pytest.raises(ResultError):
        read_results(CASES / "levels_garbled.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ResultError):
        read_results(tmp_path / "levels.txt")


def test_missing_conversion_fails(tmp_path):
    text = (CASES / "levels_linear.txt").read_text()
    kept = [line for line in text.splitlines() if not line.startswith("bits_4")]
    (tmp_path / "levels.txt").write_text("\n".join(kept) + "\n")
    with pytest.raises(ResultError):
        levels.evaluate(read_results(tmp_path / "levels.txt"))


def test_main_fails_without_results(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert levels.main([]) == 1


def test_read_outside_valid_fails(tmp_path):
    text = (CASES / "levels_linear.txt").read_text().replace("valid_3 = 1.8", "valid_3 = 0.0")
    (tmp_path / "levels.txt").write_text(text)
    with pytest.raises(ResultError):
        levels.evaluate(read_results(tmp_path / "levels.txt"))


def test_even_levels_fill_every_input_of_the_deck():
    params = levels.even_params()
    deck = (pathlib.Path(__file__).parents[1] / levels.DECK).read_text()
    text = spicerun.with_params(deck, params)
    assert ".param vin1 = -0.98" in text and ".param vin8 = 0.98" in text
    assert ".param vin_cm = 0.9" in text
    steps = np.diff([params[f"vin{index}"] for index in range(1, 9)])
    assert steps == pytest.approx([0.28] * 7)
