# ----------------------------------------------------------------------------
# test_spicerun.py : tests of the deck assembly
# ----------------------------------------------------------------------------

import os

import pytest

from fretta import spicerun
from fretta.results import ResultError


def test_deck_loses_its_own_cell_includes():
    body = "* title\n.include spice/residue_amp.spice\nx1 a b residue_amp\n.end\n"
    text = spicerun.deck_text(body, "h.spice", "c.spice")
    assert "spice/residue_amp" not in text
    assert text.splitlines()[:3] == ["* title", ".include h.spice", ".include c.spice"]
    assert len(text.splitlines()) == 5


def test_control_goes_before_the_end():
    body = "* title\nx1 a b cell\n.end\n"
    lines = spicerun.deck_text(body, "h", "c", ".control\nrun\n.endc").splitlines()
    assert lines[-4:] == [".control", "run", ".endc", ".end"]


def test_control_without_an_end_line_fails():
    with pytest.raises(ResultError):
        spicerun.deck_text("* title\nx1 a b cell\n", "h", "c", ".control\n.endc")


def test_continuation_lines_are_joined():
    assert spicerun.logical_lines("x1 a\n+ b c\ny") == ["x1 a  b c", "y"]


def test_project_levels_are_written_out_and_cells_left(tmp_path):
    root = tmp_path / "root"
    (root / "spice").mkdir(parents=True)
    (root / "build").mkdir()
    (root / "build" / "logic.vvp").write_text("")
    (root / "spice" / "wrapper.spice").write_text(
        ".subckt wrapper a\nx1 a cell\n.model m d_cosim sim_args=[\"$ROOT/build/logic.vvp\"]\n.ends\n")
    body = "* title\n.include spice/cell.spice\n.include spice/wrapper.spice\n.end\n"
    folder = tmp_path / "run"
    folder.mkdir()
    text = spicerun.expand_includes(body, ".subckt cell a\n.ends\n", folder, root)
    assert ".include spice/cell.spice" in text
    assert ".subckt wrapper a" in text
    assert "$ROOT" not in text and "./logic.vvp" in text
    assert (folder / "logic.vvp").resolve() == (root / "build" / "logic.vvp").resolve()


def test_missing_project_include_fails(tmp_path):
    body = "* title\n.include spice/absent.spice\n.end\n"
    with pytest.raises(ResultError):
        spicerun.expand_includes(body, "", tmp_path, tmp_path)


# ----------------------------------------------------------------------------
# Runs with a stand-in ngspice
# ----------------------------------------------------------------------------

def run_with(tmp_path, monkeypatch, script, wanted, signed=()):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script + "\n")
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.end\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    folder = tmp_path / "run"
    folder.mkdir()
    return spicerun.run_deck("bench", deck, "header.spice", netlist, folder, wanted, signed=signed)


def test_figures_are_read_with_their_sign(tmp_path, monkeypatch):
    script = "echo 'gain_db = 72.3'\necho 'offset_v = -1.5e-4'\necho 'other = 9'"
    figures = run_with(tmp_path, monkeypatch, script, ["gain_db", "offset_v"], signed=["offset_v"])
    assert figures == {"gain_db": 72.3, "offset_v": -1.5e-4}


def test_negative_figure_not_signed_fails(tmp_path, monkeypatch):
    with pytest.raises(ResultError, match="offset_v"):
        run_with(tmp_path, monkeypatch, "echo 'offset_v = -1.5e-4'", ["offset_v"])


def test_missing_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(ResultError, match="missing gain_db"):
        run_with(tmp_path, monkeypatch, "echo 'other = 1'", ["gain_db"])


def test_garbled_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(ResultError, match="gain_db = 7x"):
        run_with(tmp_path, monkeypatch, "echo 'gain_db = 7x'", ["gain_db"])


def test_killed_run_fails(tmp_path, monkeypatch):
    script = "echo 'gain_db = 72.3'\nkill -9 $$"
    with pytest.raises(ResultError, match="killed by signal 9"):
        run_with(tmp_path, monkeypatch, script, ["gain_db"])


def test_failed_run_fails_even_with_its_figures(tmp_path, monkeypatch):
    script = "echo 'gain_db = 72.3'\nexit 1"
    with pytest.raises(ResultError, match="exited with 1"):
        run_with(tmp_path, monkeypatch, script, ["gain_db"])


def test_params_are_set_in_place():
    body = "* title\n.param vin1 = -0.5\n.csparam vin1 = {vin1}\n.param vin_cm = 0.85\n.end\n"
    lines = spicerun.with_params(body, {"vin1": 0.98, "vin_cm": 0.9}).splitlines()
    assert lines == ["* title", ".param vin1 = 0.98", ".csparam vin1 = {vin1}",
                     ".param vin_cm = 0.9", ".end"]


def test_param_missing_from_the_deck_fails():
    with pytest.raises(ResultError, match="vin9"):
        spicerun.with_params("* title\n.param vin1 = 0\n.end\n", {"vin9": 0.1})


def test_param_set_twice_in_the_deck_fails():
    with pytest.raises(ResultError, match="2 times"):
        spicerun.with_params("* t\n.param vin1 = 0\n.param vin1 = 1\n.end\n", {"vin1": 0.1})
