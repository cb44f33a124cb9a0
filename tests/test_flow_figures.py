# Known-answer tests of the flow figures

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
FIGURES = os.path.join(ROOT, "python", "flow_figures.py")


def run(route="flow_route_drc.rpt", route_log="flow_route_two.log",
        setup="flow_timing_slow.rpt", hold="flow_timing_fast.rpt"):
    command = [sys.executable, FIGURES,
               "--route", os.path.join(CASES, route), "--route-log", os.path.join(CASES, route_log),
               "--setup", os.path.join(CASES, setup), "--hold", os.path.join(CASES, hold)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def printed(**cases):
    result = run(**cases)
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


def refused(**cases):
    result = run(**cases)
    assert result.returncode != 0
    assert result.stdout == ""
    return result.stderr


# figures of a routed run


def test_prints_three_figures():
    result = run()
    assert result.stdout.splitlines() == [
        "route_violations = 2",
        "setup_slack_ns = 30.005",
        "hold_slack_ns = 0.243",
    ]


def test_setup_from_slow_and_hold_from_fast():
    figures = printed()
    assert figures["setup_slack_ns"] == pytest.approx(30.005)
    assert figures["hold_slack_ns"] == pytest.approx(0.243)


def test_clean_route_has_no_violations():
    figures = printed(route="empty.txt", route_log="flow_route_clean.log")
    assert figures["route_violations"] == 0


def test_negative_slack_is_printed():
    figures = printed(setup="flow_timing_negative.rpt", hold="flow_timing_negative.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(-1.341)
    assert figures["hold_slack_ns"] == pytest.approx(-0.052)


# reports that must give no figure


def test_missing_report():
    assert "no such report" in refused(hold="flow_timing_missing.rpt")


def test_cut_off_timing_report():
    assert "expected one 'worst slack min' line" in refused(hold="flow_timing_cut_off.rpt")


def test_garbled_slack():
    assert "not a number" in refused(hold="flow_timing_garbled.rpt")


def test_unconstrained_design():
    assert "no constrained path" in refused(setup="flow_timing_unconstrained.rpt")


def test_cut_off_drc_report():
    assert "cut off" in refused(route="flow_route_drc_cut_off.rpt")


def test_drc_report_that_is_not_one():
    assert "unexpected line" in refused(route="flow_timing_slow.rpt")


def test_empty_drc_report_after_a_route_with_violations():
    assert "last count" in refused(route="empty.txt", route_log="flow_route_two.log")


def test_route_log_without_count():
    assert "no violation count" in refused(route_log="empty.txt")
