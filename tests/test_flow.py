"""Tests of the figures that flow/run_flow.py reads from the OpenROAD flow's reports."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "flow"))

import run_flow  # noqa: E402

FINISH = (CASES / "flow_finish.rpt").read_text()
SETUP_WORSE = (CASES / "flow_finish_setup_worse.rpt").read_text()
DRC_THREE = (CASES / "flow_route_drc.rpt").read_text()
LOG_CLEAN = (CASES / "flow_route_clean.log").read_text()
LOG_THREE = (CASES / "flow_route_three.log").read_text()
REPORT_LOG = (CASES / "flow_report.log").read_text()


def run_folder(tmp_path, finish=FINISH, drc="", route_log=LOG_CLEAN, report_log=REPORT_LOG):
    """A run folder laid out as the flow leaves it; None leaves a file out."""
    reports = tmp_path / "reports" / "ihp-sg13g2" / "ssadc8_ctrl" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "ssadc8_ctrl" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for folder, name, text in [
        (reports, "6_finish.rpt", finish),
        (reports, "5_route_drc.rpt", drc),
        (logs, "5_2_route.log", route_log),
        (logs, "6_report.log", report_log),
    ]:
        if text is not None:
            (folder / name).write_text(text)
    return tmp_path


# known answers

def test_figures_of_a_clean_run(tmp_path):
    values = run_flow.figures(run_folder(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(3.70)
    assert values["hold_slack_ns"] == pytest.approx(0.07)
    assert values["slack_ns"] == pytest.approx(0.07)
    assert values["route_violations"] == 0
    assert values["area_um2"] == pytest.approx(3041)
    assert values["leakage_fast_nw"] == pytest.approx(99.3)


def test_slack_is_setup_when_setup_is_worse(tmp_path):
    values = run_flow.figures(run_folder(tmp_path, finish=SETUP_WORSE))
    assert values["setup_slack_ns"] == pytest.approx(-0.35)
    assert values["hold_slack_ns"] == pytest.approx(0.07)
    assert values["slack_ns"] == pytest.approx(-0.35)


def test_worst_path_of_a_section_in_either_order():
    # the reset path is listed first in one report and second in the other
    assert run_flow.path_slacks(run_flow.section(FINISH, "finish report_checks -path_delay max")) == [3.70, 6.15]
    assert run_flow.path_slacks(run_flow.section(SETUP_WORSE, "finish report_checks -path_delay max")) == [6.15, -0.35]
    assert run_flow.worst_slacks(FINISH) == (3.70, 0.07)
    assert run_flow.worst_slacks(SETUP_WORSE) == (-0.35, 0.07)


def test_reg_to_reg_section_is_not_taken_for_the_whole():
    body = run_flow.section(FINISH, "finish report_checks -path_delay max")
    assert "17.64" not in body
    assert run_flow.path_slacks(run_flow.section(FINISH, "finish report_checks -path_delay max reg to reg")) == [17.64]


def test_leakage_by_corner_in_either_order():
    assert run_flow.leakage_w(FINISH, "fast") == pytest.approx(9.93e-8)
    assert run_flow.leakage_w(FINISH, "slow") == pytest.approx(1.64e-7)
    slow_start = FINISH.index("Corner: slow\nGroup")
    fast_start = FINISH.index("Corner: fast\nGroup")
    swapped = FINISH[:slow_start] + FINISH[fast_start:] + FINISH[slow_start:fast_start]
    assert run_flow.leakage_w(swapped, "fast") == pytest.approx(9.93e-8)
    assert run_flow.leakage_w(swapped, "slow") == pytest.approx(1.64e-7)


def test_violations_counted_from_the_drc_report(tmp_path):
    assert run_flow.figures(run_folder(tmp_path, drc=DRC_THREE, route_log=LOG_THREE))["route_violations"] == 3
    assert run_flow.route_violations("", LOG_CLEAN) == 0


# missing reports

@pytest.mark.parametrize("left_out", ["finish", "drc", "route_log", "report_log"])
def test_missing_report_fails(tmp_path, left_out):
    with pytest.raises(run_flow.ReportError):
        run_flow.figures(run_folder(tmp_path, **{left_out: None}))


def test_script_fails_without_the_flow(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py"), str(tmp_path)],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack_ns" not in result.stdout


# garbled reports

GARBLED_FINISH = {
    "slack without verdict": ("0.07   slack (MET)", "0.07   slack"),
    "slack not a number": ("0.07   slack (MET)", "0.O7   slack (MET)"),
    "sign against verdict": ("3.70   slack (MET)", "-3.70   slack (MET)"),
    "hold section gone": ("finish report_checks -path_delay min\n", "finish report_checks -path_delay hold\n"),
    "no path": ("0.07   slack (MET)", "No paths found."),
    "power heading": ("Group                  Internal  Switching    Leakage", "Group                  Internal  Leakage    Switching"),
    "fast corner gone": ("Corner: fast\nGroup", "Corner: typical\nGroup"),
    "leakage not a number": ("1.46e-04   3.57e-05   9.93e-08", "1.46e-04   3.57e-05   nan"),
}


@pytest.mark.parametrize("case", sorted(GARBLED_FINISH))
def test_garbled_finish_report_fails(tmp_path, case):
    old, new = GARBLED_FINISH[case]
    assert old in FINISH
    with pytest.raises(run_flow.ReportError):
        run_flow.figures(run_folder(tmp_path, finish=FINISH.replace(old, new)))


def test_duplicated_section_fails():
    start = FINISH.index("==========\nfinish report_checks -path_delay min")
    with pytest.raises(run_flow.ReportError):
        run_flow.worst_slacks(FINISH + FINISH[start:])


def test_path_without_slack_fails():
    body = run_flow.section(FINISH, "finish report_checks -path_delay max")
    cut = body.replace("3.70   slack (MET)", "")
    with pytest.raises(run_flow.ReportError):
        run_flow.path_slacks(cut)


@pytest.mark.parametrize("drc, log", [
    (DRC_THREE, LOG_CLEAN),
    ("", LOG_THREE),
    (DRC_THREE.replace("\tbbox = (42.1400", "\tbox (42.1400"), LOG_THREE),
    ("", LOG_CLEAN.replace("Number of violations", "Violations")),
])
def test_route_report_and_log_that_disagree_or_garble_fail(drc, log):
    with pytest.raises(run_flow.ReportError):
        run_flow.route_violations(drc, log)


@pytest.mark.parametrize("log", [
    "",
    REPORT_LOG.replace("Design area 3041 um^2", "Design area 3O41 um^2"),
    REPORT_LOG.replace("Design area 3041 um^2", "Design area 0 um^2"),
])
def test_missing_or_garbled_area_fails(log):
    with pytest.raises(run_flow.ReportError):
        run_flow.design_area_um2(log)

