# ----------------------------------------------------------------------------
# test_spicerun.py : tests of the deck assembly
# ----------------------------------------------------------------------------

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
