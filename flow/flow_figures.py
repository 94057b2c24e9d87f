"""Worst slack and routing violations of the routed halo_ctrl."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# OpenSTA reports a slack of about 1e30 s when no path is timed.
UNTIMED_NS = 1e6

SLACK_LINE = re.compile(r"slack (\w+) (\w+) (\S+)")
DRC_LINES = {
    "violation": re.compile(r"violation type: .+"),
    "sources": re.compile(r"\tsrcs: .*"),
    "box": re.compile(r"\tbbox = \(.+\) - \(.+\) on Layer \S+"),
}
ROUTE_KEY = "detailedroute__route__drc_errors"


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error


def read_slacks(path):
    """Slack of each check and corner, in ns, from the final checks' report."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            raise FlowReportError(f"{path}:{number}: unreadable line: {line!r}")
        check, corner, text = match.groups()
        if check not in CHECKS or corner not in CORNERS:
            raise FlowReportError(f"{path}:{number}: unknown check or corner: {line!r}")
        if (check, corner) in slacks:
            raise FlowReportError(f"{path}:{number}: {check} at {corner} given twice")
        try:
            value = float(text)
        except ValueError:
            raise FlowReportError(f"{path}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FlowReportError(f"{path}:{number}: no timed path for {check} at {corner}")
        slacks[check, corner] = value

    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS if (check, corner) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def count_drc(path):
    """Violations listed in a detailed router's DRC report."""
    counts = dict.fromkeys(DRC_LINES, 0)
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        kind = next((kind for kind, pattern in DRC_LINES.items() if pattern.fullmatch(line)), None)
        if kind is None:
            raise FlowReportError(f"{path}:{number}: unreadable line: {line!r}")
        counts[kind] += 1
    if counts["box"] != counts["violation"]:
        raise FlowReportError(
            f"{path}: {counts['violation']} violations but {counts['box']} locations"
        )
    return counts["violation"]


def route_violations(path):
    """The router's own count at the end of detailed routing."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON: {error}") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{path}: no count under {ROUTE_KEY}")
    return value


def figures(checks_path, drc_path, route_path):
    slacks = read_slacks(checks_path)
    return {
        "setup_slack_ns": min(slacks["setup", corner] for corner in CORNERS),
        "hold_slack_ns": min(slacks["hold", corner] for corner in CORNERS),
        # the router's last count, or more if a fresh check of the final layout finds more
        "violations": max(count_drc(drc_path), route_violations(route_path)),
    }


def main(argv):
    script = Path(argv[0]).name
    if len(argv) != 4:
        print(f"usage: {script} FINAL_CHECKS DRC_REPORT ROUTE_METRICS", file=sys.stderr)
        return 2
    try:
        values = figures(*argv[1:])
    except FlowReportError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
