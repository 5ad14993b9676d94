import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ladder.flow import DESIGN, measure, route_violations, run_flow, timed_corners, worst_slack
from ladder.waveform import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SETUP = "finish report_checks -path_delay max"
HOLD = "finish report_checks -path_delay min"


def text(name):
    return (CASES / name).read_text()


# slacks
@pytest.mark.parametrize("name", ["flow_finish.rpt", "flow_finish_swapped.rpt"])
def test_worst_of_both_corners(name):
    report = text(name)
    assert worst_slack(report, SETUP, "max", name) == pytest.approx(10.84)
    assert worst_slack(report, HOLD, "min", name) == pytest.approx(-0.12)


def test_section_type_must_match():
    with pytest.raises(MeasurementError, match="type"):
        worst_slack(text("flow_finish.rpt"), SETUP, "min", "flow_finish.rpt")


def test_missing_section_fails():
    with pytest.raises(MeasurementError, match="0 sections"):
        worst_slack(text("flow_finish_no_hold.rpt"), HOLD, "min", "flow_finish_no_hold.rpt")


def test_garbled_slack_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        worst_slack(text("flow_finish_garbled.rpt"), SETUP, "max", "flow_finish_garbled.rpt")


def test_both_corners_read():
    assert timed_corners(text("flow_report.log"), "flow_report.log") == {"slow", "fast"}
    with pytest.raises(MeasurementError, match="fast"):
        timed_corners(text("flow_report_one_corner.log"), "flow_report_one_corner.log")


# route
def test_route_violations():
    assert route_violations(text("flow_route_drc.rpt"), "drc", text("flow_route.log"), "log") == 3
    assert route_violations(text("flow_route_drc_clean.rpt"), "drc", text("flow_route_clean.log"), "log") == 0


def test_route_counts_must_agree():
    with pytest.raises(MeasurementError, match="counts 0 violations"):
        route_violations(text("flow_route_drc.rpt"), "drc", text("flow_route_clean.log"), "log")


def test_route_garbled_or_missing_count_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        route_violations(text("flow_route_drc.rpt"), "drc", text("flow_route_garbled.log"), "log")
    with pytest.raises(MeasurementError, match="no count"):
        route_violations(text("flow_route_drc.rpt"), "drc", text("flow_report.log"), "log")


# a work folder laid out as the flow leaves it
def work_folder(base, drc="flow_route_drc.rpt"):
    reports = base / "reports" / DESIGN
    logs = base / "logs" / DESIGN
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_finish.rpt", reports / "6_finish.rpt")
    shutil.copy(CASES / "flow_report.log", logs / "6_report.log")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    return base


def test_measure(tmp_path):
    figures = measure(work_folder(tmp_path))
    assert figures == pytest.approx({"setup_slack_ns": 10.84, "hold_slack_ns": -0.12, "route_violations": 3})


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        measure(work_folder(tmp_path, drc=None))


# a flow that can't start prints no figure
def test_failed_flow(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasurementError, match="status 1"):
        run_flow(tmp_path / "flow")

    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "ladder.flow"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "FLOW_HOME is not set" in result.stderr
