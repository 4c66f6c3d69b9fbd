"""Known answers for the flow bench's report readers."""

import os
import sys

import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from cicada.flow import (FlowError, parse_check_setup, parse_drc_report, parse_route_log,  # noqa: E402
                         parse_slacks, read_text)

STA_OUTPUT = """\
check_setup begin
check_setup end
                             -1.702   slack (VIOLATED)
worst slack max -1.7016
worst slack min 0.0698
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""

DRC_REPORT = """\
violation type: Short
	srcs: net7 net9
	bbox = ( 12.1, 20.4 ) - ( 12.3, 20.6 ) on Layer met1
violation type: Metal Spacing
	srcs: net3 PIN/VPWR
	bbox = ( 30.2, 8.1 ) - ( 30.3, 8.2 ) on Layer met2
"""


# timing

def test_slacks_read():
    assert parse_slacks(STA_OUTPUT) == (-1.7016, 0.0698)


def test_missing_hold_slack_is_an_error():
    with pytest.raises(FlowError, match="no worst min slack"):
        parse_slacks(STA_OUTPUT.replace("worst slack min 0.0698\n", ""))


def test_garbled_slack_is_an_error():
    with pytest.raises(FlowError, match="unreadable"):
        parse_slacks(STA_OUTPUT.replace("0.0698", "0.0x98"))


def test_untimed_design_is_an_error():
    with pytest.raises(FlowError, match="no path was timed"):
        parse_slacks(STA_OUTPUT.replace("-1.7016", "INF"))


def test_repeated_slack_is_an_error():
    with pytest.raises(FlowError, match="twice"):
        parse_slacks(STA_OUTPUT + "worst slack max 0.5\n")


def test_empty_timing_report_is_an_error():
    with pytest.raises(FlowError):
        parse_slacks("")


def test_clean_check_setup_passes():
    parse_check_setup(STA_OUTPUT)


def test_check_setup_complaint_is_an_error():
    text = STA_OUTPUT.replace("check_setup end", "Warning: There are 2 unconstrained endpoints.\ncheck_setup end")
    with pytest.raises(FlowError, match="unconstrained endpoints"):
        parse_check_setup(text)


def test_missing_check_setup_is_an_error():
    with pytest.raises(FlowError, match="no check_setup section"):
        parse_check_setup("worst slack max 1.0\n")


# routing

def test_missing_report_is_an_error(tmp_path):
    with pytest.raises(FlowError, match="no such report"):
        read_text(tmp_path / "5_route_drc.rpt")


def test_route_log_takes_last_counts():
    assert parse_route_log(ROUTE_LOG) == (0, 0)


def test_route_log_without_antenna_check_is_an_error():
    text = "\n".join(line for line in ROUTE_LOG.splitlines() if "ANT-0002" not in line)
    with pytest.raises(FlowError, match="antenna count"):
        parse_route_log(text)


def test_route_log_without_violation_count_is_an_error():
    with pytest.raises(FlowError, match="violation count"):
        parse_route_log("[INFO ANT-0002] Found 0 net violations.\n")


def test_drc_report_counts_entries():
    assert parse_drc_report(DRC_REPORT) == 2


def test_empty_drc_report_is_clean():
    assert parse_drc_report("") == 0


def test_garbled_drc_report_is_an_error():
    with pytest.raises(FlowError, match="no violation entries"):
        parse_drc_report("Short on met1 between net7 and net9\n")
