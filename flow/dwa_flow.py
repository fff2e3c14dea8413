#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# dwa_flow.py  ORFS flow and gate-level bench of the DWA logic
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = ROOT / "flow" / "config.mk"
DESIGN   = Path("sky130hd") / "dwa" / "base"
CORNERS  = ("slow", "fast")
STAGES   = ("logs", "objects", "reports", "results")
LIBERTY  = ("sky130_fd_sc_hd__ss_100C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")

# A slack this large means that no path was timed.
SLACK_BOUND_NS = 1.0e6

# The metric has six digits and the corner report four.
AGREEMENT_NS = 0.001


class FlowError(Exception):
    pass


# ============================================================================
# Report readers
# ============================================================================

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from None
    if not isinstance(data, dict):
        raise FlowError(f"{path} holds no metrics object")
    return data


def metric(data, key, path):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path} has no number for {key}")
    return float(value)


def count_metric(data, key, path):
    value = metric(data, key, path)
    if value < 0 or value != int(value):
        raise FlowError(f"{path} gives {key} = {value}, not a count")
    return int(value)


def slack_metric(data, key, path):
    value = metric(data, key, path)
    if abs(value) >= SLACK_BOUND_NS:
        raise FlowError(f"{path} gives {key} = {value:g}, so no path was timed")
    return value


def read_corner_slack(path):
    """Worst slack of each check and corner, from lines 'setup slow 6.9053'."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(setup|hold)\s+(\S+)\s+(-?\d+(?:\.\d+)?)\s*", line)
        if not match:
            raise FlowError(f"{path}:{number}: cannot read '{line.strip()}'")
        check, corner, value = match.group(1), match.group(2), float(match.group(3))
        if (check, corner) in slacks:
            raise FlowError(f"{path}:{number}: {check} at {corner} is given twice")
        if abs(value) >= SLACK_BOUND_NS:
            raise FlowError(f"{path}:{number}: {check} at {corner} is {value:g}, so no path was timed")
        slacks[check, corner] = value
    missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"{path} lacks {', '.join(missing)}")
    return slacks


def count_route_report(path):
    """Violations listed by the detailed router, one 'violation type:' line each."""
    text = read_text(path)
    count = len(re.findall(r"(?m)^violation type: ", text))
    if count == 0 and text.strip():
        raise FlowError(f"{path} is not empty but lists no violation")
    return count


def read_bench_log(text, source):
    counts = {}
    for name in ("failures", "unknown_outputs"):
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
        if len(found) != 1:
            raise FlowError(f"{source} gives {name} {len(found)} times, not once")
        counts[name] = int(found[0])
    return counts


# ============================================================================
# Figures of a finished run
# ============================================================================

def timing(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN

    final = logs / "6_report.json"
    metrics = read_metrics(final)
    setup = slack_metric(metrics, "finish__timing__setup__ws", final)
    hold = slack_metric(metrics, "finish__timing__hold__ws", final)

    # The corner report shows that both corners were timed.
    corner_report = reports / "6_corner_slack.rpt"
    slacks = read_corner_slack(corner_report)
    for check, worst in (("setup", setup), ("hold", hold)):
        lowest = min(slacks[check, corner] for corner in CORNERS)
        if abs(lowest - worst) > AGREEMENT_NS:
            raise FlowError(f"{check} slack {worst:g} ns in {final} disagrees with "
                            f"{lowest:g} ns in {corner_report}")
    return setup, hold, slacks


def route_violations(work):
    route = work / "logs" / DESIGN / "5_2_route.json"
    count = count_metric(read_metrics(route), "detailedroute__route__drc_errors", route)
    listed = count_route_report(work / "reports" / DESIGN / "5_route_drc.rpt")
    if listed != count:
        raise FlowError(f"{route} counts {count} violations, but 5_route_drc.rpt lists {listed}")
    return count


def design_size(work):
    final = work / "logs" / DESIGN / "6_report.json"
    metrics = read_metrics(final)
    cells = count_metric(metrics, "finish__design__instance__count__stdcell", final)
    taps = count_metric(metrics, "finish__design__instance__count__class:tap_cell", final)
    die = metric(metrics, "finish__design__die__area", final)
    return cells - taps, taps, die


# ============================================================================
# Runs
# ============================================================================

def clean_environment():
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run(command, cwd, log, timeout_s, environment):
    """Runs a command in its own process group with its output in log."""
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, env=environment,
                                       start_new_session=True)
        except OSError as error:
            raise FlowError(f"cannot start {command[0]}: {error.strerror}") from None
        try:
            return process.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=10)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout_s / 60:g} min (log {log})") from None


def tail(path, lines=20):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return ""


def check_tools():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow folder")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    for name in LIBERTY:
        library = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name
        if not library.is_file():
            raise FlowError(f"no Liberty file at {library}")
    for tool in ("make", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    return Path(flow_home)


def run_flow(flow_home, work, timeout_s):
    # Old results are removed, so that no figure is read from an earlier run.
    work.mkdir(parents=True, exist_ok=True)
    for stage in STAGES:
        shutil.rmtree(work / stage, ignore_errors=True)

    log = work / "flow.log"
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", "finish"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    status = run(command, work, log, timeout_s, clean_environment())
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status != 0:
        raise FlowError(f"the flow failed with exit {status} (log {log}):\n{tail(log)}")
    return wall, cpu


def run_gate_level(work, timeout_s):
    netlist = work / "results" / DESIGN / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"no routed netlist at {netlist}")
    log = work / "bench_gl.log"
    command = ["make", "-s", "-f", str(ROOT / "rtl" / "dwa.mk"), "dwa-bench-gl", f"NETLIST={netlist}"]
    status = run(command, ROOT, log, timeout_s, clean_environment())
    if status != 0:
        raise FlowError(f"the gate-level bench failed with exit {status} (log {log}):\n{tail(log)}")
    return read_bench_log(read_text(log), log)


# ============================================================================
# Main
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the ORFS flow on rtl/dwa.sv and the DWA "
                                     "testbench on its routed netlist, and prints the figures.")
    parser.add_argument("--build", default=str(ROOT / "build" / "flow"),
                        help="work folder of the flow (default build/flow)")
    parser.add_argument("--timeout", type=float, default=20,
                        help="limit of the flow in minutes (default 20)")
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run in the work folder")
    arguments = parser.parse_args(argv)
    work = Path(arguments.build).resolve()

    try:
        if not arguments.reports_only:
            flow_home = check_tools()
            wall, cpu = run_flow(flow_home, work, arguments.timeout * 60)
            print(f"dwa_flow: flow took {wall:.0f} s wall and {cpu:.0f} s CPU", flush=True)

        setup, hold, slacks = timing(work)
        violations = route_violations(work)
        logic, taps, die = design_size(work)
        for corner in CORNERS:
            print(f"dwa_flow: {corner} corner setup {slacks['setup', corner]:.4f} ns, "
                  f"hold {slacks['hold', corner]:.4f} ns")
        print(f"dwa_flow: {logic} cells and {taps} taps on a die of {die:g} um2")
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
        print(f"route_violations = {violations}", flush=True)

        counts = run_gate_level(work, 5 * 60)
        print(f"gl_failures = {counts['failures']}")
        print(f"gl_unknown_outputs = {counts['unknown_outputs']}")
    except FlowError as error:
        print(f"dwa_flow: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
