import importlib.util
import json
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("design_runs", ROOT / "scripts/design_runs.py")
design_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(design_runs)

Error = design_runs.DesignRunError


# body options

def test_dnw_option_swaps_the_hierarchy(tmp_path):
    config = design_runs.write_config(tmp_path, "dnw").read_text()
    deck = (tmp_path / "function.sp").read_text()
    assert str(ROOT / "spice/swath_core_dnw.spice") in deck
    assert str(ROOT / "spice/swath_dnw.spice") in deck
    assert "../spice/swath_core.spice" not in deck
    assert f'deck = "{tmp_path / "function.sp"}"' in config
    assert "scripts/stress.py --top swath_dnw" in config


def test_plain_option_keeps_the_hierarchy(tmp_path):
    deck = (design_runs.write_config(tmp_path, "plain").parent / "pedestal.sp").read_text()
    assert str(ROOT / "spice/swath_core.spice") in deck
    assert "swath_dnw" not in deck


def test_unknown_option_fails(tmp_path):
    with pytest.raises(KeyError):
        design_runs.write_config(tmp_path, "triple")


# crossings

def test_crossings_cover_every_combination_once():
    corners = design_runs.crossing_corners()
    assert len(corners) == 32
    keys = {(c["process"], c["vdd"], c["temp"], c["rescap"]) for c in corners.values()}
    assert len(keys) == 32
    assert {c["process"] for c in corners.values()} == {"ss", "ff", "sf", "fs"}
    assert corners["fs_1v95_hot_caphigh"] == dict(process="fs", vdd=1.95, temp=125,
                                                  rescap="high")
    assert corners["sf_1v5_cold_caplow"] == dict(process="sf", vdd=1.5, temp=-40, rescap="low")


def test_model_set_corners_are_the_skewed_processes():
    corners = design_runs.model_set_corners()
    assert len(corners) == 8
    assert {c["process"] for c in corners.values()} == {"fs", "sf"}
    assert all(c["rescap"] is None for c in corners.values())
    assert set(corners).isdisjoint(design_runs.crossing_corners())


def test_temperature_sweep_corners():
    corners = design_runs.sweep_corners()
    assert len(corners) == 3 * len(design_runs.SWEEP_TEMPERATURES)
    assert corners["ss_1v5_27c_caphigh"] == dict(process="ss", vdd=1.5, temp=27, rescap="high")
    assert corners["ff_1v5_0c_caplow"] == dict(process="ff", vdd=1.5, temp=0, rescap="low")
    assert corners["tt_1v5_m40c"] == dict(process="tt", vdd=1.5, temp=-40, rescap=None)
    assert set(corners).isdisjoint(design_runs.crossing_corners())


def fake_sweep(monkeypatch, tmp_path, figures):
    """The temperature table on made-up sfdr figures, one per corner name."""
    monkeypatch.setattr(design_runs, "build_folder", lambda table: tmp_path)

    def run_all(jobs, workers):
        results = {}
        for key, _, _ in jobs:
            figure = figures.get(key)
            results[key] = {"figures": {} if figure is None else {"sfdr_db": figure},
                            "reason": "" if figure is not None else "no figure printed"}
        return results

    monkeypatch.setattr(design_runs, "run_all", run_all)
    return design_runs.temperature_table(1)


@pytest.mark.parametrize("low, high", [("ss_1v5_20c_caphigh", "tt_1v5_85c"),
                                       ("tt_1v5_85c", "ss_1v5_20c_caphigh")])
def test_temperature_table_names_the_lowest(monkeypatch, tmp_path, low, high):
    figures = {name: 80.0 for name in design_runs.sweep_corners()}
    figures[low], figures[high] = 62.5, 95.0
    lines, failed = fake_sweep(monkeypatch, tmp_path, figures)
    text = "\n".join(lines)
    assert not failed
    assert f"The lowest figure is 62.50 dB, at {low}." in " ".join(text.split())
    assert "| ss, high | 80.00 |" in text


def test_temperature_table_fails_on_a_missing_figure(monkeypatch, tmp_path):
    figures = {name: 80.0 for name in design_runs.sweep_corners()}
    del figures["ff_1v5_45c_caplow"]
    lines, failed = fake_sweep(monkeypatch, tmp_path, figures)
    assert failed
    assert "- ff_1v5_45c_caplow: no figure printed" in lines
    assert "| ff, low |" in "\n".join(lines) and " - |" in "\n".join(lines)


def test_crossings_add_corners(tmp_path):
    base = (ROOT / "signoff/swath.toml").read_text()
    corners = {**design_runs.crossing_corners(), **design_runs.model_set_corners()}
    config = design_runs.write_config(tmp_path, corners=corners).read_text()
    for name in corners:
        assert config.count(f'name = "{name}"') == 1
    assert config.count("[[corner]]") - base.count("[[corner]]") == 40
    block = config.split('name = "ss_1v5_cold_caplow"')[1].split("[[corner]]")[0]
    assert 'process = "ss"' in block and 'cap = "low"' in block and 'res = "low"' in block
    block = config.split('name = "fs_1v95_hot"')[1].split("[[corner]]")[0]
    assert "temp = 125" in block and "vdd = 1.95" in block and "cap" not in block


# the kit's other model set

SIGNOFF_DECK = """* run at fs, 1.95 V, 125 C
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/fs.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.option seed=1 num_threads=1 reltol=1e-4
.temp 125
.include cells.spice
Vsup vdd 0 {vdd}
.end
"""


def test_model_set_deck_swaps_the_models():
    deck = design_runs.model_set_deck(SIGNOFF_DECK, "fs", "low").splitlines()
    assert not any("libs.tech/combined" in line for line in deck)
    start = deck.index(f".lib {design_runs.KIT_LIBRARY} fs")
    assert start == 2
    assert deck[start + 1].endswith("/ngspice/r+c/res_low__cap_low.spice")
    assert deck[start + 2].endswith("/ngspice/r+c/res_low__cap_low__lin.spice")
    assert ".temp 125" in deck and "Vsup vdd 0 {vdd}" in deck


def test_model_set_deck_with_typical_passives():
    deck = design_runs.model_set_deck(SIGNOFF_DECK, "sf")
    assert f".lib {design_runs.KIT_LIBRARY} sf" in deck
    assert "r+c" not in deck


def test_model_set_deck_needs_combined_models():
    with pytest.raises(Error, match="no include of the combined"):
        design_runs.model_set_deck("* deck\n.include cells.spice\n.end\n", "fs")


def test_relative_includes_become_absolute(tmp_path):
    text = design_runs.absolute_includes(SIGNOFF_DECK, tmp_path)
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert ".include /opt/pdk/sky130A/libs.tech/combined/corners/fs.spice" in text


# convergence variant

@pytest.mark.parametrize("text, value", [("0.5n", 0.5e-9), ("36.3u", 36.3e-6), ("1meg", 1e6),
                                         ("2", 2.0), ("10ns", 10e-9), ("1e-9", 1e-9)])
def test_spice_numbers(text, value):
    assert design_runs.spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_text():
    with pytest.raises(Error):
        design_runs.spice_number("{tstop}")


@pytest.mark.parametrize("line, expected", [
    ("tran 0.5n 36.3u", "tran 0.5n 36.3u 0 2.5e-10"),
    ("tran 0.1n 3.5u 0 1n", "tran 0.1n 3.5u 0 5e-10"),
    ("tran 1u 10u", "tran 1u 10u 0 1e-07"),
    ("tran 0.1n 3.5u 1u uic", "tran 0.1n 3.5u 1e-06 5e-11 uic"),
])
def test_halved_step(line, expected):
    assert design_runs.halved_step(line) == expected


@pytest.mark.parametrize("line", ["tran", "tran 0.5n", "ac dec 10 1 1g"])
def test_halved_step_rejects_other_lines(line):
    with pytest.raises(Error):
        design_runs.halved_step(line)


def test_tightened_deck_needs_one_transient():
    with pytest.raises(Error, match="2 transient lines"):
        design_runs.tightened_deck("* deck\ntran 1n 1u\ntran 1n 2u\n")
    with pytest.raises(Error, match="0 transient lines"):
        design_runs.tightened_deck("* deck\nop\n")


def test_tightened_reltol():
    config = 'include = "x"\n[spice]\noptions = "num_threads=1 reltol=1e-4"\n'
    assert 'options = "num_threads=1 reltol=1e-5"' in design_runs.tightened_reltol(config)
    bare = '[spice]\noptions = "num_threads=1"\n'
    assert 'options = "num_threads=1 reltol=1e-5"' in design_runs.tightened_reltol(bare)
    with pytest.raises(Error, match="options"):
        design_runs.tightened_reltol("[spice]\n")


def test_tight_config_leaves_the_product_alone(tmp_path):
    product = (ROOT / "benches/sfdr.sp").read_text()
    config = design_runs.write_tight_config(tmp_path).read_text()
    deck = (tmp_path / "sfdr.sp").read_text()
    assert "tran 0.5n 36.3u 0 2.5e-10" in deck
    assert "reltol=1e-5" in config and "reltol=1e-4" not in config
    assert f'deck = "{tmp_path / "sfdr.sp"}"' in config
    assert (ROOT / "benches/sfdr.sp").read_text() == product
    assert "reltol=1e-4" in (ROOT / "signoff/swath.toml").read_text()


# results

def test_figures_and_missed_rows():
    log = ("hold_err_mv = 9.11433E-14\n# vn_uv = 3\nvn_uv = 104.297\nk = .85\nname = x\n"
           "vgd_step_v          =  1.137878e+00 at=  2.100500e-06\n"
           "t_hold              =  2.201e-06 from=  2.199e-06 to=  2.4e-06\n"
           "tau = 3 ns\n")
    assert design_runs.figures_of(log) == {"hold_err_mv": 9.11433e-14, "vn_uv": 104.297,
                                           "k": 0.85, "vgd_step_v": 1.137878,
                                           "t_hold": 2.201e-06}
    output = ("sfdr x: sfdr_db=60.1\n"
              "row sfdr, missed on the schematic: 60.1 dB (at least 66) at x\n"
              "row sfdr_tt_stretch, missed on the schematic: 60.1 dB (at least 74) at x\n"
              "row settle, met on the schematic: 0.1 mV (at most 1) at x\n"
              "row stress, not measured: 1 of 1 runs gave no value\n")
    assert design_runs.missed_rows(output, {"sfdr_tt_stretch"}) == ["sfdr", "stress"]


def test_summary_line_figures():
    line = ("hold_step tt hold_ns=10: down_ref_step=0.99981, hold_err_mv=9.1143e-14, "
            "jfwd_max=-0.02")
    assert design_runs.summary_figures(line) == {"down_ref_step": 0.99981,
                                                 "hold_err_mv": 9.1143e-14, "jfwd_max": -0.02}
    failed = "hold_step tt hold_ns=10: ngspice: Error:  down_ref_at equals what?."
    assert design_runs.summary_figures(failed) == {}


def test_stretch_rows_come_from_the_locked_file():
    assert {"sfdr_tt_stretch", "model_sndr_stretch"} <= design_runs.stretch_rows()
    assert "sfdr" not in design_runs.stretch_rows()


def test_cached_result_is_not_run_again(tmp_path):
    calls = []

    def run():
        calls.append(1)
        return {"figures": {"sfdr_db": 70.0}, "reason": ""}

    path = tmp_path / "results" / "sfdr__tt.json"
    first = design_runs.cached(path, run)
    second = design_runs.cached(path, run)
    assert calls == [1]
    assert first == second == json.loads(path.read_text())
    assert first["figures"] == {"sfdr_db": 70.0} and "seconds" in first


def test_jobs_are_limited_to_the_cores():
    with pytest.raises(SystemExit):
        design_runs.main(["crossings", "--jobs", str((os.cpu_count() or 1) + 1)])
    with pytest.raises(SystemExit):
        design_runs.main(["crossings", "--jobs", "0"])


def test_command_bench_in_the_model_set_needs_one_header(tmp_path):
    (tmp_path / "spec" / "instant").mkdir(parents=True)
    result = design_runs.command_model_set(tmp_path, "instant", {"process": "fs", "rescap": None},
                                           1.5, tmp_path / "out")
    assert result["figures"] == {}
    assert "0 headers" in result["reason"]


def test_command_bench_in_the_model_set_needs_the_combined_models(tmp_path):
    folder = tmp_path / "spec" / "instant" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* no kit here\n.temp 27\n")
    (folder / "cells.spice").write_text("* empty\n")
    with pytest.raises(design_runs.DesignRunError, match="combined"):
        design_runs.command_model_set(tmp_path, "instant", {"process": "fs", "rescap": None},
                                      1.5, tmp_path / "out")
