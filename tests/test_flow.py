import json

import pytest

from benches.sscg import flow
from benches.sscg.measure import MeasurementError

REPORT = ("corner slow setup_slack_ns 3.2170 hold_slack_ns 0.2410\n"
          "corner fast setup_slack_ns 12.8800 hold_slack_ns 0.0620\n")


# CORNER REPORT

def test_known_report():
    assert flow.parse_corner_slacks(REPORT) == {"slow": (3.217, 0.241), "fast": (12.88, 0.062)}


def test_worst_corner_in_either_order():
    reversed_report = "\n".join(reversed(REPORT.splitlines())) + "\n"
    for text in (REPORT, reversed_report):
        (setup, setup_corner), (hold, hold_corner) = flow.worst_slacks(flow.parse_corner_slacks(text))
        assert (setup, setup_corner) == (3.217, "slow")
        assert (hold, hold_corner) == (0.062, "fast")


def test_negative_slack_is_the_worst():
    text = ("corner slow setup_slack_ns -0.5000 hold_slack_ns 0.3000\n"
            "corner fast setup_slack_ns 9.0000 hold_slack_ns -0.0200\n")
    (setup, _), (hold, _) = flow.worst_slacks(flow.parse_corner_slacks(text))
    assert (setup, hold) == (-0.5, -0.02)


def test_missing_corner_fails():
    with pytest.raises(MeasurementError):
        flow.parse_corner_slacks(REPORT.splitlines()[0])


def test_empty_report_fails():
    with pytest.raises(MeasurementError):
        flow.parse_corner_slacks("")


@pytest.mark.parametrize("line", ["corner fast setup_slack_ns x hold_slack_ns 0.1",
                                  "corner fast setup_slack_ns 1.0",
                                  "corner fast setup_slack_ns 1e+30 hold_slack_ns 0.1",
                                  "worst slack max 1.0"])
def test_garbled_line_fails(line):
    with pytest.raises(MeasurementError):
        flow.parse_corner_slacks(REPORT.splitlines()[0] + "\n" + line + "\n")


def test_repeated_corner_fails():
    with pytest.raises(MeasurementError):
        flow.parse_corner_slacks(REPORT + REPORT.splitlines()[1] + "\n")


# METRICS

def test_route_violations():
    assert flow.parse_route_violations(json.dumps({"detailedroute__route__drc_errors": 3})) == 3
    assert flow.parse_route_violations(json.dumps({"detailedroute__route__drc_errors": 0})) == 0


@pytest.mark.parametrize("text", ["", "{", json.dumps({"other": 1}),
                                  json.dumps({"detailedroute__route__drc_errors": "N/A"}),
                                  json.dumps({"detailedroute__route__drc_errors": -1})])
def test_garbled_route_metrics_fail(text):
    with pytest.raises(MeasurementError):
        flow.parse_route_violations(text)


SIZE = {"finish__design__instance__area__stdcell": 23785.3, "finish__design__instance__count__stdcell": 3073,
        "finish__design__instance__area__class:tap_cell": 840.8,
        "finish__design__instance__count__class:tap_cell": 672}


def test_size_without_taps():
    area, cells = flow.parse_size(json.dumps(SIZE))
    assert area == pytest.approx(22944.5)
    assert cells == 2401


@pytest.mark.parametrize("key", sorted(SIZE))
def test_missing_size_fails(key):
    partial = {name: value for name, value in SIZE.items() if name != key}
    with pytest.raises(MeasurementError):
        flow.parse_size(json.dumps(partial))


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError):
        flow.read(tmp_path / "6_corners.rpt")


# FLOW

def test_failing_flow_fails(monkeypatch, tmp_path):
    script = tmp_path / "flow" / "run"
    script.parent.mkdir()
    script.write_text("#!/bin/sh\nexit 2\n")
    script.chmod(0o755)
    monkeypatch.setattr(flow, "ROOT", tmp_path)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(MeasurementError):
        flow.run_flow(tmp_path / "build" / "flow")
