"""Slack and route figures of the zh_sinc3 flow, read from its logs."""

import argparse
import json
import math
import re
import sys

TIMING_LINE = re.compile(
    r"^corner (\S+) setup (\S+) hold (\S+) endpoints (\S+)$", re.MULTILINE)
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA reports an unconstrained path as a slack of about 1e30
LARGEST_SLACK_NS = 1.0e6


class ReportError(Exception):
    pass


def read_timing(text):
    """Return (corner, setup, hold) from the output of flow/timing.tcl."""
    matches = TIMING_LINE.findall(text)
    if len(matches) != 1:
        raise ReportError(f"expected one timing line, found {len(matches)}")
    corner, setup_text, hold_text, endpoints_text = matches[0]

    try:
        setup = float(setup_text)
        hold = float(hold_text)
        endpoints = int(endpoints_text)
    except ValueError as error:
        raise ReportError(f"garbled timing line: {error}") from None

    for name, value in (("setup", setup), ("hold", hold)):
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise ReportError(f"{corner}: {name} slack {value} means an unconstrained path")
    if endpoints <= 0:
        raise ReportError(f"{corner}: no registers timed")
    return corner, setup, hold


def read_route_violations(text):
    """Return the detailed-route violation count from the route metrics (JSON)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"garbled route metrics: {error}") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"route metrics hold no count under {ROUTE_KEY}")
    return value


def figures(timing_texts, route_text):
    corners = {}
    for text in timing_texts:
        corner, setup, hold = read_timing(text)
        if corner in corners:
            raise ReportError(f"corner {corner} given twice")
        corners[corner] = (setup, hold)
    if not corners:
        raise ReportError("no timing report")
    return {
        "setup_slack_ns": min(setup for setup, _ in corners.values()),
        "hold_slack_ns": min(hold for _, hold in corners.values()),
        "route_violations": read_route_violations(route_text),
    }


def read_file(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", nargs="+", required=True, help="timing logs, one per corner")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    args = parser.parse_args(argv)

    try:
        result = figures([read_file(path) for path in args.timing], read_file(args.route))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"route_violations = {result['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
