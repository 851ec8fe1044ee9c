"""Sequencer flow report parsing."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_seq  # noqa: E402
from flow_seq import FlowError  # noqa: E402


def corner_report():
    return (CASES / "sta_corner.rpt").read_text()


def test_corner_report_known_answers():
    assert flow_seq.parse_timing(corner_report()) == {
        "setup": -0.120,
        "hold": 0.058,
        "gate_setup": 2.168,
        "gate_hold": 0.091,
    }


def test_worst_slack_in_both_orders():
    lines = ["            2.168   slack (MET)", "           -0.120   slack (VIOLATED)", "   0.440   slack (MET)"]
    assert flow_seq.worst_slack(lines, "setup") == -0.120
    assert flow_seq.worst_slack(lines[::-1], "setup") == -0.120
    assert flow_seq.worst_slack(lines[2:] + lines[:1], "hold") == 0.440


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow_seq.read_text(tmp_path / "sta_slow.rpt")


@pytest.mark.parametrize("section", ["gating hold", "worst", "end", "annotation", "electrical"])
def test_missing_section_fails(section):
    text = corner_report().replace(f"== {section}\n", "")
    with pytest.raises(FlowError, match="sections missing"):
        flow_seq.parse_timing(text)


def test_section_without_slack_fails():
    text = corner_report()
    start = text.index("== gating setup")
    end = text.index("== gating hold")
    text = text[:start] + "== gating setup\nNo paths found.\n" + text[end:]
    with pytest.raises(FlowError, match="gating setup: no slack"):
        flow_seq.parse_timing(text)


def test_garbled_slack_fails():
    text = corner_report().replace("0.091   slack (MET)", "-0.091   slack (MET)")
    with pytest.raises(FlowError, match="marked MET"):
        flow_seq.parse_timing(text)
    text = corner_report().replace("0.058   slack (MET)", "0.0x8   slack (MET)")
    with pytest.raises(FlowError, match="paths give"):
        flow_seq.parse_timing(text)


def test_gating_hold_on_the_earlier_edge_fails():
    text = corner_report()
    start = text.index("== gating hold")
    tail = text[start:].replace("  10.000   10.000   clock CLK (rise edge)\n   0.017",
                                "   0.000    0.000   clock CLK (rise edge)\n   0.017")
    with pytest.raises(FlowError, match="not one edge"):
        flow_seq.parse_timing(text[:start] + tail)


def test_unannotated_net_fails():
    text = corner_report().replace("Found 0 unannotated", "Found 3 unannotated")
    with pytest.raises(FlowError, match="without parasitics"):
        flow_seq.parse_timing(text)


def test_constraint_complaint_fails():
    text = corner_report().replace("== constraints\n", "== constraints\n  READY\n")
    with pytest.raises(FlowError, match="check_setup: READY"):
        flow_seq.parse_timing(text)


def test_electrical_violation_fails():
    text = corner_report().replace("== electrical\n", "== electrical\nmax slew\n"
                                   "place16/X    0.05    0.29   -0.24 (VIOLATED)\n")
    with pytest.raises(FlowError, match="report_check_types: max slew"):
        flow_seq.parse_timing(text)


@pytest.mark.parametrize("line", ["Warning: There is 1 unconstrained endpoint.",
                                  "[WARNING STA-0366] instance clock_gate not found.",
                                  "[ERROR ODB-0445] no block"])
def test_timer_warning_fails(line):
    text = corner_report().replace("== setup\n", f"== setup\n{line}\n")
    with pytest.raises(FlowError, match="complained"):
        flow_seq.parse_timing(text)


def test_wrong_time_unit_fails():
    text = corner_report().replace(" time 1ns", " time 1ps")
    with pytest.raises(FlowError, match="time unit"):
        flow_seq.parse_timing(text)


def test_route_known_answers():
    report = (CASES / "route_drc.rpt").read_text()
    assert flow_seq.parse_route(report, (CASES / "route.log").read_text()) == 2
    assert flow_seq.parse_route("", (CASES / "route_clean.log").read_text()) == 0


def test_route_report_and_log_must_agree():
    report = (CASES / "route_drc.rpt").read_text()
    with pytest.raises(FlowError, match="report lists 2"):
        flow_seq.parse_route(report, (CASES / "route_clean.log").read_text())
    with pytest.raises(FlowError, match="no violation count"):
        flow_seq.parse_route("", "[INFO DRT-0198] Complete detail routing.\n")
    with pytest.raises(FlowError, match="did not complete"):
        flow_seq.parse_route("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_garbled_route_report_fails():
    report = (CASES / "route_drc.rpt").read_text()
    with pytest.raises(FlowError, match="unparsed line"):
        flow_seq.parse_route(report + "Segmentation fault\n", (CASES / "route.log").read_text())
    with pytest.raises(FlowError, match="boxes"):
        flow_seq.parse_route(report.replace("\tbbox", "\tsrcs: net:x\n\tcomment: cut", 1),
                             (CASES / "route.log").read_text())


def test_runner_without_the_flow_prints_no_figure(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_seq.py"), "--work", str(tmp_path / "work")],
                            capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert " = " not in result.stdout
    assert "FLOW_HOME" in result.stderr
