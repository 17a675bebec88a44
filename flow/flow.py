#!/usr/bin/env python3
# ===========================================================================
# flow.py  controller through the stock OpenROAD flow
# ===========================================================================
"""Usage: python3 flow/flow.py [WORK]

WORK defaults to $SIGNOFF_DIR/orfs. Prints the routed controller's figures
as "name = number" and exits non-zero if the flow or a report fails.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "controller"
VARIANT = "base"
THREADS = 1
CLOCK_GATE = "sg13g2_lgcp_1"
CLOCK_GATE_INSTANCE = "u_wake_clock_gate"
SLACK_TOLERANCE_NS = 1e-3


class FlowError(Exception):
    pass


# ---------------------------------------------------------------------------
# Running the flow
# ---------------------------------------------------------------------------

def work_folder():
    if len(sys.argv) > 2:
        raise FlowError("usage: flow.py [WORK]")
    if len(sys.argv) == 2:
        return Path(sys.argv[1]).resolve()
    if "SIGNOFF_DIR" not in os.environ:
        raise FlowError("give a work folder or set SIGNOFF_DIR")
    return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"


def stage_folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def run_flow(work):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no ORFS Makefile at {makefile}")

    # Every run starts from synthesis, so its CPU time is the whole flow's
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(stage_folder(work, kind), ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    command = ["make", "-f", str(makefile), "--no-print-directory",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}", "finish"]

    log = work / "flow.log"
    start = time.monotonic()
    before = os.times()
    with log.open("w") as output:
        result = subprocess.run(command, cwd=work, env=environment,
                                stdout=output, stderr=subprocess.STDOUT)
    after = os.times()
    wall = time.monotonic() - start
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)

    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-40:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"the flow stopped with exit code {result.returncode}, see {log}")
    return cpu, wall


# ---------------------------------------------------------------------------
# Reading the reports
# ---------------------------------------------------------------------------

def metrics(work, stage):
    path = stage_folder(work, "logs") / f"{stage}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {path}: {error}")


def metric(values, key):
    if key not in values:
        raise FlowError(f"no metric {key}")
    return values[key]


def corner_slacks(work):
    path = stage_folder(work, "reports") / "6_corner_slack.rpt"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")

    slacks = {}
    section = None
    for line in lines:
        heading = re.match(r"corner (\S+) (setup|hold)$", line)
        if heading:
            section = heading.groups()
            slacks[section] = []
            continue
        group = re.match(r"\S.*?\s+(-?\d+\.\d+)$", line)
        if section and group:
            slacks[section].append(float(group.group(1)))

    for section, values in slacks.items():
        if not values:
            raise FlowError(f"no slack for corner {section[0]} {section[1]} in {path}")
    if not slacks:
        raise FlowError(f"no corner in {path}")
    return {section: min(values) for section, values in slacks.items()}


def worst(slacks, check, flow_worst):
    values = [slack for (corner, kind), slack in slacks.items() if kind == check]
    if not values:
        raise FlowError(f"no {check} slack")
    result = min(values)
    if abs(result - flow_worst) > SLACK_TOLERANCE_NS:
        raise FlowError(f"{check} slack {result} of the corners differs from the flow's {flow_worst}")
    return result


def drc_count(work):
    path = stage_folder(work, "reports") / "5_route_drc.rpt"
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def clock_gates(work):
    path = stage_folder(work, "results") / "6_final.v"
    try:
        text = path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")
    return re.findall(rf"^\s*{CLOCK_GATE}\s+\\?(\S+)\s*\(", text, re.MULTILINE)


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def main():
    work = work_folder()
    cpu, wall = run_flow(work)

    final = metrics(work, "6_report")
    route = metrics(work, "5_2_route")

    slacks = corner_slacks(work)
    setup = worst(slacks, "setup", metric(final, "finish__timing__setup__ws"))
    hold = worst(slacks, "hold", metric(final, "finish__timing__hold__ws"))

    # The router's DRC count and the antenna nets. The fill placed after
    # routing (sg13g2_fill_1 and _2) carries only the rails.
    drc = drc_count(work)
    if drc != metric(route, "detailedroute__route__drc_errors"):
        raise FlowError("the router's DRC report and its metric disagree")
    antenna = metric(route, "detailedroute__antenna__violating__nets")
    if antenna < 0:
        raise FlowError("the antenna check did not run")

    gates = clock_gates(work)
    if len(gates) != 1 or CLOCK_GATE_INSTANCE not in gates[0]:
        raise FlowError(f"expected one {CLOCK_GATE} named {CLOCK_GATE_INSTANCE}, found {gates}")

    for (corner, check), slack in sorted(slacks.items()):
        sys.stderr.write(f"{corner:5s} {check:5s} slack {slack:8.4f} ns\n")
    sys.stderr.write(f"flow CPU {cpu:.1f} s, elapsed {wall:.1f} s, work folder {work}\n")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {drc + antenna}")
    print(f"core_area_um2 = {metric(final, 'finish__design__core__area'):.1f}")
    print(f"cell_area_um2 = {metric(final, 'finish__design__instance__area__stdcell'):.1f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.stderr.write(f"flow: {error}\n")
        sys.exit(1)
