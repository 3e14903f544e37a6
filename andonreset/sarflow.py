import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "run.sh")
STAGE = os.path.join("sky130hd", "por_trim_sar", "base")
CORNERS = ("slow", "fast")
DRC_METRIC = "detailedroute__route__drc_errors"

# the detailed router's report: one block of three lines a violation
DRC_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^\tsrcs:( \S+)*$"),
    re.compile(r"^\tbbox = \(-?[\d.]+, -?[\d.]+\) - \(-?[\d.]+, -?[\d.]+\) on Layer \S+$"),
)


class FlowError(Exception):
    pass


def _read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}") from error


def route_violations(report, metrics):
    """violations left by the detailed router: its report, checked against its metric"""
    text = _read(report)
    lines = text.splitlines()
    count = 0
    for number, line in enumerate(lines):
        if not DRC_LINES[number % 3].match(line):
            raise FlowError(f"{report}, line {number + 1}: not a violation report line: {line!r}")
        count += number % 3 == 0
    if len(lines) % 3:
        raise FlowError(f"{report} ends inside a violation")
    try:
        values = json.loads(_read(metrics))
    except json.JSONDecodeError as error:
        raise FlowError(f"{metrics}: {error}") from error
    metric = values.get(DRC_METRIC) if isinstance(values, dict) else None
    if type(metric) is not int or metric < 0:
        raise FlowError(f"{metrics} has no count {DRC_METRIC}")
    if metric != count:
        raise FlowError(f"{report} lists {count} violations, {metrics} counts {metric}")
    return count


def corner_slack(log, corner, figure):
    """the one line 'sta CORNER FIGURE NUMBER' that flow/sta.tcl prints"""
    pattern = re.compile(rf"^sta {corner} {figure} (\S+)$", re.M)
    found = pattern.findall(_read(log))
    if len(found) != 1:
        raise FlowError(f"{log}: {len(found)} lines of {corner} {figure}, not one")
    try:
        value = float(found[0])
    except ValueError as error:
        raise FlowError(f"{log}: {figure} {found[0]!r} is not a number") from error
    if not math.isfinite(value):
        raise FlowError(f"{log}: {figure} is {found[0]} (no path timed?)")
    return value


def worst_slack(logs, figure):
    """least slack over the corners; logs maps each corner to its timing log"""
    if sorted(logs) != sorted(CORNERS):
        raise FlowError(f"timing logs for {sorted(logs)}, not for {sorted(CORNERS)}")
    return min(corner_slack(path, corner, figure) for corner, path in logs.items())


def figures(work):
    logs = {corner: os.path.join(work, f"sta_{corner}.log") for corner in CORNERS}
    return {
        "route_violations": route_violations(os.path.join(work, "reports", STAGE, "5_route_drc.rpt"),
                                             os.path.join(work, "logs", STAGE, "5_2_route.json")),
        "setup_slack_ns": worst_slack(logs, "setup_slack_ns"),
        "hold_slack_ns": worst_slack(logs, "hold_slack_ns"),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = os.path.join(folder, "flow")
    done = subprocess.run([SCRIPT, work], cwd=ROOT)
    if done.returncode != 0:
        print(f"flow/run.sh exited {done.returncode}", file=sys.stderr)
        return 1
    try:
        found = figures(work)
    except FlowError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
