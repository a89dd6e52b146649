# ----------------------------------------------------------------------------
# test_loop_gain.py : tests of the loop cut and the loop-gain figures
# ----------------------------------------------------------------------------

import pathlib

import pytest

from fretta import loop_gain
from fretta.results import ResultError

CASES = pathlib.Path(__file__).parent / "cases" / "loop"

NETLIST = """\
.subckt other a b
X0 a sump b b sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt residue_amp inp inn outp outn vdd vss
X1 v1p sump tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1.9
X2 tail sump v1p vss
+ sky130_fd_pr__nfet_01v8_lvt w=8 l=1.9
X3 v1n sumn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1.9
X4 sump outn sky130_fd_pr__cap_mim_m3_1 l=3.8 w=3.8
X5 sump rsti outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X6 xload ctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
C0 sump outn 1e-14
.ends residue_amp
"""


# ----------------------------------------------------------------------------
# Cut copy
# ----------------------------------------------------------------------------

def lines_of(text):
    return [line.split() for line in text.splitlines()]


def test_gates_move_to_the_new_ports():
    lines = lines_of(loop_gain.cut_copy(NETLIST))
    assert lines[0] == [".subckt", "residue_amp_loop", "inp", "inn", "outp", "outn", "vdd", "vss",
                        "sump_gate", "sumn_gate", "ctrl_gate"]
    by_name = {words[0]: words for words in lines[1:-1]}
    assert by_name["X1"][1:5] == ["v1p", "sump_gate", "tail", "vss"]
    assert by_name["X2"][1:5] == ["tail", "sump_gate", "v1p", "vss"]
    assert by_name["X3"][2] == "sumn_gate"
    assert by_name["X6"][2] == "ctrl_gate"
    assert lines[-1] == [".ends", "residue_amp_loop"]


def test_return_side_elements_stay_on_the_cut_net():
    by_name = {words[0]: words for words in lines_of(loop_gain.cut_copy(NETLIST))[1:-1]}
    assert by_name["X4"][1:3] == ["sump", "outn"]
    assert by_name["X5"][1:4] == ["sump", "rsti", "outn"]
    assert by_name["C0"][1:3] == ["sump", "outn"]


def test_other_cells_are_left_alone():
    assert "other" not in loop_gain.cut_copy(NETLIST)


def test_cut_net_without_a_gate_fails():
    with pytest.raises(ResultError, match="ctrl_gate"):
        loop_gain.cut_copy(NETLIST.replace("X6 xload ctrl", "X6 xload ibias"))


def test_missing_cell_fails():
    with pytest.raises(ResultError):
        loop_gain.cut_copy(NETLIST.replace("residue_amp", "residue_amq"))


# ----------------------------------------------------------------------------
# Figures from the halves
# ----------------------------------------------------------------------------

def test_two_pole_loop_reads_its_known_answer():
    figures, curves = loop_gain.phase_figures(loop_gain.read_halves(CASES / "two_pole.txt"))
    # 50 dB, poles at 3 kHz and 2 MHz: 869.9 kHz, 66.69 degrees, 49.54 dB at 1 kHz
    assert figures["dm_fu"] == pytest.approx(869.9e3, rel=5e-3)
    assert figures["dm_pm"] == pytest.approx(66.69, abs=0.2)
    assert figures["dm_t_db"] == pytest.approx(49.54, abs=0.05)
    assert figures["dm_tv_db"] > figures["dm_t_db"] and figures["dm_ti_db"] > figures["dm_t_db"]
    assert curves["dm_ph"][0] == pytest.approx(0, abs=1)


def test_positive_feedback_reads_a_negative_margin():
    figures, _ = loop_gain.phase_figures(loop_gain.read_halves(CASES / "positive_feedback.txt"))
    assert figures["dm_pm"] == pytest.approx(66.69 - 180, abs=0.2)
    assert figures["cm_pm"] == pytest.approx(66.69, abs=0.2)


def test_margin_past_minus_180_stays_negative():
    frequency = [1e5, 1e6, 1e7]
    gain = [10 + 0j, 2 * complex(-0.985, 0.174), 0.5 * complex(-0.985, 0.174)]
    _, margin, _ = loop_gain.margin(frequency, gain)
    assert margin == pytest.approx(-10, abs=0.5)


def test_loop_gain_below_one_throughout_fails():
    with pytest.raises(ResultError):
        loop_gain.margin([1e3, 1e4], [0.5 + 0j, 0.1 + 0j])


def test_loop_gain_that_never_falls_fails():
    with pytest.raises(ResultError):
        loop_gain.margin([1e3, 1e4], [50 + 0j, 20 + 0j])


def figures(amplify, cmfb2, cmfb1):
    base = {"dm_fu": 1e6, "cm_fu": 1e6, "dm_t_db": 50, "dm_tv_db": 52, "dm_ti_db": 62,
            "cm_t_db": 55, "cm_tv_db": 56, "cm_ti_db": 70}
    return {phase: dict(base, dm_pm=dm, cm_pm=cm)
            for phase, (dm, cm) in zip((1, 2, 3), (amplify, cmfb2, cmfb1))}


def test_worse_phase_is_judged_in_both_orders():
    printed = loop_gain.bench_figures(figures((85, 70), (72, 66), (71, 75)))
    assert printed["pm_deg"] == 71 and printed["cm_pm_deg"] == 66
    assert printed["pm_rst_deg"] == 71 and printed["cm_pm_rst_deg"] == 66
    printed = loop_gain.bench_figures(figures((65, 62), (72, 66), (71, 75)))
    assert printed["pm_deg"] == 65 and printed["cm_pm_deg"] == 62


def test_missing_phase_fails():
    by_phase = figures((85, 70), (72, 66), (71, 75))
    del by_phase[3]
    with pytest.raises(ResultError):
        loop_gain.bench_figures(by_phase)


@pytest.mark.parametrize("name", ["garbled.txt", "header_only.txt", "absent.txt"])
def test_bad_halves_file_fails(name):
    with pytest.raises(ResultError):
        loop_gain.read_halves(CASES / name)
