"""Tests of the flow script's readers (flow/run_flow.py)."""
import importlib.util
import json
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("run_flow", ROOT / "flow/run_flow.py")
run_flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run_flow)
Err = run_flow.FlowReportError

STA_SLOW = """OpenROAD banner
            4.869   slack (MET)
STA slow 18.6135 0.3270
STA END
"""


def test_sta_known_answer():
    assert run_flow.parse_sta(STA_SLOW, "slow") == (18.6135, 0.327)


def test_sta_negative_slack_kept_with_its_sign():
    setup, hold = run_flow.parse_sta(STA_SLOW.replace("0.3270", "-0.2100"), "slow")
    assert hold == -0.21 and setup == 18.6135


@pytest.mark.parametrize("text", [
    "",
    None,
    STA_SLOW.replace("STA END\n", ""),                     # stopped early
    STA_SLOW.replace("STA slow 18.6135 0.3270\n", ""),     # no figure
    STA_SLOW.replace("0.3270", "abc"),                     # garbled
    STA_SLOW.replace("STA slow", "STA fast"),              # the other corner's output
    STA_SLOW.replace("0.3270", "1e+30"),                   # unconstrained (infinite) slack
    STA_SLOW.replace("STA END", "STA slow 1 2\nSTA END"),  # two figures
])
def test_sta_missing_or_garbled_raises(text):
    with pytest.raises(Err):
        run_flow.parse_sta(text, "slow")


def test_worst_is_the_lower_in_both_orders():
    assert run_flow.worst_slack(18.6, 0.33) == 0.33
    assert run_flow.worst_slack(0.33, 18.6) == 0.33
    assert run_flow.worst_slack(-0.5, 0.2) == -0.5
    assert run_flow.worst_slack(0.2, -0.5) == -0.5


METRICS = json.dumps({"detailedroute__route__drc_errors__iter:0": 153,
                      "detailedroute__route__drc_errors": 0})


def test_route_violations_known_answers():
    assert run_flow.parse_route_violations(METRICS, "") == 0
    three = json.dumps({"detailedroute__route__drc_errors": 3})
    assert run_flow.parse_route_violations(three, "") == 3
    # the report's list counts too, if it is longer
    report = "violation type: Short\n  bbox\nviolation type: Metal2.Spacing\n"
    assert run_flow.parse_route_violations(METRICS, report) == 2


@pytest.mark.parametrize("metrics,report", [
    (None, ""),                                   # no metrics file
    ("{not json", ""),                            # garbled
    (json.dumps({"other": 1}), ""),               # count missing
    (json.dumps({"detailedroute__route__drc_errors": "x"}), ""),
    (METRICS, None),                              # no DRC report
])
def test_route_violations_missing_or_garbled_raises(metrics, report):
    with pytest.raises(Err):
        run_flow.parse_route_violations(metrics, report)
