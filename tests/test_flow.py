import os
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "benches"))
import flow  # noqa: E402
from waves import MeasurementError  # noqa: E402

ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 14 violations.
[INFO DRT-0199]   Number of violations = 14.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
"""


def slack_lines(setup_slow, hold_slow, setup_fast, hold_fast):
    return (f"slack setup slow {setup_slow}\nStartpoint: count[1]\nslack hold slow {hold_slow}\n"
            f"slack setup fast {setup_fast}\nslack hold fast {hold_fast}\n")


def test_worst_of_each_check():
    result = flow.slacks(slack_lines("18.8273", "0.7603", "20.0202", "0.1009"))
    assert result == {"setup_slack_ns": pytest.approx(18.8273), "hold_slack_ns": pytest.approx(0.1009)}


@pytest.mark.parametrize("slow, fast", [("-0.2500", "0.3000"), ("0.3000", "-0.2500")])
def test_worst_corner_in_either_order(slow, fast):
    result = flow.slacks(slack_lines(slow, slow, fast, fast))
    assert result["setup_slack_ns"] == pytest.approx(-0.25)
    assert result["hold_slack_ns"] == pytest.approx(-0.25)


@pytest.mark.parametrize("text", [
    "",
    slack_lines("1", "1", "1", "1").replace("slack hold fast 1\n", ""),
    slack_lines("1", "1", "none", "1"),
    slack_lines("1", "INF", "1", "1"),
    slack_lines("1", "nan", "1", "1"),
    slack_lines("1", "1", "1", "1") + "slack setup slow 2\n",
    slack_lines("1", "1", "1", "1").replace("fast", "typical"),
])
def test_garbled_slack_fails(text):
    with pytest.raises(MeasurementError):
        flow.slacks(text)


def test_last_count_of_the_router():
    with open(os.path.join(CASES, "route_drc.rpt")) as handle:
        assert flow.route_violations(ROUTE_LOG, handle.read()) == 2


def test_clean_route():
    assert flow.route_violations(ROUTE_LOG.replace("= 2.", "= 0."), "") == 0


@pytest.mark.parametrize("log, report", [
    (ROUTE_LOG, ""),
    ("[INFO DRT-0195] Start 0th optimization iteration.\n", ""),
    (ROUTE_LOG.replace("= 2.", "= 0."), "violation type: Short\n"),
])
def test_route_mismatch_or_missing_count_fails(log, report):
    with pytest.raises(MeasurementError):
        flow.route_violations(log, report)


def test_flow_variables():
    text = "SLOW_LIB_FILES: /lib/ss.lib\nFAST_LIB_FILES: /lib/ff.lib\n"
    assert flow.variables(text, flow.LIBERTY) == {"SLOW_LIB_FILES": "/lib/ss.lib", "FAST_LIB_FILES": "/lib/ff.lib"}


@pytest.mark.parametrize("text", ["SLOW_LIB_FILES: /lib/ss.lib\n", "SLOW_LIB_FILES: /lib/ss.lib\nFAST_LIB_FILES: \n", ""])
def test_missing_flow_variable_fails(text):
    with pytest.raises(MeasurementError):
        flow.variables(text, flow.LIBERTY)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flow.read(str(tmp_path / "5_route_drc.rpt"))
