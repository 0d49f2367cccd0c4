"""Figures of the ew_cal flow, read from its reports."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DRC_KEY = "detailedroute__route__drc_errors"
ANTENNA_KEY = "detailedroute__antenna__violating__nets"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def number(text, path, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{path}: {what} is not a number: {text!r}") from error
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {text}, so no path is constrained")
    return value


def single_match(text, pattern, path, what):
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise ReportError(f"{path}: expected one {what} line, found {len(matches)}")
    return matches[0]


def worst_slack(path):
    """Worse of the setup and hold slack (ns) in one corner's report."""
    text = read_text(path)
    setup = single_match(text, r"^worst slack max (\S+)\s*$", path, "'worst slack max'")
    hold = single_match(text, r"^worst slack min (\S+)\s*$", path, "'worst slack min'")
    return min(number(setup, path, "setup slack"), number(hold, path, "hold slack"))


def design_area(path):
    """Cell area (um2) from report_design_area."""
    text = read_text(path)
    area = single_match(text, r"^Design area (\S+) um?\^2 ", path, "'Design area'")
    return number(area, path, "design area")


def total_power(path):
    """Total power (uW) from the Total row of report_power, which is in watts."""
    text = read_text(path)
    if "(Watts)" not in text:
        raise ReportError(f"{path}: no power table in watts")
    row = single_match(text, r"^Total((?:\s+\S+){4})\s+\S+%\s*$", path, "power 'Total'")
    watts = number(row.split()[3], path, "total power")
    if watts < 0:
        raise ReportError(f"{path}: negative total power {watts}")
    return watts * 1e6


def route_violations(log_path, drc_report_path):
    """Routing DRC errors plus antenna-violating nets after detailed routing."""
    try:
        metrics = json.loads(read_text(log_path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{log_path}: not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise ReportError(f"{log_path}: not a table of metrics")

    counts = []
    for key in (DRC_KEY, ANTENNA_KEY):
        if key not in metrics:
            raise ReportError(f"{log_path}: no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{log_path}: {key} is {value!r}, not a count")
        counts.append(value)

    # The DRC report is empty exactly when the router found nothing, so a mismatch means a stale or cut file
    drc_listed = bool(read_text(drc_report_path).strip())
    if drc_listed != (counts[0] > 0):
        raise ReportError(f"{drc_report_path} does not agree with {DRC_KEY} = {counts[0]} in {log_path}")
    return sum(counts)


def figures(slow, fast, typical, route_log, drc_report):
    return {
        "slack_slow": f"{worst_slack(slow):.4f}",
        "slack_fast": f"{worst_slack(fast):.4f}",
        "violations": str(route_violations(route_log, drc_report)),
        "area_um2": f"{design_area(typical):.6g}",
        "power_uw": f"{total_power(typical):.4g}",
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--slow", required=True, help="report of the slow-corner session")
    parser.add_argument("--fast", required=True, help="report of the fast-corner session")
    parser.add_argument("--typical", required=True, help="report of the typical session (area, power)")
    parser.add_argument("--route-log", required=True, help="5_2_route.json")
    parser.add_argument("--drc-report", required=True, help="5_route_drc.rpt")
    args = parser.parse_args(argv)

    try:
        values = figures(args.slow, args.fast, args.typical, args.route_log, args.drc_report)
    except ReportError as error:
        print(f"read_reports: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
