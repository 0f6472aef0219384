"""Figures of the controller's flow: routing violations and slack at each corner."""
import json
import math
import re
import sys

ROUTE_KEY = "detailedroute__route__drc_errors"
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
TIMING_FIGURES = ("setup_slack_{}_ns", "hold_slack_{}_ns", "setup_endpoints_failing_{}", "hold_endpoints_failing_{}")

UNCONSTRAINED = ("missing set_input_delay", "missing set_output_delay", "unconstrained endpoint", "unclocked")

# A worst slack this large means that no path was timed.
UNTIMED_NS = 1e6


def route_violations(metrics_text, report_text):
    """Violations left by detailed routing, from its metrics and its report.

    The two must agree. The report lists one 'violation type' line a violation
    and is empty when there is none.
    """
    metrics = json.loads(metrics_text)
    if ROUTE_KEY not in metrics:
        raise ValueError(f"route metrics have no {ROUTE_KEY}")
    count = int(metrics[ROUTE_KEY])
    listed = len(re.findall(r"^\s*violation type", report_text, flags=re.MULTILINE))
    if listed != count:
        raise ValueError(f"route metrics give {count} violations, the report lists {listed}")
    return count


def timing(corner, log_text):
    """The slack and failing endpoints that report.tcl printed for one corner."""
    for warning in UNCONSTRAINED:
        if warning in log_text:
            raise ValueError(f"check_setup: {warning}")
    figures = {}
    for template in TIMING_FIGURES:
        name = template.format(corner)
        found = re.findall(rf"^{name} = {NUMBER}\s*$", log_text, flags=re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise ValueError(f"{name} = {found[0]} is no timed path")
        figures[name] = value
    derate = re.findall(rf"^derate_pct = {NUMBER}\s*$", log_text, flags=re.MULTILINE)
    if corner == "slow":
        if len(derate) != 1:
            raise ValueError("derate_pct missing from the slow corner's log")
        figures["derate_pct"] = float(derate[0])
    return figures


def main(argv):
    if len(argv) == 4 and argv[1] == "route":
        with open(argv[2]) as metrics, open(argv[3]) as report:
            print(f"route_violations = {route_violations(metrics.read(), report.read())}")
    elif len(argv) == 4 and argv[1] == "timing":
        with open(argv[3]) as log:
            for name, value in timing(argv[2], log.read()).items():
                print(f"{name} = {value:g}")
    else:
        raise SystemExit("usage: figures.py route METRICS REPORT | timing CORNER LOG")


if __name__ == "__main__":
    main(sys.argv)
