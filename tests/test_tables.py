import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, SCRIPTS, script

tables = script("tables")

WRDATA = """\
 0.00000000e+00  1.00000000e-06  0.00000000e+00  2.00000000e-05
 5.00000000e-01  3.00000000e-06  5.00000000e-01  4.00000000e-05
 1.00000000e+00  5.00000000e-06  1.00000000e+00  6.00000000e-05
"""

MEASURE_LOG = """\
Circuit: inverter delay against fan-out
tplh1               =  3.070000e-11 targ=  1.234000e-09 trig=  1.203300e-09
tphl1               =  3.050000e-11 targ=  6.234000e-09 trig=  6.203500e-09
Warning: Eta0 = -0.0286127 is negative.
rise1               =  4.390000e-11 targ=  1.250000e-09 trig=  1.206100e-09
"""


def square_law(threshold=0.5, gain=1e-4, start=0.505, stop=1.8, step=0.005):
    vgs = np.arange(start, stop + step / 2, step)
    current = gain * (vgs - threshold) ** 2
    gm = 2 * gain * (vgs - threshold)
    return vgs, current, gm


def test_wrdata_pairs_are_split(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(WRDATA)
    sweep, values = tables.parse_wrdata(path, 2)
    assert sweep.tolist() == [0.0, 0.5, 1.0]
    assert values[:, 0].tolist() == pytest.approx([1e-6, 3e-6, 5e-6])
    assert values[:, 1].tolist() == pytest.approx([2e-5, 4e-5, 6e-5])


@pytest.mark.parametrize("text", ["", "not a number\n", " 0.0 1.0 0.0\n 0.5 2.0 0.5\n"])
def test_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(tables.TableError):
        tables.parse_wrdata(path, 2)


def test_wrdata_missing_fails(tmp_path):
    with pytest.raises(tables.TableError):
        tables.parse_wrdata(tmp_path / "absent.txt", 1)


def test_measures_read_by_name():
    values = tables.parse_measures(MEASURE_LOG, ["tplh1", "tphl1", "rise1"])
    assert values == {"tplh1": pytest.approx(30.7e-12), "tphl1": pytest.approx(30.5e-12),
                      "rise1": pytest.approx(43.9e-12)}


def test_missing_measure_fails():
    with pytest.raises(tables.TableError, match="fall1"):
        tables.parse_measures(MEASURE_LOG, ["tplh1", "fall1"])


def test_gm_id_square_law():
    # gm/ID = 2 / (VGS - VT), so 5 S/A sits 0.4 V and 10 S/A 0.2 V above VT
    vgs, current, gm = square_law()
    points = tables.gm_id_points(vgs, current, gm, [5.0, 10.0, 1.0], floor=0.0)
    assert points[0][0] == pytest.approx(0.9, abs=2e-3)
    assert points[0][1] == pytest.approx(1e-4 * 0.16, rel=0.01)
    assert points[1][0] == pytest.approx(0.7, abs=2e-3)
    assert points[1][1] == pytest.approx(1e-4 * 0.04, rel=0.01)
    # 1 S/A would need VGS - VT = 2 V, beyond the sweep
    assert np.isnan(points[2][0]) and np.isnan(points[2][1])


def test_gm_id_takes_the_crossing_nearest_full_vgs():
    # a leakage bump at low VGS crosses 10 S/A as well and must be passed over
    vgs, current, gm = square_law()
    gm = gm.copy()
    gm[vgs < 0.6] = 8 * current[vgs < 0.6]
    gm[vgs < 0.55] = 15 * current[vgs < 0.55]
    points = tables.gm_id_points(vgs, current, gm, [10.0], floor=0.0)
    assert points[0][0] == pytest.approx(0.7, abs=2e-3)


def test_gm_id_drops_leakage_below_floor():
    vgs, current, gm = square_law()
    points = tables.gm_id_points(vgs, current, gm, [5.0, 50.0], width=1.0, floor=1e-6)
    assert points[0][0] == pytest.approx(0.9, abs=2e-3)
    # 50 S/A lies at VGS - VT = 40 mV, where the current is under the floor
    assert np.isnan(points[1][0])


def test_gm_id_falling_sweep_fails():
    vgs, current, gm = square_law()
    with pytest.raises(tables.TableError):
        tables.gm_id_points(vgs[::-1], current[::-1], gm[::-1], [5.0])


def test_markdown_starts_with_the_generated_line(tmp_path):
    path = tmp_path / "table.md"
    rows = [["1", tables.number(30.712), tables.number(float("nan"))]]
    tables.write_markdown(path, "Delay", [("tt", "Some text.", tables.markdown_table(["A", "B", "C"], rows))])
    lines = path.read_text().splitlines()
    assert lines[0] == tables.HEADER
    assert "scripts/tables.py" in lines[0]
    assert "# Delay" in lines
    assert "## tt" in lines
    assert "| 1 | 30.7 | - |" in lines


def test_csv_has_the_generated_line_and_rows(tmp_path):
    path = tmp_path / "table.csv"
    tables.write_csv(path, ["device", "value"], [("nfet_01v8", 0.123456), ("pfet_01v8", float("nan"))])
    lines = path.read_text().splitlines()
    assert lines[0] == "# " + tables.HEADER
    assert lines[1:] == ["device,value", "nfet_01v8,0.12346", "pfet_01v8,-"]


def test_combined_library_preferred(tmp_path):
    tech = tmp_path / "sky130A" / "libs.tech"
    (tech / "ngspice").mkdir(parents=True)
    (tech / "ngspice" / "sky130.lib.spice").write_text("* models\n")
    environ = {"PDK_ROOT": str(tmp_path)}
    assert tables.model_library("sky130A", environ) == tech / "ngspice" / "sky130.lib.spice"
    (tech / "combined").mkdir()
    (tech / "combined" / "sky130.lib.spice").write_text("* models\n")
    assert tables.model_library("sky130A", environ) == tech / "combined" / "sky130.lib.spice"


def test_missing_pdk_root_fails():
    with pytest.raises(tables.TableError, match="PDK_ROOT"):
        tables.model_library("sky130A", {})


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(tables.TableError, match="nokit"):
        tables.model_library("nokit", {"PDK_ROOT": str(tmp_path)})


def run_tables(tmp_path, *args, drop_pdk_root=False):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if drop_pdk_root:
        environment.pop("PDK_ROOT", None)
    return subprocess.run([sys.executable, str(SCRIPTS / "tables.py"), "--out", str(tmp_path / "tables"),
                           "--build", str(tmp_path / "build"), *args],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


@pytest.mark.parametrize("args, drop", [((), True), (("--kit", "nokit"), False)])
def test_script_fails_without_models(tmp_path, args, drop):
    result = run_tables(tmp_path, *args, drop_pdk_root=drop)
    assert result.returncode != 0
    assert "error" in result.stderr
    assert not (tmp_path / "tables" / "gm_id.md").exists()
