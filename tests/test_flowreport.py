"""Reading the ORFS reports of tune_sar."""

import shutil

import pytest

from aarlogtune.flowreport import FlowReportError, corner_slack, figures, main, route_violations


@pytest.fixture
def cases(root):
    return root / "tests" / "cases"


def flow_run(tmp_path, cases, slow="flow_sta_slow.rpt", fast="flow_sta_fast_negative.rpt",
             log="flow_route.log", drc=None):
    """A reports and a logs folder laid out as the flow leaves them."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    shutil.copy(cases / slow, reports / "6_sta_slow.rpt")
    shutil.copy(cases / fast, reports / "6_sta_fast.rpt")
    shutil.copy(cases / log, logs / "5_2_route.log")
    if drc is None:
        (reports / "5_route_drc.rpt").write_text("")
    else:
        shutil.copy(cases / drc, reports / "5_route_drc.rpt")
    return reports, logs


# Slack

def test_slack_of_one_corner(cases):
    assert corner_slack(cases / "flow_sta_slow.rpt", "slow") == (396.3473, 0.3739)


def test_negative_slack_reads_negative(cases):
    setup, hold = corner_slack(cases / "flow_sta_fast_negative.rpt", "fast")
    assert setup == -1.25
    assert hold == -0.0312


def test_truncated_report_fails(cases):
    with pytest.raises(FlowReportError, match="not a report of the slow corner"):
        corner_slack(cases / "flow_sta_truncated.rpt", "slow")


def test_unreadable_slack_fails(cases):
    with pytest.raises(FlowReportError, match="cannot read 'worst slack min INF'"):
        corner_slack(cases / "flow_sta_garbled.rpt", "slow")


def test_report_of_the_other_corner_fails(cases):
    with pytest.raises(FlowReportError, match="fast corner"):
        corner_slack(cases / "flow_sta_slow.rpt", "fast")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowReportError, match="no such report"):
        corner_slack(tmp_path / "6_sta_slow.rpt", "slow")


# Router

def test_clean_route(tmp_path, cases):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    assert route_violations(cases / "flow_route.log", drc) == 0


def test_route_with_violations(cases):
    assert route_violations(cases / "flow_route_two.log", cases / "flow_route_drc_two.rpt") == 2


def test_truncated_route_log_fails(tmp_path, cases):
    drc = tmp_path / "5_route_drc.rpt"
    drc.write_text("")
    with pytest.raises(FlowReportError, match="did not complete"):
        route_violations(cases / "flow_route_truncated.log", drc)


def test_drc_report_that_disagrees_fails(cases):
    with pytest.raises(FlowReportError, match="lists 2 violations"):
        route_violations(cases / "flow_route.log", cases / "flow_route_drc_two.rpt")


def test_missing_drc_report_fails(tmp_path, cases):
    with pytest.raises(FlowReportError, match="no such report"):
        route_violations(cases / "flow_route.log", tmp_path / "5_route_drc.rpt")


# Whole run

def test_figures_of_a_run(tmp_path, cases):
    assert figures(*flow_run(tmp_path, cases)) == {
        "route_violations": 0,
        "setup_slack_slow_ns": 396.3473,
        "hold_slack_slow_ns": 0.3739,
        "setup_slack_fast_ns": -1.25,
        "hold_slack_fast_ns": -0.0312,
    }


def test_printed_once_each(tmp_path, cases, capsys):
    assert main([str(folder) for folder in flow_run(tmp_path, cases)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["route_violations = 0", "setup_slack_slow_ns = 396.347", "hold_slack_slow_ns = 0.3739",
                     "setup_slack_fast_ns = -1.25", "hold_slack_fast_ns = -0.0312"]


def test_swapped_corner_reports_fail(tmp_path, cases, capsys):
    folders = flow_run(tmp_path, cases, slow="flow_sta_fast_negative.rpt", fast="flow_sta_slow.rpt")
    assert main([str(folder) for folder in folders]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "not a report of the slow corner" in captured.err
