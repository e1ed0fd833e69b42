#!/usr/bin/env python3
"""cal_seq through the stock flow"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
BUILD = ROOT / "build" / "flow"
STAGE_LOGS = BUILD / "logs" / "ihp-sg13g2" / "cal_seq" / "base"
RESULTS = BUILD / "results" / "ihp-sg13g2" / "cal_seq" / "base"

# The flow's own corner views, also named in config.mk
TIMING_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"

STAGE_LINE = re.compile(r"scripts/flow\.sh (\S+) |scripts/synth\.sh \S+ \S+/(\S+)\.log")
REPORT_PROBLEM = re.compile(r"^\[(ERROR|WARNING STA-)|^Error")
SLACK_LINE = re.compile(r"^(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class FlowError(Exception):
    pass


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as problem:
        raise FlowError(f"cannot read {path}: {problem}") from problem


def metric(metrics, key, kind=float):
    if key not in metrics:
        raise FlowError(f"the flow's metrics hold no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} is not a number: {value!r}")
    if kind is int and value != int(value):
        raise FlowError(f"{key} is not a count: {value!r}")
    if not math.isfinite(value):
        raise FlowError(f"{key} is not finite: {value!r}")
    return kind(value)


def route_violations(metrics):
    count = metric(metrics, "detailedroute__route__drc_errors", int)
    if count < 0:
        raise FlowError(f"negative violation count {count}")
    return count


def flow_slack(metrics):
    return metric(metrics, "finish__timing__setup__ws"), metric(metrics, "finish__timing__hold__ws")


def cell_count(metrics):
    count = metric(metrics, "finish__design__instance__count__stdcell", int)
    if count <= 0:
        raise FlowError("the finished design holds no cells")
    return count


def worst_group_slack(text):
    """Worst slack over the path groups of report_checks -format slack_only."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or lines[0].split() != ["Group", "Slack"] or set(lines[1]) != {"-"}:
        raise FlowError("no slack table in the report")
    slacks = []
    for line in lines[2:]:
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowError(f"unparsed slack line: {line!r}")
        slacks.append(float(match.group(2)))
    return min(slacks)


def idle_power_uw(text):
    """Total power of report_power -format json, in uW."""
    try:
        total = json.loads(text)["Total"]["total"]
    except (ValueError, KeyError, TypeError) as problem:
        raise FlowError(f"no total in the power report: {problem}") from problem
    if isinstance(total, bool) or not isinstance(total, (int, float)) or not math.isfinite(total) or total <= 0:
        raise FlowError(f"the power report's total is not a positive power: {total!r}")
    return total * 1e6


def report_problems(text):
    return [line for line in text.splitlines() if REPORT_PROBLEM.search(line)]


def run_flow(flow_home, cores):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={BUILD}", f"NUM_CORES={cores}", "finish"]
    # Keep yosys-abc's temporary folder short, since a long TMPDIR can hang it
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(BUILD / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=BUILD, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = STAGE_LINE.search(line)
            if match:
                print(f"stage {match.group(1) or match.group(2)}", flush=True)
        status = process.wait()
    if status != 0:
        raise FlowError(f"the flow stopped with status {status}, see {BUILD / 'flow.log'}")


def run_report(kind, liberty, folder):
    folder.mkdir(parents=True)
    environment = dict(os.environ, REPORT_KIND=kind, REPORT_LIBERTY=str(liberty), REPORT_RESULTS=str(RESULTS),
                       REPORT_OUTPUT=str(folder))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "report.tcl")], env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "openroad.log").write_text(result.stdout)
    problems = report_problems(result.stdout)
    if result.returncode != 0 or problems:
        raise FlowError(f"the {kind} report in {folder} failed: " + "; ".join(problems[:3]))


def read_report(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise FlowError(f"cannot read {path}: {problem}") from problem


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    for tool in ("make", "yosys", "openroad", "klayout"):
        if not shutil.which(tool):
            raise FlowError(f"missing tool: {tool}")
    cores = os.environ.get("NUM_CORES") or subprocess.run(["nproc"], capture_output=True, text=True,
                                                          check=True).stdout.strip()

    # Run the flow from an empty folder
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    print(f"running the flow in {BUILD} on {cores} cores", flush=True)
    start = time.monotonic()
    run_flow(flow_home, cores)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow took {wall:.0f} s wall and {usage.ru_utime + usage.ru_stime:.0f} s CPU", flush=True)

    # Read the flow's own figures
    violations = route_violations(read_json(STAGE_LOGS / "5_2_route.json"))
    metrics = read_json(STAGE_LOGS / "6_report.json")
    setup, hold = flow_slack(metrics)
    cells = cell_count(metrics)

    # Time each corner in a session of its own
    slacks = {}
    for corner, liberty in TIMING_LIBERTY.items():
        print(f"timing the {corner} corner", flush=True)
        folder = BUILD / "report" / corner
        run_report("timing", flow_home / "platforms" / "ihp-sg13g2" / "lib" / liberty, folder)
        slacks[f"setup_slack_{corner}_ns"] = worst_group_slack(read_report(folder / "setup.txt"))
        slacks[f"hold_slack_{corner}_ns"] = worst_group_slack(read_report(folder / "hold.txt"))

    # Estimate idle power at typical, where only the clock toggles after DONE
    print("estimating idle power at the typical corner", flush=True)
    folder = BUILD / "report" / "typ"
    run_report("power", flow_home / "platforms" / "ihp-sg13g2" / "lib" / POWER_LIBERTY, folder)
    power = idle_power_uw(read_report(folder / "power.json"))

    print(f"cells = {cells}")
    print(f"flow_setup_ws_ns = {setup:.4f}")
    print(f"flow_hold_ws_ns = {hold:.4f}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    # Estimate from the flow: report_power at typical, 10 MHz clock, every other net held
    print(f"idle_power_uw = {power:.2f}")
    print(f"slack_ns = {min(setup, hold, *slacks.values()):.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, subprocess.CalledProcessError) as problem:
        sys.exit(f"flow: {problem}")
