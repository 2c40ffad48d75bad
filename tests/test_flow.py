import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from ovarsmeas import MeasureError
from ovarsmeas.flow import STAGE, route_violations, worst_slacks

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def reversed_paths(source, target):
    """The same report with its paths in the opposite order, so the fast corner comes first."""
    text = source.read_text()
    head, *paths = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)
    target.write_text(head + "".join(reversed(paths)))
    return target


# SLACK

def test_known_slacks():
    slacks = worst_slacks(CASES / "flow_corners.rpt")
    assert slacks == {"setup": 0.4025, "hold": 0.1253, "recovery": 49.4735, "removal": 0.19}


def test_negative_slack_keeps_its_sign():
    assert worst_slacks(CASES / "flow_violated.rpt")["setup"] == -0.213


# The worst setup and recovery paths are at slow, the worst hold and removal paths at fast.
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_corner_in_either_order(tmp_path, reverse):
    path = CASES / "flow_corners.rpt"
    if reverse:
        path = reversed_paths(path, tmp_path / "reversed.rpt")
    slacks = worst_slacks(path)
    assert (slacks["setup"], slacks["hold"]) == (0.4025, 0.1253)
    assert (slacks["recovery"], slacks["removal"]) == (49.4735, 0.19)


def test_truncated_report_fails():
    with pytest.raises(MeasureError, match="cut short"):
        worst_slacks(CASES / "flow_truncated.rpt")


def test_missing_corner_fails(tmp_path):
    text = (CASES / "flow_corners.rpt").read_text()
    slow_only = tmp_path / "slow_only.rpt"
    slow_only.write_text(text[: text.index("Corner: fast")].rsplit("Startpoint:", 1)[0])
    with pytest.raises(MeasureError, match="at fast"):
        worst_slacks(slow_only)


def test_missing_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        worst_slacks(tmp_path / "6_corners.rpt")


def test_empty_report_fails():
    with pytest.raises(MeasureError, match="no timing path"):
        worst_slacks(CASES / "empty.dat")


# ROUTE

def test_clean_route():
    assert route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route.log") == 0


def test_counted_violations():
    assert route_violations(CASES / "flow_drc_two.rpt", CASES / "flow_route_two.log") == 2


def test_empty_report_against_a_log_with_violations_fails():
    with pytest.raises(MeasureError, match="last count"):
        route_violations(CASES / "flow_drc_clean.rpt", CASES / "flow_route_two.log")


def test_truncated_drc_report_fails():
    with pytest.raises(MeasureError, match="no bbox"):
        route_violations(CASES / "flow_drc_truncated.rpt", CASES / "flow_route_two.log")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        route_violations(tmp_path / "5_route_drc.rpt", CASES / "flow_route.log")


def test_unfinished_route_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text((CASES / "flow_route.log").read_text().replace("Complete detail routing", ""))
    with pytest.raises(MeasureError, match="finished"):
        route_violations(CASES / "flow_drc_clean.rpt", log)


# COMMAND

def run_flow_figures(folder):
    return subprocess.run([sys.executable, "-m", "ovarsmeas.flow", str(folder)], cwd=ROOT, capture_output=True, text=True)


def test_command_prints_every_figure(tmp_path):
    reports = tmp_path / "reports" / STAGE
    logs = tmp_path / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_violated.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES / "flow_drc_clean.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    result = run_flow_figures(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "setup_slack_ns = -0.2130",
        "hold_slack_ns = 0.1253",
        "route_violations = 0",
        "recovery_slack_ns = 49.4735",
        "removal_slack_ns = 0.1900",
    ]


def test_command_without_reports_prints_nothing(tmp_path):
    result = run_flow_figures(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
