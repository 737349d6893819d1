#!/usr/bin/env python3
# =============================================================================
# flow.py  ORFS flow and sign-off timing of the sequencer
# =============================================================================
"""Run the sequencer through ORFS on ihp-sg13g2 and print its sign-off figures.

The flow runs in the folder given on the command line, or else in
$SIGNOFF_DIR. Every figure is printed as "name = number", and the script
exits non-zero if the flow, a report or a figure fails.
Usage: flow.py [FOLDER]
"""

import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA = ROOT / "flow" / "sta.tcl"
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"^(setup_slack_ns|hold_slack_ns) = (-?\d+(?:\.\d+)?)$", re.M)


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def environment(folder):
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("NUM_CORES", "2")

    # Yosys's abc hangs under a long TMPDIR
    env["TMPDIR"] = "/tmp"
    env["WORK_HOME"] = str(folder)
    return env


def make(env, folder, targets, log):
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={env['NUM_CORES']}", *targets]
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, env=env, stdout=out,
                                stderr=subprocess.STDOUT)
    return result.returncode


def flow_variable(env, folder, name):
    log = folder / f"print_{name}.log"
    if make(env, folder, [f"print-{name}"], log):
        fail(f"could not read {name} from the flow, see {log}")
    match = re.search(rf"^{name}: (.+)$", log.read_text(), re.M)
    if not match:
        fail(f"{name} not found in {log}")
    return match.group(1).split()


def route_violations(reports, logs):
    report = reports / "5_route_drc.rpt"
    metrics = logs / "5_2_route.json"
    for name in (report, metrics):
        if not name.is_file():
            fail(f"{name} is missing")
    markers = len(re.findall(r"^violation type:", report.read_text(), re.M))

    # The router's own count guards the parse of its report
    counted = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if counted != markers:
        fail(f"{report} holds {markers} markers but the router counted {counted}")
    return markers


def corner_slack(env, folder, results, corner):
    libraries = flow_variable(env, folder, f"{corner.upper()}_LIB_FILES")
    if len(libraries) != 1:
        fail(f"expected one {corner} Liberty file, found {libraries}")
    log = folder / f"sta_{corner}.log"
    sta_env = dict(env, STA_LIBERTY=libraries[0], STA_RESULTS=str(results),
                   STA_SDC=str(SDC))
    with open(log, "w") as out:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(STA)],
                                cwd=folder, env=sta_env, stdout=out,
                                stderr=subprocess.STDOUT)
    if result.returncode:
        fail(f"STA at the {corner} corner failed, see {log}")
    figures = dict(FIGURE.findall(log.read_text()))
    if set(figures) != {"setup_slack_ns", "hold_slack_ns"}:
        fail(f"slack figures missing from {log}")
    return figures


def main(argv):
    if len(argv) > 2:
        fail("usage: flow.py [FOLDER]")
    target = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not target:
        fail("give a folder or set SIGNOFF_DIR")
    folder = pathlib.Path(target).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    env = environment(folder)

    # Flow
    log = folder / "flow.log"
    if make(env, folder, [], log):
        fail(f"the flow failed, see {log}")
    base = "ihp-sg13g2/march_sequencer/base"
    results = folder / "results" / base
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"{results / name} is missing")

    # Figures
    violations = route_violations(folder / "reports" / base, folder / "logs" / base)
    slack = {corner: corner_slack(env, folder, results, corner) for corner in CORNERS}
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup_slack_ns']}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold_slack_ns']}")


if __name__ == "__main__":
    main(sys.argv)
