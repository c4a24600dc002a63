"""Figures of the trim logic's flow: violations after detailed routing and the worst slack at each corner."""

import argparse
import json
import math
import re
import sys

ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
EARLY_DERATE = 0.95
LATE_DERATE = 1.05
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    """A flow report that is missing, garbled or incomplete."""


def route_violations(text):
    """Routing and antenna violations left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics do not read: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError("route metrics are not a table")
    total = 0
    for key in ROUTE_METRICS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"route metric {key} is {value!r}")
        total += value
    return total


def worst_slack(text, check):
    """Worst slack in ns of one check, max (setup, recovery, outputs) or min (hold, removal)."""
    pattern = rf"^worst slack {check} (\S+)\s*$"
    values = re.findall(pattern, text, flags=re.MULTILINE)
    if len(values) != 1:
        raise ReportError(f"expected one 'worst slack {check}' line, found {len(values)}")
    if not re.fullmatch(NUMBER, values[0]):
        raise ReportError(f"worst slack {check} is {values[0]!r}, not a number")
    value = float(values[0])
    if not math.isfinite(value):
        raise ReportError(f"worst slack {check} is {value}")
    return value


def corner_slack(text):
    """The worse of the setup and hold slack at one corner."""
    return min(worst_slack(text, "max"), worst_slack(text, "min"))


def rule_violations(text):
    """Slew, capacitance, fanout, pulse-width and period violators listed by the timing step."""
    match = re.search(r"^design rule checks\n(.*?)^end of design rule checks$", text, flags=re.MULTILINE | re.DOTALL)
    if not match:
        raise ReportError("no design rule section")
    return len(re.findall(r"\(VIOLATED\)", match.group(1)))


def design_size(text):
    """Standard cells other than fill, and their area in um2, from the timing step's reports."""
    areas = re.findall(rf"^Design area ({NUMBER}) um\^2 ", text, flags=re.MULTILINE)
    totals = re.findall(r"^\s+Total\s+(\d+)\s", text, flags=re.MULTILINE)
    fills = re.findall(r"^\s+Fill cell\s+(\d+)\s", text, flags=re.MULTILINE)
    if len(areas) != 1 or len(totals) != 1 or len(fills) > 1:
        raise ReportError("no single design area and cell count")
    cells = int(totals[0]) - (int(fills[0]) if fills else 0)
    if cells <= 0:
        raise ReportError(f"{cells} cells")
    return cells, float(areas[0])


def check_derate(text):
    """The constraints as applied must carry the 5 % derate, early and late."""
    for kind, expected in (("early", EARLY_DERATE), ("late", LATE_DERATE)):
        values = re.findall(rf"^set_timing_derate -{kind} ({NUMBER})\s*$", text, flags=re.MULTILINE)
        if len(values) != 1 or float(values[0]) != expected:
            raise ReportError(f"{kind} derate is {values or 'missing'}, not {expected}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(route, corners):
    """Figures from the route metrics and (name, log, sdc) triples, one a corner; size from the first."""
    violations = route_violations(route)
    slacks = {}
    for name, log, sdc in corners:
        check_derate(sdc)
        violations += rule_violations(log)
        slacks[name] = corner_slack(log)
    cells, area = design_size(corners[0][1])
    result = {"violations": violations}
    result.update({f"slack_{name}_ns": slack for name, slack in slacks.items()})
    result.update({"cells": cells, "area_um2": area})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics of the detailed routing step (JSON)")
    for name in ("slow", "fast"):
        parser.add_argument(f"--{name}", required=True, help=f"timing log at the {name} corner")
        parser.add_argument(f"--{name}-sdc", required=True, help=f"constraints as applied at the {name} corner")
    args = parser.parse_args(argv)
    try:
        result = figures(
            read(args.route),
            [("slow", read(args.slow), read(args.slow_sdc)), ("fast", read(args.fast), read(args.fast_sdc))],
        )
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
