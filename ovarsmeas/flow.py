import argparse
import os
import re
from pathlib import Path

from . import MeasureError
from .cli import run

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "ovars_logic" / "base"
ASYNC_GROUP = "asynchronous"

# (path group is asynchronous, path type) to check name
CHECKS = {
    (False, "max"): "setup",
    (False, "min"): "hold",
    (True, "max"): "recovery",
    (True, "min"): "removal",
}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
HEADER = re.compile(r"^(Path Group|Path Type|Corner):\s*(\S+)\s*$")
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.")


def path_slacks(path):
    """(check, corner, slack in ns) for every path that report_checks wrote in the file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    blocks = re.split(r"^Startpoint:", path.read_text(), flags=re.MULTILINE)
    if len(blocks) < 2:
        raise MeasureError(f"{path} holds no timing path")

    found = []
    for number, block in enumerate(blocks[1:], start=1):
        fields = {}
        slack = None
        for line in block.splitlines():
            header = HEADER.match(line)
            if header:
                fields[header.group(1)] = header.group(2)
            match = SLACK.match(line)
            if match:
                if slack is not None:
                    raise MeasureError(f"{path}: path {number} has two slack lines")
                slack = float(match.group(1))
                if (slack < 0) != (match.group(2) == "VIOLATED"):
                    raise MeasureError(f"{path}: path {number} gives slack {slack} as {match.group(2)}")
        missing = [name for name in ("Path Group", "Path Type", "Corner") if name not in fields]
        if missing or slack is None:
            raise MeasureError(f"{path}: path {number} is cut short (no {', '.join(missing) or 'slack'})")
        side = fields["Path Type"]
        if side not in ("max", "min"):
            raise MeasureError(f"{path}: path {number} has path type {side}")
        found.append((CHECKS[(fields["Path Group"] == ASYNC_GROUP, side)], fields["Corner"], slack))
    return found


def worst_slacks(path, corners=CORNERS):
    """Worst slack of each check over the corners, each of which must report every check."""
    worst = {}
    seen = set()
    for check, corner, slack in path_slacks(path):
        if corner not in corners:
            raise MeasureError(f"{path}: a path at corner {corner}, where only {', '.join(corners)} are run")
        seen.add((check, corner))
        worst[check] = min(slack, worst.get(check, slack))
    absent = [f"{check} at {corner}" for check in CHECKS.values() for corner in corners if (check, corner) not in seen]
    if absent:
        raise MeasureError(f"{path}: no path for {', '.join(absent)}")
    return worst


def route_violations(report, log):
    """Violations in the detailed router's DRC report, which must match the last count in its log."""
    report, log = Path(report), Path(log)
    for path in (report, log):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")

    # An empty report is a clean route, so the log must confirm it.
    count = 0
    lines = report.read_text().splitlines()
    for number, line in enumerate(lines):
        if line.startswith("violation type:"):
            block = []
            for follow in lines[number + 1:]:
                if not follow.startswith(("\t", " ")):
                    break
                block.append(follow)
            if not any(re.match(r"\s*bbox = \(.*\) - \(.*\) on Layer \S+", item) for item in block):
                raise MeasureError(f"{report}: violation on line {number + 1} has no bbox")
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise MeasureError(f"{report}: line {number + 1} is not part of a violation: {line[:60]}")

    text = log.read_text()
    if "Complete detail routing" not in text:
        raise MeasureError(f"{log} does not show a finished detailed route")
    counts = ROUTER_COUNT.findall(text)
    if not counts:
        raise MeasureError(f"{log} gives no violation count")
    if int(counts[-1]) != count:
        raise MeasureError(f"{report} lists {count} violations, the router's last count in {log} is {counts[-1]}")
    return count


def main():
    parser = argparse.ArgumentParser(prog="python3 -m ovarsmeas.flow")
    parser.add_argument("folder", nargs="?", help="WORK_HOME of the flow (default: $SIGNOFF_DIR)")
    args = parser.parse_args()

    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no folder given and SIGNOFF_DIR is not set")
    reports = Path(folder) / "reports" / STAGE
    logs = Path(folder) / "logs" / STAGE

    slacks = worst_slacks(reports / "6_corners.rpt")
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"route_violations = {violations}")
    print(f"recovery_slack_ns = {slacks['recovery']:.4f}")
    print(f"removal_slack_ns = {slacks['removal']:.4f}")


if __name__ == "__main__":
    run(main)
