"""Tests of the README and datasheet tables generator."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


def test_values_by_row_and_corner(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "sfdr,tt,81.3,dB,layout\n"
                 "sfdr,ss_cold,74.2,dB,layout\npower,tt,5.39,uW,layout\n")
    values = datasheet.read_values(path)
    assert values["sfdr"] == {"tt": [81.3], "ss_cold": [74.2]}
    assert list(values) == ["sfdr", "power"]


def test_conditions_and_samples_fall_under_their_corner(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "noise,ff_hot temp=125,108.1,uV,layout\n"
                 "sfdr_mc,ss_cold sample 1,72.2,dB,layout\nsfdr_mc,ss_cold sample 2,71.9,dB,layout\n"
                 'settle_mc,"ss_cold, mean of 30 samples",1.0,share,layout\n')
    values = datasheet.read_values(path)
    assert values == {"noise": {"ff_hot": [108.1]}, "sfdr_mc": {"ss_cold": [72.2, 71.9]},
                      "settle_mc": {"ss_cold": [1.0]}}


@pytest.mark.parametrize("order", [(72.2, 71.9), (71.9, 72.2)])
def test_worst_sample_in_either_order(order):
    assert datasheet.worst({"min": 66}, list(order)) == 71.9
    assert datasheet.worst({"max": 1.0}, list(order)) == 72.2


@pytest.mark.parametrize("text, message", [
    ("row,where,value\nsfdr,tt,81.3\n", "unexpected header"),
    (HEADER + "sfdr,tt,high,dB,layout\n", "not a number"),
    (HEADER, "no values"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_values(write(tmp_path / "values.csv", text))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("row, value, expected", [
    ({"min": 66}, 65.9, True), ({"min": 66}, 66.0, False),
    ({"max": 1.0}, 1.27, True), ({"max": 1.0}, 0.99, False),
])
def test_misses_in_both_directions(row, value, expected):
    assert datasheet.missed(row, value) is expected


def test_run_corners_keep_a_corner_without_a_title():
    values = {"sfdr": {"extra": [70.0], "ss_cold": [73.0], "tt": [81.0]},
              "power": {"tt": [5.8]}}
    assert datasheet.run_corners(values) == ["tt", "ss_cold", "extra"]


def test_corner_table_bolds_misses_and_shares_labels():
    rows = {"stress": {"max": 1.98, "unit": "V"}, "stress_slow": {"max": 1.98, "unit": "V"},
            "sfdr": {"min": 66, "unit": "dB"}}
    values = {"stress": {"ff_hot": [1.975]},
              "stress_slow": {"ss_hot_high_caphigh": [1.989]},
              "sfdr": {"tt": [81.3], "ff_hot": [88.6]}}
    corners = ["tt", "ff_hot", "ss_hot_high_caphigh"]
    lines = datasheet.corner_table(values, rows, corners)
    stress = [line for line in lines if line.startswith("| Device voltage")]
    assert stress == ["| Device voltage, peaks included | <= 1.98 V |  | 1.975 | **1.989** |"]
    assert "| SFDR, 968.75 kHz, 64 samples | >= 66 dB | 81.3 | 88.6 |  |" in lines


def test_unknown_row_fails():
    with pytest.raises(datasheet.DatasheetError, match="not in"):
        datasheet.corner_table({"gain": {"tt": [1.0]}}, {}, ["tt"])


def test_model_log_without_figures_fails(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    write(folder / "command.log", "# side p\nsfdr_db = 81.1\nsndr_db = 76.4\n")
    with pytest.raises(datasheet.DatasheetError, match="lacks"):
        datasheet.model_table(tmp_path, ["tt"])


def test_model_table_gives_the_difference_with_its_sign(tmp_path):
    folder = tmp_path / "model" / "tt"
    folder.mkdir(parents=True)
    write(folder / "command.log",
          "sfdr_db = 80.0\nsndr_db = 76.4\nsfdr_transistors_db = 81.5\nsfdr_delta_db = 1.5\n")
    lines = datasheet.model_table(tmp_path, ["tt", "ss_cold"])
    assert lines[2] == "| tt | 81.5 | 80.0 | -1.5 | 76.4 |"
    assert len(lines) == 3


def test_fill_replaces_only_its_block(tmp_path):
    begin = datasheet.BEGIN.format(name="model", run="@@")
    end = datasheet.END.format(name="model")
    other = datasheet.BEGIN.format(name="logic", run="@@")
    path = write(tmp_path / "doc.md", f"intro\n{begin}\nold\n{end}\n{other}\nkept\n"
                 f"{datasheet.END.format(name='logic')}\n")
    datasheet.fill(path, "model", "run A", ["| new |"])
    text = path.read_text()
    assert "| new |" in text and "old" not in text and "kept" in text
    assert datasheet.BEGIN.format(name="model", run="run A") in text


def test_fill_without_its_block_fails(tmp_path):
    path = write(tmp_path / "doc.md", "no blocks here\n")
    with pytest.raises(datasheet.DatasheetError, match="no block"):
        datasheet.fill(path, "model", "run A", ["| new |"])


def test_fill_an_empty_block(tmp_path):
    begin = datasheet.BEGIN.format(name="model", run="@@")
    path = write(tmp_path / "doc.md", f"{begin}\n{datasheet.END.format(name='model')}\nafter\n")
    datasheet.fill(path, "model", "run A", ["| new |"])
    assert path.read_text().splitlines()[1:] == ["| new |", "<!-- end of model -->", "after"]
