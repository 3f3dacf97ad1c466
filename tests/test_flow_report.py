import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"


def report(name):
    return flow_report.parse_report((CASES / name).read_text())


def test_clean_corner():
    checks, counts = report("report_slow.txt")
    assert checks["setup"] == (13, 0, pytest.approx(29.755764))
    assert checks["recovery"] == (0, 0, None)
    assert counts == {"slew": 0, "capacitance": 0, "antenna": 0}


def test_negative_slack_counts_as_violations():
    corners = {"slow": report("report_slow.txt"), "fast": report("report_fast_hold.txt")}
    values = flow_report.figures(corners, drc=0)
    assert values["violations"] == 2 + 1 + 1
    assert values["fast_hold_slack_ns"] == pytest.approx(-0.0415)
    assert values["worst_slack_ns"] == pytest.approx(-0.0415)
    assert "slow_recovery_slack_ns" not in values


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_slack_in_either_order(order):
    files = {"slow": "report_slow.txt", "fast": "report_fast_hold.txt"}
    corners = {corner: report(files[corner]) for corner in order}
    assert flow_report.figures(corners, drc=3)["worst_slack_ns"] == pytest.approx(-0.0415)
    assert flow_report.figures(corners, drc=3)["violations"] == 3 + 4


def test_drc_markers_are_counted(tmp_path):
    assert flow_report.count_drc(CASES / "route_drc.rpt") == 2
    empty = tmp_path / "5_route_drc.rpt"
    empty.write_text("")
    assert flow_report.count_drc(empty) == 0
    with pytest.raises(flow_report.ReportError):
        flow_report.count_drc(tmp_path / "missing.rpt")


def test_cut_short_report_fails():
    text = (CASES / "report_slow.txt").read_text()
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_report(text.replace("end of report", ""))
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_report(text.replace("check gating_hold 2 0 1.070624\n", ""))


def test_garbled_line_fails():
    text = (CASES / "report_slow.txt").read_text()
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_report(text.replace("check hold 13 0 0.748644", "check hold 13 0 nan-ish"))
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_report(text.replace("check hold 13 0 0.748644", "check hold 0 0 0.748644"))


def test_unclocked_design_fails():
    text = (CASES / "report_slow.txt").read_text()
    text = text.replace("check setup 13 0 29.755764", "check setup 0 0 none")
    with pytest.raises(flow_report.ReportError):
        flow_report.parse_report(text)
