"""Report parsing of the flow bench."""
from pathlib import Path

import pytest

from benches.flow_bench import FlowReportError, parse_route, parse_sta, summary

CASES = Path(__file__).parent / "cases" / "flow"


def sta_text():
    return (CASES / "sta_clean.txt").read_text()


def test_sta_known_answer():
    figures = parse_sta(sta_text())
    print(f"parsed {figures}")
    assert figures["setup_slack_ns_slow"] == pytest.approx(19.3598)
    assert figures["hold_slack_ns_fast"] == pytest.approx(0.1119)
    assert figures["antenna_nets"] == 0
    assert figures["cells"] == 628
    assert figures["area_um2"] == pytest.approx(8750.9)


def test_sta_antenna_count():
    text = sta_text().replace("Found 0 net violations", "Found 3 net violations")
    assert parse_sta(text)["antenna_nets"] == 3


@pytest.mark.parametrize("line", ["hold_slack_ns_fast = 0.1119", "[INFO ANT-0002] Found 0 net violations.",
                                  "cells = 628"])
def test_sta_missing_line_fails(line):
    text = sta_text().replace(line, "")
    with pytest.raises(FlowReportError):
        parse_sta(text)


@pytest.mark.parametrize("value", ["INF", "nan", "0.11ns", ""])
def test_sta_garbled_value_fails(value):
    text = sta_text().replace("hold_slack_ns_fast = 0.1119", f"hold_slack_ns_fast = {value}")
    with pytest.raises(FlowReportError):
        parse_sta(text)


def test_sta_twice_fails():
    with pytest.raises(FlowReportError):
        parse_sta(sta_text() + "setup_slack_ns_slow = 5.0\n")


def test_sta_empty_fails():
    with pytest.raises(FlowReportError):
        parse_sta("")


def corner_figures(setup_slow, setup_fast, hold_slow, hold_fast):
    return {"setup_slack_ns_slow": setup_slow, "setup_slack_ns_fast": setup_fast,
            "hold_slack_ns_slow": hold_slow, "hold_slack_ns_fast": hold_fast,
            "antenna_nets": 1, "antenna_pins": 2, "cells": 10, "area_um2": 100.0}


@pytest.mark.parametrize("slow, fast", [(3.0, -0.5), (-0.5, 3.0)])
def test_summary_takes_worst_corner(slow, fast):
    figures = summary(corner_figures(slow, fast, fast, slow), 2)
    assert figures["setup_slack_ns"] == -0.5
    assert figures["hold_slack_ns"] == -0.5
    assert figures["violations"] == 3


def test_route_known_answer():
    assert parse_route((CASES / "route_clean.log").read_text(), "") == 0
    assert parse_route((CASES / "route_short.log").read_text(), (CASES / "route_short.rpt").read_text()) == 2


def test_route_report_contradicts_log():
    with pytest.raises(FlowReportError):
        parse_route((CASES / "route_clean.log").read_text(), (CASES / "route_short.rpt").read_text())
    with pytest.raises(FlowReportError):
        parse_route((CASES / "route_short.log").read_text(), "")


def test_route_without_count_fails():
    with pytest.raises(FlowReportError):
        parse_route("[INFO DRT-0198] Complete detail routing.\n", "")
