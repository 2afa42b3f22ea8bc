# Flow sign-off figures

import math
import re
import sys
from pathlib import Path


class ReportError(ValueError):
    pass


# Count the router's DRC markers
def count_drc(report):
    found = len(re.findall(r"^violation type: ", report, re.M))
    if found == 0 and report.strip():
        raise ReportError("the DRC report has text but no violation entries")
    return found


# Count nets that break an antenna rule
def count_antenna_nets(report):
    found = len(re.findall(r"^Net[: ]", report, re.M))
    if found == 0 and report.strip():
        raise ReportError("the antenna report has text but no net entries")
    return found


# Take the last count that the route log printed
def last_count(pattern, text, what):
    found = re.findall(pattern, text, re.M)
    if not found:
        raise ReportError(f"the route log has no {what} count")
    return int(found[-1])


# Add DRC and antenna violations. An empty report counts as zero only when the route log agrees.
def violations(drc_report, antenna_report, route_log):
    drc = count_drc(drc_report)
    antenna = count_antenna_nets(antenna_report)
    logged_drc = last_count(r"Number of violations = (\d+)\.", route_log, "DRC")
    logged_antenna = last_count(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log, "antenna")
    if drc != logged_drc:
        raise ReportError(f"the DRC report lists {drc} violations and the route log {logged_drc}")
    if antenna != logged_antenna:
        raise ReportError(f"the antenna report lists {antenna} nets and the route log {logged_antenna}")
    return drc + antenna


# Read one corner's worst setup and hold slack
def corner_slacks(report):
    corners = re.findall(r"^corner (\S+)$", report, re.M)
    if len(corners) != 1:
        raise ReportError("the timing report names no single corner")
    slacks = {}
    for side in ("max", "min"):
        found = re.findall(rf"^worst slack {side} (\S+)$", report, re.M)
        if len(found) != 1:
            raise ReportError(f"corner {corners[0]} has no single worst {side} slack")
        try:
            value = float(found[0])
        except ValueError:
            raise ReportError(f"corner {corners[0]} has a worst {side} slack of {found[0]!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"corner {corners[0]} has no timed {side} path")
        slacks[side] = value
    return corners[0], slacks["max"], slacks["min"]


# Take the worst slacks over the corners
def worst_slacks(reports):
    if not reports:
        raise ReportError("no timing report")
    corners = [corner_slacks(report) for report in reports]
    names = [name for name, _, _ in corners]
    if len(set(names)) != len(names):
        raise ReportError(f"a corner is timed twice: {names}")
    setup = min(setup for _, setup, _ in corners)
    hold = min(hold for _, _, hold in corners)
    return setup, hold


# Read a report, refusing a missing one
def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def main(args):
    if len(args) < 4:
        sys.exit("usage: figures.py DRC_REPORT ANTENNA_REPORT ROUTE_LOG TIMING_REPORT...")
    try:
        count = violations(read(args[0]), read(args[1]), read(args[2]))
        setup, hold = worst_slacks([read(path) for path in args[3:]])
    except ReportError as error:
        sys.exit(f"figures: {error}")
    print(f"violations = {count}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
