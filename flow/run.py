#!/usr/bin/env python3
"""Runs the platform's stock OpenROAD flow on the sequencer and times the routed result."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORK = ROOT / "build/flow"
RESULTS = WORK / "results/ihp-sg13g2/seq/base"
REPORTS = WORK / "reports/ihp-sg13g2/seq/base"
SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
ENDPOINTS = re.compile(r"^endpoints (\d+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def slacks(text):
    """Setup and hold slack in ns from one corner's timing log."""
    found = {}
    for kind, value in SLACK.findall(text):
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{kind} slack is {value}, not a number") from None
    if set(found) != {"max", "min"}:
        raise FlowError("the timing log lacks a setup or a hold slack")
    endpoints = ENDPOINTS.search(text)
    if not endpoints or int(endpoints.group(1)) == 0:
        raise FlowError("no timed endpoint")
    if any(value != value or abs(value) > 1e20 for value in found.values()):
        raise FlowError("a slack is unbounded, so no path was timed")
    return found["max"], found["min"]


def route_violations(text):
    """Violations that detailed routing left, from its report."""
    return len(re.findall(r"violation type", text))


def worst(values):
    return min(values)


def main():
    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "make.log"
    with log.open("w") as out:
        made = subprocess.run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                               f"WORK_HOME={WORK}", f"SEQ_ROOT={ROOT}"], stdout=out, stderr=subprocess.STDOUT)
    if made.returncode != 0:
        raise FlowError(f"the flow failed, see {log}")

    libraries = flow_home / "platforms/ihp-sg13g2/lib"
    corners = {"slow": libraries / "sg13g2_stdcell_slow_1p08V_125C.lib",
               "fast": libraries / "sg13g2_stdcell_fast_1p32V_m40C.lib"}
    setup = []
    hold = []
    for corner, liberty in corners.items():
        environment = dict(os.environ, FLOW_RESULTS=str(RESULTS), FLOW_LIBERTY=str(liberty))
        timed = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(ROOT / "flow/timing.tcl")],
                               capture_output=True, text=True, env=environment)
        (WORK / f"timing_{corner}.log").write_text(timed.stdout + timed.stderr)
        if timed.returncode != 0:
            raise FlowError(f"timing at the {corner} corner failed, see build/flow/timing_{corner}.log")
        corner_setup, corner_hold = slacks(timed.stdout)
        print(f"setup_slack_{corner}_ns = {corner_setup:.3f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.3f}")
        setup.append(corner_setup)
        hold.append(corner_hold)

    report = REPORTS / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError("no detailed routing report")
    print(f"setup_slack_ns = {worst(setup):.3f}")
    print(f"hold_slack_ns = {worst(hold):.3f}")
    print(f"route_violations = {route_violations(report.read_text())}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
