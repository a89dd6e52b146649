#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py : SAR logic through the OpenROAD flow, with its figures
# ----------------------------------------------------------------------------

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "fretta_sar" / "base"
REPORTS = WORK / "reports" / "sky130hd" / "fretta_sar" / "base"
LOGS = WORK / "logs" / "sky130hd" / "fretta_sar" / "base"

LIBERTY = {
    "slow":    "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast":    "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}

# Toggles of comp1 and comp2 per clock cycle in the power estimate, as for
# comparator decisions that are equally likely either way
INPUT_ACTIVITY = 0.5

_FIGURE = re.compile(r"^([a-z_]+) = (\S+)$", re.MULTILINE)


class FlowError(Exception):
    """A flow step that failed or left a report missing or garbled."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def figures(text, names):
    """The named 'name = number' lines of a tool log, each exactly once."""
    found = {}
    for name, value in _FIGURE.findall(text):
        if name not in names:
            continue
        if name in found:
            raise FlowError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError as error:
            raise FlowError(f"{name} is not a number: {value!r}") from error
        if not math.isfinite(number):
            raise FlowError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"missing from the report: {', '.join(missing)}")
    return found


def sdc_warnings(text):
    """Warnings printed while the report script read the SDC.

    The markers must both be there, so a log cut short or a script that
    no longer prints them fails instead of passing with nothing read.
    """
    begin, end = "sdc: begin", "sdc: end"
    lines = text.splitlines()
    if lines.count(begin) != 1 or lines.count(end) != 1:
        raise FlowError("the report log does not hold one SDC read between its markers")
    first, last = lines.index(begin), lines.index(end)
    if last < first:
        raise FlowError("the report log's SDC markers are out of order")
    return [line for line in lines[first + 1:last] if "warning" in line.lower()]


def route_markers(report_text):
    """Violations listed in a detailed-route DRC report."""
    return len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))


def run(command, log, env=None):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                env=env, cwd=ROOT).returncode
    if status != 0:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {status}, see {log}:\n" + "\n".join(tail))
    return pathlib.Path(log).read_text(errors="replace")


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def build():
    flow_home = environment("FLOW_HOME")
    environment("PDK_ROOT")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    run(["make", "-C", flow_home,
         f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"FRETTA_ROOT={ROOT}",
         f"WORK_HOME={WORK}",
         "NUM_CORES=1",
         "finish"], WORK / "flow.log")


def report(corner):
    liberty = pathlib.Path(environment("PDK_ROOT")) / "sky130A" / "libs.ref" \
        / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]
    env = dict(os.environ,
               FRETTA_CORNER=corner,
               FRETTA_LIBERTY=str(liberty),
               FRETTA_RESULTS=str(RESULTS),
               FRETTA_SDC=str(FLOW / "fretta_sar.sdc"),
               FRETTA_ACTIVITY=str(INPUT_ACTIVITY))
    log = WORK / f"report_{corner}.log"
    text = run(["openroad", "-no_init", "-exit", "-threads", "1",
                str(FLOW / "report.tcl")], log, env)
    warnings = sdc_warnings(text)
    if warnings:
        raise FlowError(f"{len(warnings)} SDC warnings at the {corner} corner, see {log}:\n"
                        + "\n".join(warnings[:5]))
    return text


def routing():
    """Detailed-route DRC markers, read from the report and the metrics."""
    drc_report = REPORTS / "5_route_drc.rpt"
    metrics = LOGS / "5_2_route.json"
    for path in (drc_report, metrics):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    markers = route_markers(drc_report.read_text())
    recorded = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if recorded is None:
        raise FlowError(f"{metrics} has no detailedroute__route__drc_errors")
    if recorded != markers:
        raise FlowError(f"router counted {recorded} violations, its report lists {markers}")
    return markers


def main():
    try:
        build()
        slack = {}
        for corner in ("slow", "fast"):
            slack.update(figures(report(corner),
                                 [f"{corner}_setup_slack_ns", f"{corner}_hold_slack_ns"]))
        typical = figures(report("typical"), ["power_uw", "antenna_nets"])
        markers = routing()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {min(slack['slow_setup_slack_ns'], slack['fast_setup_slack_ns']):.4f}")
    print(f"hold_slack_ns = {min(slack['slow_hold_slack_ns'], slack['fast_hold_slack_ns']):.4f}")
    for name, value in slack.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {markers + int(typical['antenna_nets'])}")
    print(f"route_drc_markers = {markers}")
    print(f"antenna_nets = {int(typical['antenna_nets'])}")
    print("# estimate: routed netlist, typical Liberty, 1 MHz clock, "
          f"comparator inputs {INPUT_ACTIVITY} toggles a cycle, gated clocks taken as free-running")
    print(f"logic_power_uw = {typical['power_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
