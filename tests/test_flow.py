import pytest

from festrimclock import flow
from festrimclock.flow import FlowError


def section(corner, check, *slacks):
    lines = [f"== corner {corner} {check}"]
    for slack in slacks:
        lines += [f"Corner: {corner}", "", f"           {slack:.4f}   slack ({'MET' if slack >= 0 else 'VIOLATED'})", ""]
    return "\n".join(lines) + "\n"


REPORT = section("slow", "setup", 125.2, 122.5) + section("slow", "hold", 0.33, 0.9) + section("fast", "setup", 124.7) + section(
    "fast", "hold", 0.2, -0.05)


def test_the_worst_slack_of_each_section_is_taken():
    assert flow.corner_slack(REPORT) == {
        "setup_slack_slow_ns": 122.5,
        "hold_slack_slow_ns": 0.33,
        "setup_slack_fast_ns": 124.7,
        "hold_slack_fast_ns": -0.05,
    }


def test_a_missing_corner_section_fails():
    with pytest.raises(FlowError):
        flow.corner_slack(REPORT.replace("== corner fast hold", "== corner typical hold"))


def test_a_section_without_slack_fails():
    with pytest.raises(FlowError):
        flow.corner_slack(REPORT.replace(section("fast", "setup", 124.7), "== corner fast setup\nCorner: fast\nNo paths found.\n"))


def test_a_section_of_another_corner_fails():
    with pytest.raises(FlowError):
        flow.corner_slack(REPORT.replace("Corner: slow", "Corner: fast"))


DRC = """violation type: Short
    srcs: net1 net2
    bbox = ( 10.1, 12.0 ) - ( 10.3, 12.2 ) on Layer met1
violation type: Metal Spacing
    srcs: net3
    bbox = ( 20.1, 2.0 ) - ( 20.3, 2.2 ) on Layer met2
"""


def test_violations_are_counted_from_the_report():
    log = "[INFO DRT-0199]   Number of violations = 9.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert flow.route_violations(DRC, log) == 2
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_a_report_that_disagrees_with_the_log_fails():
    with pytest.raises(FlowError):
        flow.route_violations("", "[INFO DRT-0199]   Number of violations = 2.\n")
    with pytest.raises(FlowError):
        flow.route_violations("", "detailed routing did not finish\n")
