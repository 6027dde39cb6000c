#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# nunrc_wake_flow.py  Stock OpenROAD flow run of the wake sequencer
# ------------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = ROOT / "flow" / "config.mk"
STA_TCL   = ROOT / "flow" / "nunrc_wake_sta.tcl"
WORK_HOME = ROOT / "build" / "flow"
STAGE     = Path("sky130hd") / "nunrc_wake" / "base"
CORES     = 3
CORNERS   = ("slow", "fast")
GATE_CELL = "sky130_fd_sc_hd__dlclkp_1"

BOX          = re.compile(r"bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
WORST_SLACK  = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
GATE_USE     = re.compile(rf"^\s*{GATE_CELL}\s+(\S+)\s*\(", re.M)
LATCH_USE    = re.compile(r"sky130_fd_sc_hd__dl[xr]")


class FlowError(Exception):
    pass


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------
def drc_violations(report, route_log):
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("the DRC report ends inside a violation record")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (kind.startswith("violation type:") and sources.startswith("srcs:") and BOX.match(box)):
            raise FlowError(f"DRC report record {start // 3 + 1} is not a type, source and box")
    count = len(lines) // 3

    # An empty report is only trusted when the router's own last count agrees.
    counts = ROUTER_COUNT.findall(route_log)
    if not counts:
        raise FlowError("the detailed router log holds no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"the DRC report lists {count} violations, the router's last count is {counts[-1]}")
    return count


def worst_slacks(sta_log):
    slacks = {}
    for kind, text in WORST_SLACK.findall(sta_log):
        if kind in slacks:
            raise FlowError(f"the timing log holds two worst {kind} slacks")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"worst {kind} slack '{text}' is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {text}, so no path was timed")
        slacks[kind] = value
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FlowError(f"the timing log holds no worst {kind} slack")
    return slacks["max"], slacks["min"]


def check_clock_gate(netlist):
    gates = GATE_USE.findall(netlist)
    if len(gates) != 1:
        raise FlowError(f"the synthesised netlist holds {len(gates)} {GATE_CELL}, so the SYNTHESIS branch was not taken")
    if LATCH_USE.search(netlist):
        raise FlowError("the synthesised netlist holds a latch cell beside the clock gate")


def worst_over_corners(results):
    setup = min(slacks[0] for slacks in results.values())
    hold = min(slacks[1] for slacks in results.values())
    return setup, hold


# ------------------------------------------------------------------------------
# Flow steps
# ------------------------------------------------------------------------------
def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from None


def orfs(flow_home, *arguments):
    return ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK_HOME}",
            f"NUM_CORES={CORES}", *arguments]


def run(step, command, log_path, environment):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode:
        raise FlowError(f"{step} failed with exit code {result.returncode}, see {log_path}")
    return read(log_path)


def flow():
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))

    # fresh build
    shutil.rmtree(WORK_HOME, ignore_errors=True)
    WORK_HOME.mkdir(parents=True)
    started = time.monotonic()

    run("the ORFS flow", orfs(flow_home), WORK_HOME / "flow.log", environment)
    print(f"flow: ORFS finished in {time.monotonic() - started:.0f} s", file=sys.stderr)

    results = WORK_HOME / "results" / STAGE
    reports = WORK_HOME / "reports" / STAGE
    logs = WORK_HOME / "logs" / STAGE
    check_clock_gate(read(results / "1_2_yosys.v"))
    violations = drc_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))

    # final timing, one corner a session
    slacks = {}
    for corner in CORNERS:
        command = orfs(flow_home, "run", f"RUN_SCRIPT={STA_TCL}", f"RUN_LOG_NAME_STEM=7_sta_{corner}")
        log = run(f"timing at {corner}", command, WORK_HOME / f"sta_{corner}.log", dict(environment, NUNRC_CORNER=corner))
        slacks[corner] = worst_slacks(log)
        print(f"flow: {corner} setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns", file=sys.stderr)
    setup, hold = worst_over_corners(slacks)
    print(f"flow: done in {time.monotonic() - started:.0f} s", file=sys.stderr)

    return [("drc_violations", f"{violations}"),
            ("setup_slack_ns", f"{setup:.4f}"),
            ("hold_slack_ns", f"{hold:.4f}")]


def main():
    try:
        figures = flow()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
