"""Stock OpenROAD flow on lock_detect, then slack at the slow and fast corners and routing violations."""

import argparse
import json
import math
import os
import re
import subprocess
import sys

from loop import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
PLATFORM = "ihp-sg13g2"
DESIGN = "lock_detect"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# worst_slack gives about 1e30 when no path is constrained
UNTIMED_NS = 1e6
SLACK_LINE = re.compile(r"^slack\s+(\S+)\s+(setup|hold)\s+(\S+)\s*$", re.M)


def read_slack(text, corner):
    """Setup and hold slack in ns from one corner's session log."""
    found = {}
    for name, check, value in SLACK_LINE.findall(text):
        if name != corner:
            raise BenchError(f"slack for corner {name} in the {corner} session")
        if check in found:
            raise BenchError(f"two {check} slacks in the {corner} session")
        try:
            slack = float(value)
        except ValueError:
            raise BenchError(f"{check} slack at {corner} is not a number: {value}")
        if not math.isfinite(slack) or abs(slack) >= UNTIMED_NS:
            raise BenchError(f"{check} slack at {corner} is {value}, so no path was timed")
        found[check] = slack
    for check in ("setup", "hold"):
        if check not in found:
            raise BenchError(f"no {check} slack in the {corner} session")
    return found["setup"], found["hold"]


def worst_slack(sessions):
    """Worst setup and worst hold over the corners' logs ({corner: text})."""
    if not sessions:
        raise BenchError("no corner was timed")
    slacks = [read_slack(text, corner) for corner, text in sessions.items()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def read_violations(path):
    """Violations after detailed routing from the flow's 5_2_route.json metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise BenchError(f"routing metrics unreadable: {error}")
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise BenchError(f"{path} has no violation count (detailedroute__route__drc_errors = {value!r})")
    return value


def run_flow(work, log):
    command = ["make", "-C", FLOW_HOME, f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={work}", "NUM_CORES=2", "finish"]
    # the flow's make must not join a calling make's job server or flags
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise BenchError(f"the flow stopped with exit code {result.returncode}; see {log}")


def time_corner(results, corner, log):
    environment = dict(os.environ,
                       SLACK_CORNER=corner,
                       SLACK_RESULTS=results,
                       SLACK_LIBERTY=os.path.join(FLOW_HOME, "platforms", PLATFORM, "lib", LIBERTY[corner]))
    command = ["openroad", "-exit", "-no_init", "-no_splash", os.path.join(ROOT, "flow", "slack.tcl")]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"timing at {corner} stopped with exit code {result.returncode}; see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow work folder (default: orfs in $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()

    if arguments.work:
        work = os.path.abspath(arguments.work)
    elif os.environ.get("SIGNOFF_DIR"):
        work = os.path.join(os.path.abspath(os.environ["SIGNOFF_DIR"]), "orfs")
    else:
        work = os.path.join(ROOT, "build", "flow")
    os.makedirs(work, exist_ok=True)

    # the flow's make lvs fails as installed, so the run stops at finish
    run_flow(work, os.path.join(work, "flow.log"))

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    sessions = {corner: time_corner(results, corner, os.path.join(work, f"slack_{corner}.log"))
                for corner in LIBERTY}
    for corner, text in sessions.items():
        setup, hold = read_slack(text, corner)
        print(f"{corner}: setup {setup:.4f} ns, hold {hold:.4f} ns")
    setup, hold = worst_slack(sessions)
    violations = read_violations(os.path.join(work, "logs", PLATFORM, DESIGN, "base", "5_2_route.json"))

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
