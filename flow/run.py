#!/usr/bin/env python3
"""Stock ORFS flow of namtick_cal on sky130hd, then its route, slack and power figures."""

import argparse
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

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
CORES = 2

ORFS_FOLDERS = ("logs", "objects", "reports", "results")
FLOW_VARIABLES = ("RESULTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                  "NAMTICK_TYPICAL_LIB")


class FlowError(Exception):
    pass


# Report parsing

def route_violations(text):
    """Violations left by detailed routing, from ORFS's metrics of the route step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    value = metrics.get("detailedroute__route__drc_errors")
    if type(value) is not int or value < 0:
        raise FlowError(f"route metrics hold no violation count (found {value!r})")
    return value


def check_setup_clean(text):
    """Raise unless the block between the check_setup markers is empty."""
    begin = [i for i, line in enumerate(text.splitlines()) if line.strip() == "check_setup begin"]
    end = [i for i, line in enumerate(text.splitlines()) if line.strip() == "check_setup end"]
    if len(begin) != 1 or len(end) != 1 or end[0] < begin[0]:
        raise FlowError("the STA log has no single check_setup block")
    found = [line for line in text.splitlines()[begin[0] + 1:end[0]] if line.strip()]
    if found:
        raise FlowError("check_setup is not clean: " + " | ".join(found))


def worst_slack(text, side):
    """OpenSTA's worst slack for side max (setup) or min (hold), in ns."""
    pattern = re.compile(rf"^worst slack {side}\s+(\S+)\s*$")
    found = [match.group(1) for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {side}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {side} is not a number: {found[0]}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"worst slack {side} is {found[0]}, so no path was timed")
    return value


def total_power_w(text):
    """Total power in W from the Total row of report_power."""
    number = r"(-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
    pattern = re.compile(rf"^Total\s+{number}\s+{number}\s+{number}\s+{number}\s+[\d.]+%\s*$")
    found = [match for match in map(pattern.match, text.splitlines()) if match]
    if len(found) != 1:
        raise FlowError(f"expected one Total row in the power report, found {len(found)}")
    internal, switching, leakage, total = (float(value) for value in found[0].groups())
    if total <= 0 or not math.isclose(total, internal + switching + leakage, rel_tol=1e-3):
        raise FlowError(f"the power report's Total row does not add up: {found[0].group(0)}")
    return total


def read_figures(route_metrics, sta_slow, sta_fast, power_typical):
    """The bench's figures from the four files that the flow and OpenSTA wrote."""
    for path in (route_metrics, sta_slow, sta_fast, power_typical):
        if not Path(path).is_file():
            raise FlowError(f"missing report {path}")
    figures = {"route_violations": route_violations(Path(route_metrics).read_text())}
    for corner, path in (("slow", sta_slow), ("fast", sta_fast)):
        text = Path(path).read_text()
        check_setup_clean(text)
        figures[f"setup_slack_{corner}_ns"] = worst_slack(text, "max")
        figures[f"hold_slack_{corner}_ns"] = worst_slack(text, "min")
    figures["power_uw"] = total_power_w(Path(power_typical).read_text()) * 1e6
    return figures


# Running the flow

def orfs_make(work, arguments, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at ORFS's flow folder")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", *arguments]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, stdout=output, stderr=subprocess.STDOUT,
                                env={**os.environ, "FLOW_HOME": flow_home})
    if result.returncode != 0:
        raise FlowError(f"{' '.join(arguments)} failed (exit {result.returncode}), see {log}")


def flow_variables(work):
    log = work / "variables.log"
    orfs_make(work, [f"print-{name}" for name in FLOW_VARIABLES], log)
    found = {}
    for line in log.read_text().splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in FLOW_VARIABLES:
            found[name] = value.strip()
    missing = [name for name in FLOW_VARIABLES if not found.get(name)]
    if missing:
        raise FlowError(f"ORFS printed no {', '.join(missing)}")
    for name in ("SLOW_LIB_FILES", "FAST_LIB_FILES", "NAMTICK_TYPICAL_LIB"):
        if len(found[name].split()) != 1 or not Path(found[name]).is_file():
            raise FlowError(f"{name} must be one Liberty file that exists: {found[name]}")
    return found


def openroad_session(mode, library, variables, log):
    results = Path(variables["RESULTS_DIR"])
    environment = {**os.environ, "NAMTICK_MODE": mode, "NAMTICK_LIB": library,
                   "NAMTICK_ODB": str(results / "6_final.odb"),
                   "NAMTICK_SPEF": str(results / "6_final.spef"),
                   "NAMTICK_SDC": variables["SDC_FILE"]}
    for name in ("NAMTICK_ODB", "NAMTICK_SPEF", "NAMTICK_SDC"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"missing {environment[name]}")
    with open(log, "w") as output:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
                                 str(STA_SCRIPT)], cwd=log.parent, stdout=output,
                                stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"OpenROAD's {mode} session failed (exit {result.returncode}), see {log}")


def run(work):
    work.mkdir(parents=True, exist_ok=True)

    # A run starts afresh, because ORFS's make does not follow every input of a step.
    for name in ORFS_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)

    start = time.monotonic()
    orfs_make(work, ["finish"], work / "flow.log")
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {wall:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)

    variables = flow_variables(work)
    openroad_session("timing", variables["SLOW_LIB_FILES"], variables, work / "sta_slow.log")
    openroad_session("timing", variables["FAST_LIB_FILES"], variables, work / "sta_fast.log")
    openroad_session("power", variables["NAMTICK_TYPICAL_LIB"], variables,
                     work / "power_typical.log")
    return read_figures(Path(variables["LOG_DIR"]) / "5_2_route.json", work / "sta_slow.log",
                        work / "sta_fast.log", work / "power_typical.log")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="folder for ORFS's logs, results and reports")
    arguments = parser.parse_args()
    try:
        figures = run(arguments.work.resolve())
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"power_uw = {figures['power_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
