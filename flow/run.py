"""Runs the OpenROAD flow on the trim engine and prints its routing and timing figures."""

import math
import os
import re
import shutil
import subprocess
import sys

FLOW = os.path.dirname(os.path.abspath(__file__))
TOOLS = ("make", "yosys", "openroad", "klayout")

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.", re.M)
SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)


class FlowError(Exception):
    pass


def route_violations(text):
    """Violation count after detailed routing's last iteration, from 5_2_route.log."""
    counts = list(VIOLATIONS.finditer(text))
    if not counts:
        raise FlowError("no violation count in the routing log")
    done = list(ROUTE_DONE.finditer(text))
    if not done or done[-1].start() < counts[-1].start():
        raise FlowError("detailed routing did not complete")
    value = counts[-1].group(1)
    if not value.isdigit():
        raise FlowError(f"unreadable violation count: {value}")
    return int(value)


def worst_slack(text, check):
    """Worst slack in ns of every report_worst_slack line for check (max for setup, min for hold)."""
    values = []
    for line in text.splitlines():
        if not line.startswith("worst slack "):
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"unreadable slack line: {line}")
        if match.group(1) != check:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"unreadable slack line: {line}") from None
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"no constrained path: {line}")
        values.append(value)
    if not values:
        raise FlowError(f"no worst {check} slack in the report")
    return min(values)


def run(command, log, env):
    with open(log, "w") as handle:
        status = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        raise FlowError(f"{os.path.basename(command[0])} failed with status {status}, see {log}")


def flow_variables(make, names, env):
    output = subprocess.run(
        make + [f"print-{name}" for name in names],
        capture_output=True, text=True, env=env,
    )
    if output.returncode != 0:
        raise FlowError(f"the flow's variables could not be read: {output.stderr.strip()}")
    values = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow does not set {', '.join(missing)}")
    return values


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path, errors="replace") as handle:
        return handle.read()


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work:
        raise FlowError("SIGNOFF_DIR is not set")
    work = os.path.abspath(work)
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME") or "/opt/orfs/flow"
    if not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"no OpenROAD-flow-scripts in {flow_home}")

    # keep TMPDIR short, because abc hangs under a long one where TERM is unset or dumb
    orfs = os.path.join(work, "orfs")
    shutil.rmtree(orfs, ignore_errors=True)
    env = dict(os.environ, TMPDIR="/tmp", WORK_HOME=orfs, NUM_CORES="2")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["FLOW_HOME"] = flow_home
    make = ["make", "--no-print-directory", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}"]

    run(make + ["finish"], os.path.join(work, "flow.log"), env)

    names = ("RESULTS_DIR", "LOG_DIR", "SDC_FILE", "SLOW_LIB_FILES", "FAST_LIB_FILES")
    flow = flow_variables(make, names, env)

    # each corner alone, as the flow's own report mixes them in one session
    reports = {}
    for corner in ("slow", "fast"):
        sta_env = dict(env, FLOW_RESULTS=flow["RESULTS_DIR"], SDC_FILE=flow["SDC_FILE"],
                       STA_LIBRARIES=flow[f"{corner.upper()}_LIB_FILES"])
        log = os.path.join(work, f"sta_{corner}.log")
        run(["openroad", "-exit", "-no_init", "-no_splash", os.path.join(FLOW, "sta.tcl")], log, sta_env)
        reports[corner] = read(log)

    figures = {
        "route_violations": route_violations(read(os.path.join(flow["LOG_DIR"], "5_2_route.log"))),
        "setup_slack_ns": worst_slack(reports["slow"], "max"),
        "hold_slack_ns": worst_slack(reports["fast"], "min"),
    }
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
