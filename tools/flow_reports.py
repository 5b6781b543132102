import argparse
import json
import re
import sys
from pathlib import Path

RUN_FOLDER = "asap7/julswingslice/base"
CORNERS = ("slow", "fast")
NO_PATH_PS = 1e6  # beyond any period, what the timer gives when no path is timed

CORNER_LINE = re.compile(r"^corner (\w+)$")
SLACK_LINE = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)$")
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
ROUTER_DONE = "Complete detail routing."
VIOLATION_HEAD = re.compile(r"^violation type: \S.*$")
VIOLATION_DETAIL = re.compile(r"^\s+(srcs:|bbox = |congestion information:|comment:)")


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


# SLACK
def corner_slack(text):
    """Setup and hold worst slack in ps of each corner, from the per-corner report."""
    slack = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            if corner in slack:
                raise ReportError(f"corner {corner} given twice (line {number})")
            slack[corner] = {}
            continue
        match = SLACK_LINE.match(line)
        if not match or corner is None:
            raise ReportError(f"unparsed slack line {number}: {line!r}")
        check = "setup" if match.group(1) == "max" else "hold"
        if check in slack[corner]:
            raise ReportError(f"{check} slack of {corner} given twice (line {number})")
        value = float(match.group(2))
        if abs(value) >= NO_PATH_PS:
            raise ReportError(f"{check} slack of {corner} is {value:g} ps, so no path was timed")
        slack[corner][check] = value

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if check not in slack.get(corner, {}):
                raise ReportError(f"no {check} slack for corner {corner}")
    return slack


def worst(slack, check):
    corner = min(slack, key=lambda name: slack[name][check])
    return slack[corner][check], corner


# ROUTE
def route_violations(drc_text, log_text):
    """Violations in the router's report, checked against the count in its last iteration."""
    count = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if not line.strip():
            continue
        if VIOLATION_HEAD.match(line):
            count += 1
        elif not VIOLATION_DETAIL.match(line) or count == 0:
            raise ReportError(f"unparsed router report line {number}: {line!r}")

    if ROUTER_DONE not in log_text:
        raise ReportError("the router's log does not show a finished detail route")
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.search, log_text.splitlines()) if match]
    if not counts:
        raise ReportError("the router's log gives no violation count")
    if counts[-1] != count:
        raise ReportError(f"the router's log ends on {counts[-1]} violations, its report lists {count}")
    return count


# AREA
def area(metrics_text):
    try:
        metrics = json.loads(metrics_text)
        cells = metrics["finish__design__instance__count__stdcell"]
        area_um2 = metrics["finish__design__instance__area__stdcell"]
    except (ValueError, KeyError) as error:
        raise ReportError(f"final metrics unreadable: {error}") from error
    if not isinstance(cells, int) or not isinstance(area_um2, (int, float)) or cells <= 0 or area_um2 <= 0:
        raise ReportError(f"final metrics give {cells} cells and {area_um2} um2")
    return cells, float(area_um2)


def figures(work):
    work = Path(work)
    reports = work / "reports" / RUN_FOLDER
    logs = work / "logs" / RUN_FOLDER

    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    violations = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    cells, area_um2 = area(read(logs / "6_report.json"))

    setup, setup_corner = worst(slack, "setup")
    hold, hold_corner = worst(slack, "hold")
    lines = [f"setup_slack_ps = {setup:g}", f"hold_slack_ps = {hold:g}",
             f"route_violations = {violations}", f"cells = {cells}", f"area_um2 = {area_um2:g}"]
    for corner in sorted(slack):
        lines.append(f"setup_slack_{corner}_ps = {slack[corner]['setup']:g}")
        lines.append(f"hold_slack_{corner}_ps = {slack[corner]['hold']:g}")
    lines.append(f"flow reports: worst setup at {setup_corner}, worst hold at {hold_corner}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flow_reports")
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        lines = figures(args.work)
    except ReportError as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
