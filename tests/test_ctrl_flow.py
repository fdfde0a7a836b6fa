import pytest

from conftest import CASES
from vgameas import ctrl_flow

FLOW_CASES = CASES / "flow"


def test_clean_route_counts_zero():
    assert ctrl_flow.drc_violations(FLOW_CASES / "drc_clean.rpt", FLOW_CASES / "route_clean.log") == 0


def test_route_with_violations_counts_each_entry():
    assert ctrl_flow.drc_violations(FLOW_CASES / "drc_three.rpt", FLOW_CASES / "route_three.log") == 3


def test_report_and_log_must_agree():
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_violations(FLOW_CASES / "drc_clean.rpt", FLOW_CASES / "route_three.log")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_violations(FLOW_CASES / "drc_three.rpt", FLOW_CASES / "route_clean.log")


def test_missing_or_garbled_route_reports_fail(tmp_path):
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_violations(tmp_path / "none.rpt", FLOW_CASES / "route_clean.log")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_violations(FLOW_CASES / "drc_clean.rpt", tmp_path / "none.log")
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("3 violations, see the GUI\n")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_violations(garbled, FLOW_CASES / "route_clean.log")
    silent = tmp_path / "silent.log"
    silent.write_text("[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.drc_violations(FLOW_CASES / "drc_clean.rpt", silent)


def test_slacks_of_the_slow_and_fast_runs():
    assert ctrl_flow.worst_slacks((FLOW_CASES / "sta_slow.log").read_text()) == pytest.approx((8.4758, 0.9095))
    assert ctrl_flow.worst_slacks((FLOW_CASES / "sta_fast.log").read_text()) == pytest.approx((9.6476, 0.3004))


@pytest.mark.parametrize("setup, hold, worst", [("-0.2500", "0.1000", -0.25), ("3.0000", "-0.0500", -0.05)])
def test_corner_slack_is_the_worse_of_setup_and_hold(setup, hold, worst):
    text = f"worst slack max {setup}\nworst slack min {hold}\n"
    assert ctrl_flow.corner_slack(text) == pytest.approx(worst)


def test_untimed_or_unread_slacks_fail():
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slacks((FLOW_CASES / "sta_no_sdc.log").read_text())
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slacks("worst slack max 1.0\n")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slacks("worst slack max 1.0\nworst slack min about\n")
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.worst_slacks("worst slack max 1.0\nworst slack min 0.5\nError: constraint.sdc, 3 STA-0369\n")
