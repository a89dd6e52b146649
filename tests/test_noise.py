# ----------------------------------------------------------------------------
# test_noise.py : tests of the noise estimate
# ----------------------------------------------------------------------------

import math

import pytest

from fretta import noise
from fretta.results import ResultError

KELVIN = 358.15

# sqrt(2kTC) at 358.15 K: 0.1407 fC for 2.0 pF a side, 0.0703 fC for 0.5 pF
# and 0.05447 fC for 0.3 pF
CHARGES = {"stage1_charge_fc": 0.14066, "stage2_charge_fc": 0.07033, "reset_charge_fc": 0.054469}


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


# ----------------------------------------------------------------------------
# Cf reset
# ----------------------------------------------------------------------------


RESET_CELL = """\
.subckt residue_amp inp inn outp outn vss
X1 v1p sump tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.9
X8 sump rsti outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X9 outn rstib sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
X10 outp rsti sumn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X11 sump ampi inp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
X12 sump outn sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8
.ends residue_amp
"""


def test_reset_of_three_tenths_of_a_picofarad_on_two_picofarads():
    # sqrt(2kT 0.3 pF)/2.0 pF at 358.15 K is 27.23 uV
    assert noise.reset_noise(0.054469e-15, 0.14066e-15, KELVIN) == pytest.approx(27.23e-6, rel=1e-3)


def test_reset_term_joins_the_sum_undivided():
    amplifier = {"ota_out_uv": 870.0, "ota_gain": 8.7}
    terms, total = noise.estimate(KELVIN, CHARGES, amplifier, {"comp_noise_uv": 435.0})
    assert terms["cf_reset"] == pytest.approx(27.23e-6, rel=1e-3)
    without = dict(terms)
    del without["cf_reset"]
    assert total ** 2 == pytest.approx(noise.quadrature(without) ** 2 + terms["cf_reset"] ** 2)


def test_missing_reset_charge_fails():
    charges = dict(CHARGES)
    del charges["reset_charge_fc"]
    with pytest.raises(KeyError):
        noise.estimate(KELVIN, charges, {"ota_out_uv": 1, "ota_gain": 8}, {"comp_noise_uv": 1})


def test_reset_switches_move_to_their_ports():
    lines = [line.split() for line in noise.reset_copy(RESET_CELL).splitlines()]
    assert lines[0][-2:] == ["resetp", "resetn"]
    by_name = {words[0]: words for words in lines[1:-1]}
    assert by_name["X8"][1:4] == ["resetp", "rsti", "outn"]
    assert by_name["X9"][1:4] == ["outn", "rstib", "resetp"]
    assert by_name["X10"][1:4] == ["outp", "rsti", "resetn"]
    assert by_name["X1"][2] == "sump" and by_name["X11"][1] == "sump"
    assert by_name["X12"][1] == "sump"


def test_cell_without_a_reset_switch_fails():
    with pytest.raises(ResultError, match="resetn"):
        noise.reset_copy(RESET_CELL.replace("X10 outp rsti sumn", "X10 outp rsti tail"))


BIAS = {"op_sump_v": 0.905, "tran_sump_v": 0.902, "op_out_cm_v": 0.897, "tran_out_cm_v": 0.895,
        "op_out_dm_v": -0.004, "tran_out_dm_v": 0.001}


@pytest.mark.parametrize("name", ["sump", "out_cm", "out_dm"])
@pytest.mark.parametrize("op, tran", [(0.02, 0.90), (0.90, 0.02)])
def test_reset_bias_away_from_the_transient_fails(name, op, tran):
    with pytest.raises(ResultError, match=name):
        noise.check_reset_bias(dict(BIAS, **{f"op_{name}_v": op, f"tran_{name}_v": tran}))


def test_reset_bias_near_the_transient_passes():
    noise.check_reset_bias(BIAS)


AMPLIFIER_BIAS = {"op_amp_sump_v": 0.9015, "tie_sump_v": 0.9015,
                  "op_amp_out_cm_v": 0.9123, "out_cm_v": 0.9117}


def test_amplifier_bias_near_the_transient_passes():
    noise.check_amplifier_bias(AMPLIFIER_BIAS)


@pytest.mark.parametrize("name, value", [("op_amp_out_cm_v", 0.9887), ("op_amp_sump_v", 0.0)])
def test_amplifier_bias_from_sources_at_time_zero_fails(name, value):
    # 0.9887 V is the output common mode of the .op that fell back to time zero
    with pytest.raises(ResultError, match="amplification"):
        noise.check_amplifier_bias(dict(AMPLIFIER_BIAS, **{name: value}))


def test_amplifier_bias_without_the_transient_fails():
    figures = dict(AMPLIFIER_BIAS)
    del figures["out_cm_v"]
    with pytest.raises(KeyError):
        noise.check_amplifier_bias(figures)
