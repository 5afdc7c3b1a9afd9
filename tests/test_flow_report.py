import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)
FlowError = flow_run.FlowError


def case(name):
    return (CASES / name).read_text()


# detailed-route violations

def test_clean_route_counts_zero():
    assert flow_run.drc_count(case("flow_drc_clean.rpt"), case("flow_route_clean.log")) == 0


def test_stopped_route_counts_every_violation():
    # route stopped after its first iteration: 15 spacing, 21 shorts and 16 rechecks
    assert flow_run.drc_count(case("flow_drc_52.rpt"), case("flow_route_52.log")) == 52


def test_last_router_count_is_taken():
    # the clean log reads 35 after iteration 0 and 0 at the end
    with pytest.raises(FlowError, match="lists 52 violations, the router's log 0$"):
        flow_run.drc_count(case("flow_drc_52.rpt"), case("flow_route_clean.log"))


def test_report_and_log_must_agree():
    with pytest.raises(FlowError, match="lists 0 violations, the router's log 52"):
        flow_run.drc_count(case("flow_drc_clean.rpt"), case("flow_route_52.log"))


def test_garbled_drc_report_fails():
    with pytest.raises(FlowError, match="line 9: unreadable bbox"):
        flow_run.drc_count(case("flow_drc_garbled.rpt"), case("flow_route_52.log"))


def test_drc_report_with_stray_text_fails():
    report = "Number of violations: none\n" + case("flow_drc_52.rpt")
    with pytest.raises(FlowError, match="line 1: unexpected text"):
        flow_run.drc_count(report, case("flow_route_52.log"))


def test_drc_report_cut_after_a_header_fails():
    report = case("flow_drc_52.rpt") + "violation type: Short\n"
    with pytest.raises(FlowError, match="no bbox"):
        flow_run.drc_count(report, case("flow_route_52.log"))


def test_route_log_without_count_fails():
    with pytest.raises(FlowError, match="DRT-0199"):
        flow_run.drc_count(case("flow_drc_clean.rpt"), "[INFO DRT-0198] Complete detail routing.\n")


def test_missing_drc_report_fails():
    with pytest.raises(FlowError, match="cannot read"):
        flow_run.read(CASES / "flow_drc_missing.rpt")


# slack

def test_met_corner_slacks():
    # setup: recovery 18.2840, max delay 19.2568, then the output path 12.9283 last;
    # hold: removal 0.3634 first, then 0.6421
    assert flow_run.sta_slacks(case("flow_sta_met.log")) == (12.9283, 0.3634)


def test_violated_slacks_come_out_negative():
    # 3 ns clock and 0.6 ns hold uncertainty on the same routed netlist
    assert flow_run.sta_slacks(case("flow_sta_violated.log")) == (-4.0717, -0.1866)


def test_worst_is_taken_in_either_order():
    first = "Startpoint: a\n   2.5000   slack (MET)\nStartpoint: b\n  -1.2500   slack (VIOLATED)\n"
    second = "Startpoint: b\n  -1.2500   slack (VIOLATED)\nStartpoint: a\n   2.5000   slack (MET)\n"
    assert flow_run.worst_slack(first) == -1.25
    assert flow_run.worst_slack(second) == -1.25


def test_violated_slack_rounded_to_zero_stays_negative():
    report = "Startpoint: a\n  -0.0000   slack (VIOLATED)\n"
    assert flow_run.worst_slack(report) == -0.0001
    assert f"{flow_run.worst_slack(report):.4f}" == "-0.0001"


def test_negative_slack_marked_met_fails():
    log = case("flow_sta_met.log").replace("12.9283   slack (MET)", "-12.9283   slack (MET)")
    with pytest.raises(FlowError, match="negative slack marked MET"):
        flow_run.sta_slacks(log)


def test_positive_slack_marked_violated_fails():
    log = case("flow_sta_violated.log").replace("-4.0717   slack (VIOLATED)", "4.0717   slack (VIOLATED)")
    with pytest.raises(FlowError, match="positive slack marked VIOLATED"):
        flow_run.sta_slacks(log)


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unreadable slack line"):
        flow_run.sta_slacks(case("flow_sta_garbled.log"))


def test_truncated_sta_log_fails():
    with pytest.raises(FlowError, match="incomplete"):
        flow_run.sta_slacks(case("flow_sta_truncated.log"))


def test_path_without_slack_fails():
    log = case("flow_sta_met.log").replace("0.6421   slack (MET)", "0.6421")
    with pytest.raises(FlowError, match="different number of slack lines"):
        flow_run.sta_slacks(log)


def test_no_paths_fails():
    log = case("flow_sta_met.log").replace("== hold\n", "== hold\nNo paths found.\n")
    with pytest.raises(FlowError, match="no paths"):
        flow_run.sta_slacks(log)


def test_check_setup_complaint_fails():
    log = case("flow_sta_met.log").replace(
        "== check_setup\n", "== check_setup\nWarning: There are 25 output ports missing set_output_delay.\n  cal_done\n")
    with pytest.raises(FlowError, match="missing set_output_delay"):
        flow_run.sta_slacks(log)


def test_any_check_setup_output_fails():
    log = case("flow_sta_met.log").replace("== check_setup\n", "== check_setup\n  cal_done\n")
    with pytest.raises(FlowError, match="check_setup: cal_done"):
        flow_run.sta_slacks(log)


def test_unannotated_load_fails():
    log = "unannotated load: _100_/X\n" + case("flow_sta_met.log")
    with pytest.raises(FlowError, match="unannotated load: _100_/X"):
        flow_run.sta_slacks(log)


def test_empty_sta_log_fails():
    with pytest.raises(FlowError, match="incomplete"):
        flow_run.sta_slacks("")


# the script as a whole

def test_no_flow_prints_no_figure(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True,
                            env=env, cwd=ROOT)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "FLOW_HOME" in result.stderr
