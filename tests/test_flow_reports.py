"""Tests of the flow figures read from OpenSTA reports and the detailed router's log."""

from pathlib import Path

import pytest

from corbit.flow_reports import (ReportError, corner_slack, route_violations, timing_figures,
                                 violators, worst_slack)

CASES = Path(__file__).parent / "cases" / "flow"


# Reports of one flow run: setup is worse at slow (13.8859 against 14.6824 ns) and hold at
# fast (0.2135 against 0.7191 ns).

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


# Both corners

def test_clean_reports_of_a_flow_run():
    assert corner_slack(CASES / "sta_slow.rpt") == pytest.approx((13.8859, 0.7191), abs=1e-9)
    assert corner_slack(CASES / "sta_fast.rpt") == pytest.approx((14.6824, 0.2135), abs=1e-9)
    assert violators(CASES / "sta_slow.rpt") == []


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ("sta_slow.rpt", "sta_fast.rpt", 13.8859, 0.2135),
    ("sta_slow.rpt", "sta_fast_setup_worse.rpt", 12.5, 0.2135),
    ("sta_slow_hold_worse.rpt", "sta_fast.rpt", 13.8859, 0.1),
])
@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_worst_slack_over_the_corners(slow, fast, setup, hold, order):
    reports = {"slow": CASES / slow, "fast": CASES / fast}
    if order == "fast first":
        reports = dict(reversed(reports.items()))
    figures = dict(timing_figures(reports))
    assert figures["setup_slack_ns"] == pytest.approx(setup, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(hold, abs=1e-9)
    assert figures["setup_slack_slow_ns"] == pytest.approx(corner_slack(CASES / slow)[0])
    assert figures["hold_slack_fast_ns"] == pytest.approx(corner_slack(CASES / fast)[1])


def test_no_timing_report_is_refused():
    with pytest.raises(ReportError):
        timing_figures({})


# Each report below is the routed block timed with one constraint tightened, as OpenSTA wrote it.
@pytest.mark.parametrize("kind, line", [
    ("max_slew", "input4/A                                0.0500    1.0002   -0.9502 (VIOLATED)"),
    ("max_capacitance", "place16/X                               0.0020    0.0658   -0.0638 (VIOLATED)"),
    ("max_fanout", "place16/X                                 2     16    -14 (VIOLATED)"),
    ("max_delay", "tck                                    -2.9059"),
    ("min_delay", "tck                                    -2.9156"),
    ("recovery", "asynchronous                          -15.4111"),
    ("removal", "asynchronous                           -5.4940"),
    ("min_pulse_width", "frame_code[1]$_DFFE_PN0P_/CLK (low)    30.0000   24.7287   -5.2713 (VIOLATED)"),
])
def test_each_kind_of_violator_fails(kind, line):
    path = CASES / f"sta_violated_{kind}.rpt"
    assert line in violators(path)
    with pytest.raises(ReportError, match="violator lines"):
        corner_slack(path)
    with pytest.raises(ReportError):
        timing_figures({"slow": path, "fast": CASES / "sta_fast.rpt"})


def test_slew_violation_after_the_section_fails():
    with pytest.raises(ReportError, match="VIOLATED"):
        corner_slack(CASES / "sta_appended_slew.rpt")


@pytest.mark.parametrize("name, words", [
    ("sta_no_violators.rpt", "0 starts and 0 ends"),
    ("sta_cut_violators.rpt", "1 starts and 0 ends"),
    ("sta_twice_violators.rpt", "2 starts and 2 ends"),
    ("sta_empty_violators.rpt", "no path table"),
    ("sta_unread_violators.rpt", "No paths fuond"),
    ("absent.rpt", "missing"),
])
def test_bad_violator_section_fails(name, words):
    with pytest.raises(ReportError, match=words):
        corner_slack(CASES / name)
