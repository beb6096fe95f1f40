import json

import pytest

from tools import flow_report

SLOW = "[INFO] reading\ncorner slow setup 3701.2500 hold 0.3125 endpoints 168\n"
FAST = "corner fast setup 3850.0000 hold 0.1250 endpoints 168\n"
ROUTE = json.dumps({"detailedroute__route__wirelength": 9000, flow_report.ROUTE_KEY: 0})


def test_known_reports():
    result = flow_report.figures([SLOW, FAST], ROUTE)
    assert result == {"setup_slack_ns": 3701.25, "hold_slack_ns": 0.125, "route_violations": 0}


def test_negative_slack_is_kept():
    # the worst corner wins, and a miss keeps its sign
    fast = FAST.replace("hold 0.1250", "hold -0.0200")
    assert flow_report.figures([SLOW, fast], ROUTE)["hold_slack_ns"] == pytest.approx(-0.02)


def test_route_count():
    route = json.dumps({flow_report.ROUTE_KEY: 3})
    assert flow_report.figures([SLOW], route)["route_violations"] == 3


def test_garbled_timing_line():
    with pytest.raises(flow_report.ReportError):
        flow_report.read_timing("corner slow setup 37o1.25 hold 0.3 endpoints 168\n")


def test_missing_timing_line():
    with pytest.raises(flow_report.ReportError):
        flow_report.read_timing("Error: cannot read 6_final.odb\n")


def test_unconstrained_slack():
    with pytest.raises(flow_report.ReportError):
        flow_report.read_timing("corner slow setup 1e+30 hold 0.3 endpoints 168\n")


def test_no_registers():
    with pytest.raises(flow_report.ReportError):
        flow_report.read_timing("corner slow setup 1.0 hold 0.3 endpoints 0\n")


def test_corner_twice():
    with pytest.raises(flow_report.ReportError):
        flow_report.figures([SLOW, SLOW], ROUTE)


@pytest.mark.parametrize("text", ["{\"detailedroute__route__drc_errors\": ", "{}", "[0]",
                                  json.dumps({flow_report.ROUTE_KEY: "none"})])
def test_garbled_route(text):
    with pytest.raises(flow_report.ReportError):
        flow_report.read_route_violations(text)


def test_missing_file(tmp_path, capsys):
    route = tmp_path / "route.json"
    route.write_text(ROUTE)
    status = flow_report.main(["--timing", str(tmp_path / "absent.log"), "--route", str(route)])
    assert status == 1
    assert "absent.log" in capsys.readouterr().err


def test_printed_figures(tmp_path, capsys):
    slow, fast, route = tmp_path / "slow.log", tmp_path / "fast.log", tmp_path / "route.json"
    slow.write_text(SLOW)
    fast.write_text(FAST)
    route.write_text(ROUTE)
    assert flow_report.main(["--timing", str(slow), str(fast), "--route", str(route)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 3701.2500", "hold_slack_ns = 0.1250", "route_violations = 0"]
