"""Figures of the controller's flow"""
import argparse
import math
import re
import sys


class FigureError(Exception):
    """A report is missing, garbled or disagrees with itself."""


def drc_violations(report, route_log):
    """Violations left by the detailed router: its report's entries, checked against its log."""
    if "Complete detail routing" not in route_log:
        raise FigureError("the route log does not reach the end of detailed routing")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise FigureError("the route log gives no violation count")
    entries = len(re.findall(r"^violation type:", report, re.M))
    if entries != int(counts[-1]):
        raise FigureError(f"the route log counts {counts[-1]} violations, its report lists {entries}")
    return entries


def antenna_violations(log):
    """Nets that break the antenna rule, from check_antennas (ANT-0002), its pin count beside."""
    nets = re.findall(r"Found (\d+) net violations", log)
    pins = re.findall(r"Found (\d+) pin violations", log)
    if len(nets) != 1 or len(pins) != 1:
        raise FigureError("expected one antenna check in the log")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise FigureError("antenna nets and pins disagree")
    return int(nets[0])


def worst_slacks(log):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min."""
    found = []
    for side in ("max", "min"):
        values = re.findall(rf"^worst slack {side} (\S+)$", log, re.M)
        if len(values) != 1:
            raise FigureError(f"expected one 'worst slack {side}' line, found {len(values)}")
        try:
            value = float(values[0])
        except ValueError:
            raise FigureError(f"worst slack {side} is not a number: {values[0]}") from None
        # INF means nothing was timed
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FigureError(f"worst slack {side} reads {values[0]}: no constrained path")
        found.append(value)
    return tuple(found)


def figures(drc_report, route_log, corners):
    """Every figure, from the texts; corners is a list of (name, log text)."""
    if len(corners) < 2:
        raise FigureError("need the slow and the fast corner")
    drc = drc_violations(drc_report, route_log)
    antennas = max(antenna_violations(text) for _, text in corners)
    result = {"drc_violations": drc, "antenna_violations": antennas,
              "violations": drc + antennas}
    setups, holds = [], []
    for name, text in corners:
        setup, hold = worst_slacks(text)
        result[f"setup_slack_{name}_ns"] = setup
        result[f"hold_slack_{name}_ns"] = hold
        setups.append(setup)
        holds.append(hold)
    result["setup_slack_ns"] = min(setups)
    result["hold_slack_ns"] = min(holds)
    return result


def read(path):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc-report", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed routing step's log")
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=LOG",
                        help="one corner's log from corner.tcl; give slow and fast")
    args = parser.parse_args(argv)
    try:
        corners = []
        for item in args.corner:
            name, _, path = item.partition("=")
            if not name or not path:
                raise FigureError(f"--corner wants NAME=LOG, got {item}")
            corners.append((name, read(path)))
        result = figures(read(args.drc_report), read(args.route_log), corners)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
