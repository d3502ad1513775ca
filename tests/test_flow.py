import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import figures

CASES = Path(__file__).resolve().parent / "cases"


def run(capsys, report, metrics="flow_route.json"):
    status = figures.main(["figures.py", str(CASES / report), str(CASES / metrics)])
    return status, capsys.readouterr().out.splitlines()


def test_worst_slacks_slow_corner_first(capsys):
    # setup is worst at slow (negative), hold at fast; 3 routing errors and 2 antenna nets
    status, lines = run(capsys, "flow_slow_first.rpt")
    assert status == 0
    assert lines == ["setup_slack_ns = -0.250", "hold_slack_ns = 0.087", "violations = 5"]


def test_worst_slacks_fast_corner_first(capsys):
    # here setup is worst at fast and hold at slow
    status, lines = run(capsys, "flow_fast_first.rpt")
    assert status == 0
    assert lines == ["setup_slack_ns = 0.640", "hold_slack_ns = 0.155", "violations = 3"]


@pytest.mark.parametrize("report", [
    "flow_missing.rpt",
    "flow_garbled.rpt",
    "flow_one_corner.rpt",
    "flow_unconstrained.rpt",
])
def test_bad_timing_report_fails(capsys, report):
    status, lines = run(capsys, report)
    assert status != 0
    assert lines == []


@pytest.mark.parametrize("metrics", [
    "flow_route_missing.json",
    "flow_route_truncated.json",
    "flow_route_no_count.json",
])
def test_bad_route_metrics_fail(capsys, metrics):
    status, lines = run(capsys, "flow_slow_first.rpt", metrics)
    assert status != 0
    assert lines == []
