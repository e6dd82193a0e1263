import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("design_runs", ROOT / "scripts/design_runs.py")
design_runs = importlib.util.module_from_spec(spec)
spec.loader.exec_module(design_runs)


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


def test_crossings_add_corners(tmp_path):
    base = (ROOT / "signoff/swath.toml").read_text()
    config = design_runs.write_config(tmp_path, "plain", crossings=True).read_text()
    for name in design_runs.CROSSINGS:
        assert config.count(f'name = "{name}"') == 1
    assert config.count("[[corner]]") - base.count("[[corner]]") == sum(
        f'name = "{name}"' not in base for name in design_runs.CROSSINGS)
    block = config.split('name = "ss_cold_caplow"')[1].split("[[corner]]")[0]
    assert 'process = "ss"' in block and 'cap = "low"' in block and 'res = "low"' in block


def test_unknown_option_fails(tmp_path):
    with pytest.raises(KeyError):
        design_runs.write_config(tmp_path, "triple")
