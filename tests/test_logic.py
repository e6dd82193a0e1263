"""Tests of the sequencer's logic bench: clean RTL, slipped copies and failure paths."""

import importlib.util
from pathlib import Path

import pytest

from conftest import CASES, ROOT, assert_fails, figures, run_script

_spec = importlib.util.spec_from_file_location("logic", ROOT / "scripts" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

RTL = ROOT / "rtl" / "swath_seq.sv"


def slipped(tmp_path, original, replacement):
    """A copy of the RTL with one edit, in its own folder."""
    text = RTL.read_text()
    assert text.count(original) == 1, original
    path = tmp_path / "rtl" / "swath_seq.sv"
    path.parent.mkdir()
    path.write_text(text.replace(original, replacement))
    return path


def run_logic(tmp_path, *args):
    return run_script("logic", "--out", tmp_path / "out", *args)


def test_clean_rtl_passes(tmp_path):
    result = run_logic(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"failures": 0, "x_after_reset": 0}


@pytest.mark.parametrize("original, replacement", [
    # track counter off by one: one cycle more of track, one less of hold
    ("clk  <= step + 5'd1 < track;", "clk  <= step + 5'd1 <= track;"),
    # clk in the wrong phase
    ("clk  <= step + 5'd1 < track;", "clk  <= !(step + 5'd1 < track);"),
    # no hold phase ahead of the first track
    ("step    <= track_clamped;", "step    <= 5'd0;"),
], ids=["track_off_by_one", "clk_inverted", "no_first_hold"])
def test_slipped_rtl_fails_the_bench(tmp_path, original, replacement):
    result = run_logic(tmp_path, "--rtl", slipped(tmp_path, original, replacement))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["failures"] > 0


def test_flag_without_reset_fails_the_reset_test(tmp_path):
    rtl = slipped(tmp_path, "            sample      <= 1'b0;\n", "")
    result = run_logic(tmp_path, "--rtl", rtl)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["x_after_reset"] > 0


def test_synchronous_reset_fails_the_reset_test(tmp_path):
    text = RTL.read_text().replace("always_ff @(posedge sys_clk or negedge reset_n)",
                                   "always_ff @(posedge sys_clk)")
    rtl = tmp_path / "swath_seq.sv"
    rtl.write_text(text)
    result = run_logic(tmp_path, "--rtl", rtl)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["x_after_reset"] > 0
    assert values["failures"] > 0


def test_missing_rtl_fails(tmp_path):
    assert_fails(run_logic(tmp_path, "--rtl", tmp_path / "swath_seq.sv"))


def test_rtl_that_does_not_compile_fails(tmp_path):
    assert_fails(run_logic(tmp_path, "--rtl", slipped(tmp_path, "endmodule", "")))


def test_garbled_figure_line_fails(tmp_path):
    assert_fails(run_logic(tmp_path, "--bench", CASES / "logic_garbled_tb.sv"))


def test_missing_figure_line_fails(tmp_path):
    assert_fails(run_logic(tmp_path, "--bench", CASES / "logic_silent_tb.sv"))


def test_endless_bench_fails(tmp_path):
    assert_fails(run_logic(tmp_path, "--bench", CASES / "logic_endless_tb.sv",
                           "--timeout", "3"))


def test_missing_simulator_fails(tmp_path):
    result = run_script("logic", "--out", tmp_path / "out", env={"PATH": str(tmp_path)})
    assert_fails(result)


@pytest.mark.parametrize("text", [
    "failures = 3\n",
    "# 3 mismatches\nfailures = 3\nbench.sv:250: $finish called at 5 (1ps)\n",
])
def test_figure_reads_the_count(text):
    assert logic.figure(text, "failures") == 3


@pytest.mark.parametrize("text", [
    "",
    "failures = \n",
    "failures = 2.5\n",
    "failures = -1\n",
    "failures = 1\nfailures = 0\n",
    "failures 0\n",
])
def test_figure_refuses_bad_output(text):
    with pytest.raises(logic.LogicError):
        logic.figure(text, "failures")
