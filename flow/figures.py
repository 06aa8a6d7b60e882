#!/usr/bin/env python3
"""Read the flow's after-route timing and routing reports and print its figures."""

import argparse
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
CORNER_LINE = re.compile(r"^corner (\S+)\s*$", re.MULTILINE)
VIOLATION_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.MULTILINE)
VIOLATION_ENTRY = re.compile(r"^violation type:", re.MULTILINE)


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error.strerror}") from error


def parse_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{where}: '{text}' is not a finite slack")
    return value


def corner_slacks(text, where="timing report"):
    """Return (corner, setup slack, hold slack) from one corner's report."""
    corners = CORNER_LINE.findall(text)
    if len(corners) != 1:
        raise FigureError(f"{where}: expected one corner line, found {len(corners)}")
    slacks = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in slacks:
            raise FigureError(f"{where}: more than one worst {kind} slack")
        slacks[kind] = parse_number(value, where)
    for kind in ("max", "min"):
        if kind not in slacks:
            raise FigureError(f"{where}: no worst {kind} slack")
    return corners[0], slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Return the worse setup and hold slack over {corner: report text}."""
    seen = {}
    for where, text in reports.items():
        corner, setup, hold = corner_slacks(text, where)
        if corner in seen:
            raise FigureError(f"{where}: corner {corner} is given twice")
        seen[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in seen]
    if missing:
        raise FigureError(f"no timing report of corner {', '.join(missing)}")
    return min(s for s, _ in seen.values()), min(h for _, h in seen.values())


def route_violations(route_log, drc_report, where="route log"):
    """Return the detailed router's final violation count.

    The router prints a count after every pass and leaves the report empty
    when the last pass is clean, so the last count in the log is taken and
    must agree with the entries in the report.
    """
    counts = VIOLATION_COUNT.findall(route_log)
    if not counts:
        raise FigureError(f"{where}: the router printed no violation count")
    if "[INFO DRT-0198] Complete detail routing" not in route_log:
        raise FigureError(f"{where}: detailed routing did not complete")
    last = counts[-1]
    if not last.isdigit():
        raise FigureError(f"{where}: '{last}' is not a violation count")
    count = int(last)
    entries = len(VIOLATION_ENTRY.findall(drc_report))
    if entries != count:
        raise FigureError(f"the router counted {count} violations and its report lists {entries}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", action="append", required=True, help="one corner's timing report")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    args = parser.parse_args(argv)

    try:
        setup, hold = worst_slacks({path: read_text(path) for path in args.timing})
        violations = route_violations(read_text(args.route_log), read_text(args.drc_report), args.route_log)
    except FigureError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1

    # sign-off prefixes each name with the bench's own, as flow.setup_slack_ns
    print(f"setup_slack_ns = {setup!r}")
    print(f"hold_slack_ns = {hold!r}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
