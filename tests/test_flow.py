import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def _work(tmp_path):
    for corner in flow.CORNERS:
        shutil.copy(CASES / f"timing_{corner}.log", tmp_path / f"timing_{corner}.log")
    route = tmp_path / flow.ROUTE_LOG
    route.parent.mkdir(parents=True)
    shutil.copy(CASES / "route_metrics.json", route)
    return tmp_path


def test_figures_of_a_finished_flow(tmp_path):
    figures = flow.figures(_work(tmp_path))
    assert figures == {"setup_slack_slow_ns": 0.2357, "hold_slack_slow_ns": 0.3977,
                       "setup_slack_fast_ns": 1.3976, "hold_slack_fast_ns": 0.1005,
                       "route_violations": 0}


def test_negative_slack_keeps_its_sign():
    text = "corner = slow\nsetup_slack_ns = -0.5000\nhold_slack_ns = 0.0200\n"
    assert flow.read_slacks(text, "slow") == {"setup_slack_ns": -0.5, "hold_slack_ns": 0.02}


def test_setup_and_hold_are_not_swapped():
    text = "corner = fast\nhold_slack_ns = 0.1000\nsetup_slack_ns = 2.0000\n"
    assert flow.read_slacks(text, "fast") == {"setup_slack_ns": 2.0, "hold_slack_ns": 0.1}


def test_log_of_the_other_corner_fails():
    text = (CASES / "timing_fast.log").read_text()
    with pytest.raises(ValueError, match="of corner fast"):
        flow.read_slacks(text, "slow")


@pytest.mark.parametrize("drop", ["corner = ", "setup_slack_ns = ", "hold_slack_ns = "])
def test_missing_line_fails(drop):
    text = "\n".join(line for line in (CASES / "timing_slow.log").read_text().splitlines()
                     if not line.startswith(drop))
    with pytest.raises(ValueError, match="has no"):
        flow.read_slacks(text, "slow")


@pytest.mark.parametrize("value", ["nan", "abc", "1e9", "INF"])
def test_garbled_slack_fails(value):
    text = f"corner = slow\nsetup_slack_ns = {value}\nhold_slack_ns = 0.1\n"
    with pytest.raises(ValueError, match="setup_slack_ns"):
        flow.read_slacks(text, "slow")


def test_slack_printed_twice_fails():
    text = "corner = slow\nsetup_slack_ns = 0.3\nsetup_slack_ns = -0.3\nhold_slack_ns = 0.1\n"
    with pytest.raises(ValueError, match="twice"):
        flow.read_slacks(text, "slow")


def test_route_violations_are_read():
    assert flow.read_route_violations(json.dumps({flow.ROUTE_KEY: 16})) == 16
    assert flow.read_route_violations((CASES / "route_metrics.json").read_text()) == 0


@pytest.mark.parametrize("text", ["{}", json.dumps({flow.ROUTE_KEY: -1}), json.dumps({flow.ROUTE_KEY: 2.5}),
                                  json.dumps({flow.ROUTE_KEY: True}), json.dumps({flow.ROUTE_KEY: "0"}),
                                  "not json"])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(ValueError):
        flow.read_route_violations(text)


def test_missing_report_fails(tmp_path):
    work = _work(tmp_path)
    (work / "timing_fast.log").unlink()
    with pytest.raises(OSError):
        flow.figures(work)
