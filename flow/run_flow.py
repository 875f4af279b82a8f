#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_flow.py  Sequencer through the OpenROAD flow, then its figures
# ---------------------------------------------------------------------------
"""Command bench flow: runs the stock flow in $FLOW_HOME on flow/config.mk,
times the routed result at the slow and the fast corner one at a time, and
prints route_violations, setup_slack_ns and hold_slack_ns.

Everything is written under $SIGNOFF_DIR, or build/flow when that is not set.
Exits non-zero when the flow fails or a report or figure is missing.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time

CORNERS = ("slow", "fast")
DESIGN = "olibuf_seq"
PLATFORM = "sky130hd"
SLACK = re.compile(r"^slack (\w+) setup (-?\d+\.\d+) hold (-?\d+\.\d+)\s*$", re.MULTILINE)
CELLS = re.compile(r"^cells (\d+)\s*$", re.MULTILINE)
VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Flow
# ---------------------------------------------------------------------------

def make(arguments, log_path, environment):
    with open(log_path, "w") as log:
        result = subprocess.run(["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile")] + arguments,
                                stdout=log, stderr=subprocess.STDOUT, env=environment, check=False)
    if result.returncode != 0:
        raise FlowError(f"make exited {result.returncode}, see {log_path}")


def flow_variables(arguments, names, environment):
    """Values of the flow's own variables, as its print-NAME targets give them."""
    command = ["make", "-s", "-f", os.path.join(environment["FLOW_HOME"], "Makefile")] + arguments
    command += [f"print-{name}" for name in names]
    result = subprocess.run(command, capture_output=True, text=True, env=environment, check=False)
    if result.returncode != 0:
        raise FlowError(f"make print exited {result.returncode}\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow gives no value for {name}")
    return values


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def route_violations(report_path, metrics_path):
    """Detailed-route DRC violations and antenna nets after routing.

    The router's report lists one violation a block; its metrics give the
    same count, and a disagreement means one of them was not read right.
    """
    if not os.path.isfile(report_path):
        raise FlowError(f"missing {report_path}")
    with open(report_path) as handle:
        listed = len(VIOLATION.findall(handle.read()))
    try:
        with open(metrics_path) as handle:
            metrics = json.load(handle)
        counted = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no route metrics in {metrics_path}: {error}") from error
    if counted != listed:
        raise FlowError(f"the router's metrics give {counted} violations, its report lists {listed}")
    return counted, antenna


def corner_slack(text, corner):
    found = [match for match in SLACK.finditer(text) if match.group(1) == corner]
    if len(found) != 1:
        raise FlowError(f"no single slack line for {corner}")
    return float(found[0].group(2)), float(found[0].group(3))


def cell_count(text):
    found = CELLS.findall(text)
    if len(found) != 1:
        raise FlowError("no single cell count")
    return int(found[0])


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def main():
    root = os.getcwd()
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join("build", "flow"))
    work = os.path.join(folder, "orfs")
    reports = os.path.join(folder, "sta")
    environment = dict(os.environ)

    # Yosys's abc can hang under a long TMPDIR.
    environment["TMPDIR"] = "/tmp"
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            print(f"run_flow.py: {name} is not set", file=sys.stderr)
            return 1

    try:
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(reports, exist_ok=True)
        arguments = [f"DESIGN_CONFIG={os.path.join(root, 'flow', 'config.mk')}", f"WORK_HOME={work}"]

        start = time.monotonic()
        make(arguments, os.path.join(folder, "flow.log"), environment)
        minutes = (time.monotonic() - start) / 60

        places = flow_variables(arguments, ("RESULTS_DIR", "LOG_DIR", "REPORTS_DIR",
                                            "SLOW_LIB_FILES", "FAST_LIB_FILES"), environment)
        results = places["RESULTS_DIR"]
        violations, antenna = route_violations(os.path.join(places["REPORTS_DIR"], "5_route_drc.rpt"),
                                               os.path.join(places["LOG_DIR"], "5_2_route.json"))

        slacks = {}
        cells = None
        for corner in CORNERS:
            libraries = places[f"{corner.upper()}_LIB_FILES"].split()
            if len(libraries) != 1:
                raise FlowError(f"{corner}: one Liberty file expected, got {len(libraries)}")
            timing_environment = dict(environment, STA_CORNER=corner, STA_LIB=libraries[0],
                                      STA_ODB=os.path.join(results, "6_final.odb"),
                                      STA_SPEF=os.path.join(results, "6_final.spef"),
                                      STA_SDC=os.path.join(root, "flow", "olibuf_seq.sdc"),
                                      STA_REPORTS=reports)
            for name in ("STA_ODB", "STA_SPEF"):
                if not os.path.isfile(timing_environment[name]):
                    raise FlowError(f"missing {timing_environment[name]}")
            result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2",
                                     os.path.join(root, "flow", "sta.tcl")],
                                    capture_output=True, text=True, env=timing_environment, check=False)
            with open(os.path.join(reports, f"{corner}.log"), "w") as log:
                log.write(result.stdout)
                log.write(result.stderr)
            if result.returncode != 0:
                raise FlowError(f"openroad exited {result.returncode} at {corner}")
            slacks[corner] = corner_slack(result.stdout, corner)
            cells = cell_count(result.stdout)
    except (FlowError, OSError) as error:
        print(f"run_flow.py: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"{corner:5s} {os.path.basename(places[corner.upper() + '_LIB_FILES'])}"
              f"  setup {setup:8.3f} ns  hold {hold:7.3f} ns")
    print(f"logic cells {cells}, detailed-route violations {violations}, antenna nets {antenna},"
          f" flow {minutes:.1f} min")
    print(f"route_violations = {violations + antenna}")
    print(f"setup_slack_ns = {min(setup for setup, _ in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks.values()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
