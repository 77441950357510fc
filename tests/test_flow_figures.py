import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "flow"))
import flow_figures  # noqa: E402


def test_last_violation_count_wins():
    log = ("[INFO DRT-0199]   Number of violations = 22.\n"
           "[INFO DRT-0199]   Number of violations = 3.\n")
    assert flow_figures.route_violations(log) == 3
    assert flow_figures.route_violations(log.replace("= 3.", "= 0.")) == 0


def test_missing_violation_count_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.route_violations("[INFO DRT-0180] Post processing.\n")


def test_worst_of_setup_and_hold_in_both_orders():
    assert flow_figures.worst_slack_ns("slack_setup = 3.7e-8\nslack_hold = 1.8e-10\n") == pytest.approx(0.18)
    assert flow_figures.worst_slack_ns("slack_setup = -2e-10\nslack_hold = 1.8e-9\n") == pytest.approx(-0.2)
    assert flow_figures.worst_slack_ns("slack_hold = -4e-10\nslack_setup = 5e-9\n") == pytest.approx(-0.4)


def test_missing_or_garbled_slack_fails():
    with pytest.raises(flow_figures.FigureError):
        flow_figures.worst_slack_ns("slack_setup = 3.7e-8\n")
    with pytest.raises(flow_figures.FigureError):
        flow_figures.worst_slack_ns("slack_setup = nan-ish\nslack_hold = 1e-9\n")


def test_command_line_needs_three_files(tmp_path):
    with pytest.raises(flow_figures.FigureError):
        flow_figures.main([str(tmp_path / "route.log")])
    with pytest.raises(flow_figures.FigureError):
        flow_figures.main([str(tmp_path / name) for name in ("a", "b", "c")])
