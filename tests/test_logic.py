# ----------------------------------------------------------------------------
# test_logic.py : tests of the reset test's log reader
# ----------------------------------------------------------------------------

import pathlib

import pytest

from fretta.logic import reset_failures_from_log
from fretta.results import ResultError

CASES = pathlib.Path(__file__).parent / "cases"


def log(name):
    return (CASES / name).read_text()


def test_passing_log_has_no_failures():
    assert reset_failures_from_log(log("reset_pass.txt")) == 0


def test_failing_log_count_is_read_from_its_summary():
    # 550 failures, of which only the first 20 are listed
    assert reset_failures_from_log(log("reset_fail.txt")) == 550


def test_truncated_log_is_an_error():
    with pytest.raises(ResultError):
        reset_failures_from_log(log("reset_garbled.txt"))


def test_empty_log_is_an_error():
    with pytest.raises(ResultError):
        reset_failures_from_log("")


def test_count_without_summary_is_an_error():
    with pytest.raises(ResultError):
        reset_failures_from_log("failures = 0\n")


def test_two_counts_are_an_error():
    with pytest.raises(ResultError):
        reset_failures_from_log(log("reset_pass.txt") + "failures = 3\n")


def test_garbled_count_is_an_error():
    text = log("reset_pass.txt").replace("failures = 0", "failures = none")
    with pytest.raises(ResultError):
        reset_failures_from_log(text)
