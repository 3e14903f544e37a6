import os

import pytest

from andonreset.sarflow import FlowError, corner_slack, route_violations, worst_slack

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# reports of the detailed router on por_trim_sar: the full run, and the same run stopped after one iteration
def test_route_clean():
    assert route_violations(case("route_drc_clean.rpt"), case("route_clean.json")) == 0


def test_route_two_violations():
    assert route_violations(case("route_drc_two.rpt"), case("route_two.json")) == 2


@pytest.mark.parametrize("report", ["route_drc_garbled.rpt", "route_drc_cut.rpt", "no_such_report.rpt"])
def test_route_bad_report(report):
    with pytest.raises(FlowError):
        route_violations(case(report), case("route_two.json"))


def test_route_metric_disagrees():
    with pytest.raises(FlowError):
        route_violations(case("route_drc_clean.rpt"), case("route_two.json"))


@pytest.mark.parametrize("metrics", ["no_such_metrics.json", "route_drc_two.rpt", "sta_slow.log"])
def test_route_bad_metrics(metrics):
    with pytest.raises(FlowError):
        route_violations(case("route_drc_clean.rpt"), case(metrics))


def test_corner_slack_known():
    assert corner_slack(case("sta_slow.log"), "slow", "setup_slack_ns") == pytest.approx(797.3024)
    assert corner_slack(case("sta_fast.log"), "fast", "hold_slack_ns") == pytest.approx(0.1591)


@pytest.mark.parametrize("log, corner, figure", [
    ("sta_garbled.log", "slow", "setup_slack_ns"),
    ("sta_garbled.log", "slow", "hold_slack_ns"),
    ("sta_unconstrained.log", "fast", "setup_slack_ns"),
    ("sta_slow.log", "fast", "setup_slack_ns"),
    ("no_such_log.log", "slow", "hold_slack_ns"),
])
def test_corner_slack_bad(log, corner, figure):
    with pytest.raises(FlowError):
        corner_slack(case(log), corner, figure)


def logs(slow, fast):
    return {"slow": case(slow), "fast": case(fast)}


def test_worst_known():
    # setup is worst at the slow corner, hold at the fast one
    assert worst_slack(logs("sta_slow.log", "sta_fast.log"), "setup_slack_ns") == pytest.approx(797.3024)
    assert worst_slack(logs("sta_slow.log", "sta_fast.log"), "hold_slack_ns") == pytest.approx(0.1591)


def test_worst_swapped():
    # the other way round: setup worst at the fast corner, hold at the slow one
    assert worst_slack(logs("sta_swap_slow.log", "sta_swap_fast.log"), "setup_slack_ns") == pytest.approx(9.25)
    assert worst_slack(logs("sta_swap_slow.log", "sta_swap_fast.log"), "hold_slack_ns") == pytest.approx(0.03)


def test_worst_needs_both_corners():
    with pytest.raises(FlowError):
        worst_slack({"slow": case("sta_slow.log")}, "setup_slack_ns")
    with pytest.raises(FlowError):
        worst_slack(logs("sta_slow.log", "no_such_log.log"), "setup_slack_ns")
