"""Sign-off figures of the search logic's OpenROAD flow, read from its reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")

# OpenSTA reports a group with no path as a huge slack
UNCONSTRAINED_NS = 1e6

ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
AREA_KEY = "finish__design__instance__area__stdcell"
ERRORS_KEY = "finish__flow__errors__count"


class ReportError(Exception):
    """A flow report that is missing or cannot be read."""


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ReportError(message)


def _text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror or error}") from None


def read_timing(path):
    """Worst setup (max) and hold (min) slack in ns from one corner's report.

    The report holds the two slack lines and check_setup's output, which must
    be empty: any other line is a constraint hole or an unread line.
    """
    slacks = {}
    for number, line in enumerate(_text(path).splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = SLACK.match(line)
        if not match:
            raise ReportError(f"{path}:{number}: not a slack line: {line}")
        kind, value = match.groups()
        if kind in slacks:
            raise ReportError(f"{path}:{number}: second 'worst slack {kind}' line")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"{path}:{number}: slack {value!r} is not a number") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise ReportError(f"{path}:{number}: slack {value} means no constrained path")
        slacks[kind] = slack
    for kind in ("max", "min"):
        if kind not in slacks:
            raise ReportError(f"{path}: no 'worst slack {kind}' line")
    return slacks["max"], slacks["min"]


def read_metrics(path, keys):
    """Numeric values of ORFS metric keys from one stage's JSON."""
    try:
        metrics = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    values = {}
    for key in keys:
        if key not in metrics:
            raise ReportError(f"{path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: {key} is {value!r}")
        values[key] = value
    return values


def route_violations(path):
    """Routing DRC errors and antenna-violating nets left after detailed routing."""
    values = read_metrics(path, ROUTE_KEYS)
    counts = []
    for key in ROUTE_KEYS:
        value = values[key]
        if value < 0 or value != int(value):
            raise ReportError(f"{path}: {key} is {value!r}, not a count")
        counts.append(int(value))
    return tuple(counts)


def figures(timing, route, final):
    """Figures and notes from {corner: timing report}, the route and the final metrics."""
    if not timing:
        raise ReportError("no corner's timing report")
    slacks = {corner: read_timing(path) for corner, path in timing.items()}
    setup_corner = min(slacks, key=lambda corner: slacks[corner][0])
    hold_corner = min(slacks, key=lambda corner: slacks[corner][1])
    drc, antenna = route_violations(route)
    final_values = read_metrics(final, (AREA_KEY, ERRORS_KEY))
    if final_values[ERRORS_KEY] != 0:
        raise ReportError(f"{final}: the flow logged {final_values[ERRORS_KEY]:g} errors")

    values = {
        "setup_slack_ns": slacks[setup_corner][0],
        "hold_slack_ns": slacks[hold_corner][1],
        "route_violations": drc + antenna,
    }
    notes = [f"{corner}: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns"
             for corner, (setup, hold) in slacks.items()]
    notes.append(f"worst setup at {setup_corner}, worst hold at {hold_corner}")
    notes.append(f"routing DRC errors {drc}, antenna-violating nets {antenna}")
    notes.append(f"cell area {final_values[AREA_KEY]:.1f} um2")
    return values, notes


def _corner_report(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise ReportError(f"expected CORNER=REPORT, got {text!r}")
    return corner, path


def main(argv=None):
    parser = _Parser(prog="python3 -m reclatch.flow",
                     description="Print the sign-off figures of the search logic's flow.")
    parser.add_argument("timing", nargs="+", help="CORNER=REPORT of final_timing.tcl, one a corner")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route")
    parser.add_argument("--final", required=True, help="metrics JSON of the final report")
    try:
        args = parser.parse_args(argv)
        timing = {}
        for text in args.timing:
            corner, path = _corner_report(text)
            if corner in timing:
                raise ReportError(f"corner {corner} given twice")
            timing[corner] = path
        values, notes = figures(timing, args.route, args.final)
    except ReportError as error:
        print(f"reclatch.flow: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
