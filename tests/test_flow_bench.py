import sys

import pytest
from conftest import ROOT

sys.path.insert(0, str(ROOT / "bench"))

import flow  # noqa: E402

CASES = ROOT / "tests/cases/flow"
DRC = (CASES / "5_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "5_2_route.log").read_text()
SLACK = (CASES / "6_corner_slack.rpt").read_text()


def test_violations_from_the_report_and_its_log():
    assert flow.route_violations(DRC, ROUTE_LOG) == 2
    assert flow.route_violations("", ROUTE_LOG.replace("= 2.", "= 0.")) == 0


@pytest.mark.parametrize("drc, log", [
    (DRC, ROUTE_LOG.replace("= 2.", "= 0.")),  # an empty-looking log over a full report
    ("", ROUTE_LOG),  # a lost report
    (DRC, "[INFO DRT-0198] Complete detail routing.\n"),
])
def test_violation_counts_that_disagree_fail(drc, log):
    with pytest.raises(flow.ReportError):
        flow.route_violations(drc, log)


def test_corner_slack():
    slack = flow.corner_slack(SLACK)
    assert slack == {("slow", "setup"): 24.9945, ("slow", "hold"): 0.3784,
                     ("fast", "setup"): 25.0086, ("fast", "hold"): 0.159}
    assert flow.corner_slack(SLACK.replace("slow hold 0.3784", "slow hold -0.3784"))[("slow", "hold")] == -0.3784


@pytest.mark.parametrize("garbled", [
    SLACK.replace("fast hold 0.1590\n", ""),
    SLACK + "fast hold 0.1590\n",
    SLACK.replace("0.1590", "INF"),
    SLACK.replace("0.1590", "1e+30"),
    SLACK.replace("0.1590", "100000000000.0000"),
    SLACK.replace("slow setup", "typ setup"),
    SLACK + "\n",
    "",
])
def test_garbled_corner_report_fails(garbled):
    with pytest.raises(flow.ReportError):
        flow.corner_slack(garbled)


@pytest.mark.parametrize("slow_hold, fast_hold", [(0.3784, 0.1590), (0.1590, 0.3784)])
def test_worst_corner_matches_the_flow_metrics_either_way(slow_hold, fast_hold):
    slack = {("slow", "setup"): 24.9945, ("slow", "hold"): slow_hold,
             ("fast", "setup"): 25.0086, ("fast", "hold"): fast_hold}
    flow.agrees_with_metrics(slack, {"finish__timing__setup__ws": 24.9945, "finish__timing__hold__ws": 0.15904})
    with pytest.raises(flow.ReportError):
        flow.agrees_with_metrics(slack, {"finish__timing__setup__ws": 24.9945, "finish__timing__hold__ws": 0.3784})
    with pytest.raises(flow.ReportError):
        flow.agrees_with_metrics(slack, {"finish__timing__setup__ws": 24.9945})
