#!/usr/bin/env python3
# Flow figures

import argparse
import math
import os
import re
import sys

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"srcs: .*")
BOUNDS = re.compile(r"bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) - \(\s*-?[\d.]+,\s*-?[\d.]+\s*\) on Layer \S+")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
SLACK = re.compile(r"worst slack (max|min) (\S+)\s*$")


class ReportError(Exception):
    pass


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such report")
    with open(path) as handle:
        return handle.read()


def route_violations(drc_path, log_path):
    # Count the violation entries of the router's DRC report
    # Each entry is a type line, a sources line and a box line. A report
    # without entries is written by a clean route, so the router's own count
    # in its log must agree.
    expected = [VIOLATION, SOURCES, BOUNDS]
    count = 0
    position = 0
    for number, line in enumerate(read(drc_path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if not expected[position].fullmatch(text):
            raise ReportError(f"{drc_path}:{number}: unexpected line: {text}")
        if position == 0:
            count += 1
        position = (position + 1) % len(expected)
    if position != 0:
        raise ReportError(f"{drc_path}: the last violation entry is cut off")

    # Compare with the final iteration in the log
    counts = [int(match.group(1)) for match in map(ROUTER_COUNT.search, read(log_path).splitlines()) if match]
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")
    if counts[-1] != count:
        raise ReportError(f"{drc_path} lists {count} violations, but the router's last count in {log_path} is {counts[-1]}")
    return count


def worst_slack(path, kind):
    # Read one worst slack line of the wanted kind
    values = []
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.startswith("worst slack"):
            continue
        match = SLACK.fullmatch(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: unexpected line: {line.strip()}")
        if match.group(1) != kind:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ReportError(f"{path}:{number}: slack is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: no constrained path ({match.group(2)})")
        values.append(value)
    if len(values) != 1:
        raise ReportError(f"{path}: expected one 'worst slack {kind}' line, found {len(values)}")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of the controller's flow run")
    parser.add_argument("--route", required=True, help="DRC report of the detailed router")
    parser.add_argument("--route-log", required=True, help="log of the detailed routing step")
    parser.add_argument("--setup", required=True, help="timing report at the slow corner")
    parser.add_argument("--hold", required=True, help="timing report at the fast corner")
    options = parser.parse_args(argv)

    try:
        violations = route_violations(options.route, options.route_log)
        setup = worst_slack(options.setup, "max")
        hold = worst_slack(options.hold, "min")
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
