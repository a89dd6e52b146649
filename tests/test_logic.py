# ----------------------------------------------------------------------------
# test_logic.py : tests of the logic logs' reader
# ----------------------------------------------------------------------------

import pathlib

import pytest

from fretta.logic import BENCH_RUNS, failures_from_log, reset_failures_from_log
from fretta.results import ResultError

CASES = pathlib.Path(__file__).parent / "cases"
EVERY_RUN = ["reset_test"] + ["logic_bench"] * len(BENCH_RUNS)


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


# ----------------------------------------------------------------------------
# Reset test and logic bench together
# ----------------------------------------------------------------------------

def test_passing_runs_have_no_failures():
    assert failures_from_log(log("logic_pass.txt"), EVERY_RUN) == 0


def test_bench_count_is_read_from_its_summary_not_its_listing():
    # 1017 failures, of which two are listed
    assert failures_from_log(log("logic_bench_fail.txt"), ["logic_bench"]) == 1017


def test_counts_are_summed_in_either_order():
    reset = log("reset_fail.txt")
    bench = log("logic_bench_fail.txt")
    expected = ["reset_test", "logic_bench"]
    assert failures_from_log(reset + bench, expected) == 550 + 1017
    assert failures_from_log(bench + reset, expected) == 550 + 1017


def test_one_failing_run_among_passing_ones_is_counted():
    text = log("logic_pass.txt") + log("logic_bench_fail.txt")
    assert failures_from_log(text, EVERY_RUN + ["logic_bench"]) == 1017


def test_truncated_bench_log_is_an_error():
    with pytest.raises(ResultError):
        failures_from_log(log("logic_garbled.txt"), ["reset_test", "logic_bench"])


def test_empty_bench_log_is_an_error():
    with pytest.raises(ResultError):
        failures_from_log("", EVERY_RUN)


def test_missing_run_is_an_error():
    with pytest.raises(ResultError):
        failures_from_log(log("logic_pass.txt"), EVERY_RUN + ["logic_bench"])


def test_bench_that_checked_no_code_is_an_error():
    text = log("logic_bench_fail.txt").replace("4124 codes", "0 codes")
    with pytest.raises(ResultError):
        failures_from_log(text, ["logic_bench"])


def test_garbled_bench_count_is_an_error():
    text = log("logic_bench_fail.txt").replace("failures = 1017", "failures = 1O17")
    with pytest.raises(ResultError):
        failures_from_log(text, ["logic_bench"])
