#!/usr/bin/env python3
# ==============================================================================
# report.py  Figures of the counter's stock-flow run
# ==============================================================================
import argparse
import json
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
CLOCK = "FOUT"

# beyond this the timer found no constrained path
NO_PATH_NS = 1e6

ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def to_count(value, where):
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{where}: '{value}' is not a count")
    return value


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def read_figures(path):
    """Rows of the flow's own figure report, keyed by (corner, check)."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != ["corner", "check", "value"]:
        raise ReportError(f"{path}: header line 'corner check value' missing")

    rows = {}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        where = f"{path}:{line_number}"
        if len(fields) != 3:
            raise ReportError(f"{where}: unparsed line '{line}'")
        corner, check, text = fields
        if (corner, check) in rows:
            raise ReportError(f"{where}: {corner} {check} given twice")
        rows[(corner, check)] = to_number(text, where)
    return rows


def read_route(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a metrics object")

    counts = {}
    for key in ROUTE_KEYS:
        if key not in metrics:
            raise ReportError(f"{path}: {key} missing")
        counts[key] = to_count(metrics[key], f"{path}: {key}")
    return counts


def read_clock_period(path):
    """Period in ns of the clock CLOCK in an SDC written by the flow."""
    periods = []
    for line in read_text(path).splitlines():
        if not line.startswith("create_clock"):
            continue
        name = re.search(r"-name\s+(\S+)", line)
        if not name or name.group(1) != CLOCK:
            continue
        period = re.search(r"-period\s+(\S+)", line)
        if not period:
            raise ReportError(f"{path}: clock {CLOCK} has no period")
        periods.append(to_number(period.group(1), f"{path}: {CLOCK} period"))

    if len(periods) != 1:
        raise ReportError(f"{path}: {len(periods)} definitions of clock {CLOCK}, expected 1")
    if periods[0] <= 0:
        raise ReportError(f"{path}: clock {CLOCK} period {periods[0]} ns is not positive")
    return periods[0]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def worst_slack(rows, check, path):
    values = []
    for corner in CORNERS:
        if (corner, check) not in rows:
            raise ReportError(f"{path}: no {check} slack at the {corner} corner")
        value = rows[(corner, check)]
        if abs(value) >= NO_PATH_NS:
            raise ReportError(f"{path}: {check} slack at the {corner} corner is {value:g} ns, no path was timed")
        values.append(value)
    return min(values)


def figures(figures_path, route_path, sdc_path):
    rows = read_figures(figures_path)
    route = read_route(route_path)

    if ("all", "unrouted") not in rows:
        raise ReportError(f"{figures_path}: unrouted net count missing")
    unrouted = rows[("all", "unrouted")]
    if unrouted < 0 or unrouted != int(unrouted):
        raise ReportError(f"{figures_path}: unrouted net count {unrouted:g} is not a count")

    values = {
        "setup_slack_ns": worst_slack(rows, "setup", figures_path),
        "hold_slack_ns": worst_slack(rows, "hold", figures_path),
        "route_violations": sum(route.values()) + int(unrouted),
        "clock_mhz": 1000.0 / read_clock_period(sdc_path),
    }

    notes = [f"{corner} corner: setup slack {rows[(corner, 'setup')]:.4f} ns, "
             f"hold slack {rows[(corner, 'hold')]:.4f} ns" for corner in CORNERS]
    notes.append(f"routing: {route[ROUTE_KEYS[0]]} detailed-route DRC violations, "
                 f"{route[ROUTE_KEYS[1]]} antenna-violating nets, {int(unrouted)} unrouted nets")
    return values, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a stock-flow run of the counter.")
    parser.add_argument("--figures", required=True, help="per-corner slack report of the final stage")
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route stage")
    parser.add_argument("--sdc", required=True, help="constraints written by the final stage")
    arguments = parser.parse_args(argv)

    try:
        values, notes = figures(arguments.figures, arguments.route, arguments.sdc)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note, file=sys.stderr)

    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    print(f"clock_mhz = {values['clock_mhz']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
