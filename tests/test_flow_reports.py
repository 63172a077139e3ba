"""Tests of the flow figures read from OpenSTA reports and the detailed router's log."""

from pathlib import Path

import pytest

from corbit.flow_reports import ReportError, route_violations, worst_slack

CASES = Path(__file__).parent / "cases" / "flow"


def test_setup_and_hold_slack_of_a_flow_report():
    assert worst_slack(CASES / "sta_slow.rpt", "max") == pytest.approx(13.8859, abs=1e-9)
    assert worst_slack(CASES / "sta_slow.rpt", "min") == pytest.approx(0.7191, abs=1e-9)


def test_negative_slack_keeps_its_sign():
    assert worst_slack(CASES / "sta_negative.rpt", "max") == pytest.approx(-0.4210, abs=1e-9)
    assert worst_slack(CASES / "sta_negative.rpt", "min") == pytest.approx(-0.0525, abs=1e-9)


@pytest.mark.parametrize("name", [
    "sta_no_slack.rpt",          # no figure
    "sta_garbled.rpt",           # 13.8.59
    "sta_infinite.rpt",          # no constrained path
    "sta_repeated.rpt",          # two figures for one check
    "sta_unannotated.rpt",       # drivers without parasitics
    "sta_no_annotation.rpt",     # annotation never reported
    "sta_unconstrained.rpt",     # check_setup found ports without delays
    "absent.rpt",
])
def test_bad_timing_reports_are_refused(name):
    with pytest.raises(ReportError):
        worst_slack(CASES / name, "max")


def test_empty_timing_report_is_refused(tmp_path):
    (tmp_path / "empty.rpt").write_text("")
    with pytest.raises(ReportError):
        worst_slack(tmp_path / "empty.rpt", "min")


def test_unknown_check_is_refused():
    with pytest.raises(ValueError):
        worst_slack(CASES / "sta_slow.rpt", "setup")


@pytest.mark.parametrize("log, report, count", [
    ("route_clean.log", "route_clean.rpt", 0),
    ("route_falling.log", "route_falling.rpt", 3),   # 12, 5, then 3
    ("route_rising.log", "route_rising.rpt", 2),     # 0, then 2 after a second pass
])
def test_route_violations_of_the_last_iteration(log, report, count):
    assert route_violations(CASES / log, CASES / report) == count


def test_clean_route_with_an_empty_drc_report(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("")
    assert route_violations(CASES / "route_clean.log", tmp_path / "route_drc.rpt") == 0


@pytest.mark.parametrize("log, report", [
    ("route_clean.log", "route_falling.rpt"),        # the log and the report disagree
    ("route_falling.log", "route_clean.rpt"),
    ("route_no_count.log", "route_clean.rpt"),
    ("route_garbled.log", "route_clean.rpt"),
    ("absent.log", "route_clean.rpt"),
    ("route_clean.log", "absent.rpt"),
])
def test_bad_route_reports_are_refused(log, report):
    with pytest.raises(ReportError):
        route_violations(CASES / log, CASES / report)
