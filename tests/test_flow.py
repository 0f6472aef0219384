import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import figures  # noqa: E402

SLOW_LOG = """
check_setup -verbose
setup_slack_slow_ns = 3.214
hold_slack_slow_ns = 0.187
setup_endpoints_failing_slow = 0
hold_endpoints_failing_slow = 0
derate_pct = 5.0
"""


def report(count):
    return "".join(f"  violation type: Short\n    srcs: net{i}\n" for i in range(count))


def test_route_agrees_with_report():
    assert figures.route_violations(json.dumps({figures.ROUTE_KEY: 2}), report(2)) == 2
    assert figures.route_violations(json.dumps({figures.ROUTE_KEY: 0}), "") == 0


def test_route_disagreement_fails():
    with pytest.raises(ValueError):
        figures.route_violations(json.dumps({figures.ROUTE_KEY: 0}), report(3))


def test_route_missing_key_fails():
    with pytest.raises(ValueError):
        figures.route_violations(json.dumps({"other": 0}), "")
    with pytest.raises(json.JSONDecodeError):
        figures.route_violations("not json", "")


def test_timing_reads_signs_and_derate():
    result = figures.timing("slow", SLOW_LOG.replace("0.187", "-0.187"))
    assert result["setup_slack_slow_ns"] == pytest.approx(3.214)
    assert result["hold_slack_slow_ns"] == pytest.approx(-0.187)
    assert result["derate_pct"] == pytest.approx(5.0)


def test_timing_takes_only_its_corner():
    with pytest.raises(ValueError):
        figures.timing("fast", SLOW_LOG)


def test_timing_missing_or_untimed_fails():
    with pytest.raises(ValueError):
        figures.timing("slow", SLOW_LOG.replace("hold_slack_slow_ns = 0.187\n", ""))
    with pytest.raises(ValueError):
        figures.timing("slow", SLOW_LOG.replace("3.214", "1e+30"))
    with pytest.raises(ValueError):
        figures.timing("slow", SLOW_LOG.replace("derate_pct = 5.0\n", ""))
    with pytest.raises(ValueError):
        figures.timing("slow", SLOW_LOG + "setup_slack_slow_ns = 2.0\n")


def test_timing_unconstrained_fails():
    with pytest.raises(ValueError):
        figures.timing("slow", "Warning: There is 1 unconstrained endpoint.\n" + SLOW_LOG)
