"""Tests of the sequencer flow script's report readers and failure paths, on report excerpts."""

import importlib.util

import pytest

from conftest import CASES, ROOT, assert_fails, run_script

_spec = importlib.util.spec_from_file_location("flow", ROOT / "scripts" / "flow.py")
flow = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(flow)


def test_slacks_of_a_met_design():
    assert flow.read_slacks(CASES / "flow_slack_good.rpt") == (8.805, 1.026)


def test_negative_slack_keeps_its_sign():
    assert flow.read_slacks(CASES / "flow_slack_negative.rpt") == (-0.212, -0.042)


@pytest.mark.parametrize("name", [
    "flow_slack_garbled.rpt",
    "flow_slack_no_hold.rpt",
    "flow_slack_unconstrained.rpt",
    "flow_slack_missing.rpt",
])
def test_bad_slack_report_fails(name):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(CASES / name)


def test_clean_route_has_no_violations():
    assert flow.read_route_violations(CASES / "flow_drc_clean.rpt",
                                      CASES / "flow_route_clean.log") == 0


def test_route_violations_are_counted():
    assert flow.read_route_violations(CASES / "flow_drc_two.rpt",
                                      CASES / "flow_route_two.log") == 2


@pytest.mark.parametrize("report, log", [
    ("flow_drc_garbled.rpt", "flow_route_two.log"),
    ("flow_drc_missing.rpt", "flow_route_clean.log"),
    # an empty report against a router that ended with violations
    ("flow_drc_clean.rpt", "flow_route_two.log"),
    ("flow_drc_clean.rpt", "flow_slack_good.rpt"),
])
def test_bad_route_report_fails(report, log):
    with pytest.raises(flow.FlowError):
        flow.read_route_violations(CASES / report, CASES / log)


def test_timing_script_derates_before_the_sdc():
    script = flow.timing_script("slow.lib", "6_final.odb", "6_final.spef", "seq.sdc", "out.rpt")
    lines = script.splitlines()
    assert lines.index("set_timing_derate -early 0.95") < lines.index("source {seq.sdc}")
    assert lines.index("set_timing_derate -late 1.05") < lines.index("source {seq.sdc}")
    assert lines.index("source {seq.sdc}") < lines.index("report_worst_slack -max -digits 3")
    assert lines[-1] == "sta::redirect_file_end"


def test_missing_flow_home_fails(tmp_path):
    assert_fails(run_script("flow", "--out", tmp_path / "flow", env={"FLOW_HOME": ""}))


def test_flow_home_without_a_flow_fails(tmp_path):
    assert_fails(run_script("flow", "--out", tmp_path / "flow", env={"FLOW_HOME": str(tmp_path)}))


def test_missing_tool_fails(tmp_path):
    (tmp_path / "Makefile").write_text("finish:\n")
    result = run_script("flow", "--out", tmp_path / "flow",
                        env={"FLOW_HOME": str(tmp_path), "PATH": str(tmp_path)})
    assert_fails(result)
