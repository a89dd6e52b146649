# ----------------------------------------------------------------------------
# test_flow.py : tests of the flow script's report readers
# ----------------------------------------------------------------------------

import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).parent.parent / "flow" / "run.py"
_spec = importlib.util.spec_from_file_location("flow_run", SCRIPT)
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)

LOG = """\
[INFO ORD-0030] Using 1 thread(s).
worst slack max 496.46
slow_setup_slack_ns = 489.1234
slow_hold_slack_ns = 0.4321
"""


def test_figures_are_read_by_name():
    found = flow.figures(LOG, ["slow_setup_slack_ns", "slow_hold_slack_ns"])
    assert found == {"slow_setup_slack_ns": 489.1234, "slow_hold_slack_ns": 0.4321}


def test_negative_slack_is_kept():
    found = flow.figures("fast_hold_slack_ns = -0.1300\n", ["fast_hold_slack_ns"])
    assert found["fast_hold_slack_ns"] == -0.13


def test_missing_figure_is_an_error():
    with pytest.raises(flow.FlowError):
        flow.figures(LOG, ["slow_setup_slack_ns", "fast_hold_slack_ns"])


def test_empty_log_is_an_error():
    with pytest.raises(flow.FlowError):
        flow.figures("", ["power_uw"])


def test_figure_given_twice_is_an_error():
    with pytest.raises(flow.FlowError):
        flow.figures(LOG + "slow_hold_slack_ns = 0.5\n", ["slow_hold_slack_ns"])


def test_infinite_slack_is_an_error():
    with pytest.raises(flow.FlowError):
        flow.figures("slow_setup_slack_ns = inf\n", ["slow_setup_slack_ns"])


def test_route_markers_are_counted():
    report = """\
violation type: Short
        srcs: net12 net40
        bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: Metal Spacing
        srcs: net7 PIN/VPWR
        bbox = ( 1.1, 2.2 ) - ( 1.3, 2.4) on Layer met2
"""
    assert flow.route_markers(report) == 2
    assert flow.route_markers("") == 0


SDC_READ = """\
[INFO ORD-0030] Using 1 thread(s).
sdc: begin
{inside}sdc: end
worst slack max 496.46
"""


def test_clean_sdc_read_has_no_warnings():
    assert flow.sdc_warnings(SDC_READ.format(inside="")) == []


def test_sdc_warning_is_found():
    warning = "[WARNING STA-1551] fretta_sar.sdc line 103, -to pin is not a path endpoint.\n"
    assert flow.sdc_warnings(SDC_READ.format(inside=warning * 2)) == [warning.strip()] * 2


def test_warning_after_the_sdc_is_not_counted():
    text = SDC_READ.format(inside="") + "[WARNING ORD-0001] unrelated\n"
    assert flow.sdc_warnings(text) == []


def test_log_without_markers_is_an_error():
    with pytest.raises(flow.FlowError):
        flow.sdc_warnings(LOG)


def test_sdc_read_cut_short_is_an_error():
    with pytest.raises(flow.FlowError):
        flow.sdc_warnings("sdc: begin\n[WARNING STA-1551] x.sdc line 1\n")
