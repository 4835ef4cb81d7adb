import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def test_slack_worst_of_corners():
    setup, hold, found = flow_run.corner_slacks((CASES / "flow_corner_slack.rpt").read_text())
    assert setup == pytest.approx(0.919)
    assert hold == pytest.approx(0.0598)
    assert found[("fast", "setup")] == pytest.approx(5.0589)


def test_slack_negative_from_either_corner():
    setup, hold, _ = flow_run.corner_slacks((CASES / "flow_corner_slack_negative.rpt").read_text())
    assert setup == pytest.approx(-0.042)
    assert hold == pytest.approx(-0.031)


def test_slack_garbled_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.corner_slacks((CASES / "flow_corner_slack_garbled.rpt").read_text())


def test_slack_missing_corner_fails():
    text = "corner slow setup 0.9\ncorner slow hold 0.2\n"
    with pytest.raises(flow_run.ReportError):
        flow_run.corner_slacks(text)


def test_route_violations_last_iteration_and_antenna():
    assert flow_run.route_violations((CASES / "flow_route.log").read_text()) == 4


def test_route_garbled_fails():
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations((CASES / "flow_route_garbled.log").read_text())
