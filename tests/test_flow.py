from pathlib import Path

import pytest

from bogstripshaper.flow import FlowError, cell_count, corner_slacks, route_violations

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def corners():
    return (CASES / "flow_corners.rpt").read_text()


@pytest.fixture
def route():
    return (CASES / "flow_route.log").read_text()


def test_known_corner_report(corners):
    slacks = corner_slacks(corners)
    assert slacks[("slow", "setup")] == pytest.approx(76.1897)
    assert slacks[("slow", "hold")] == pytest.approx(0.0881)
    assert slacks[("fast", "setup")] == pytest.approx(78.6698)
    assert slacks[("fast", "hold")] == pytest.approx(0.0928)
    assert cell_count(corners) == (271, 40)


def test_known_route_log_takes_the_last_iteration(route):
    assert route_violations(route) == (0, 0)


def test_violated_slack_is_read(corners):
    slacks = corner_slacks(corners.replace("0.0928   slack (MET)", "-0.0312   slack (VIOLATED)"))
    assert slacks[("fast", "hold")] == pytest.approx(-0.0312)


def test_cut_corner_report_fails(corners):
    lines = corners.splitlines()
    for keep in (len(lines) - 3, len(lines) // 2, 10):
        with pytest.raises(FlowError):
            corner_slacks("\n".join(lines[:keep]))


def test_garbled_corner_report_fails(corners):
    with pytest.raises(FlowError):
        corner_slacks(corners.replace("0.0881   slack (MET)", "0.08#1   slack (MET)"))
    with pytest.raises(FlowError):
        corner_slacks(corners.replace("== corner fast hold", "== corner fats hold"))
    with pytest.raises(FlowError):
        corner_slacks("No paths found.\n\n== end\n")
    with pytest.raises(FlowError):
        cell_count(corners.replace("registers 40", "registers"))


def test_section_without_paths_fails(corners):
    head, _, _ = corners.partition("== corner fast hold")
    with pytest.raises(FlowError):
        corner_slacks(head + "== corner fast hold\nNo paths found.\n\n== end\n")


def test_cut_or_garbled_route_log_fails(route):
    lines = route.splitlines()
    with pytest.raises(FlowError):
        route_violations("\n".join(lines[:-10]))
    with pytest.raises(FlowError):
        route_violations(route.replace("[INFO ANT-0002]", "[INFO ANT-0O02]"))
    with pytest.raises(FlowError):
        route_violations(route.replace("Number of violations", "Number of viols"))
