import re
import shutil
import struct
import subprocess

import numpy as np
import pytest

from conftest import (CASES, assert_fails, drop_column, edit_line, fall_times, figures, run_script,
                      script, sine, write_bench)

function = script("function")

COUNT = 40
SOURCE = sine(1.0, 20e3, 0.3)


def measure(path, *args):
    return function.main(["--file", str(path), *map(str, args)])


def test_constant_error(tmp_path, capsys):
    path = write_bench(tmp_path / "function.txt", COUNT, SOURCE, hold_error=0.8e-3)
    result = measure(path)
    assert result["err_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["err_mean_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["err_rms_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["samples"] == COUNT
    assert "# worst sample at t = " in capsys.readouterr().out


def test_mean_and_rms_of_mixed_errors(tmp_path):
    errors = np.tile([0.6e-3, -0.2e-3], COUNT // 2)
    result = measure(write_bench(tmp_path / "function.txt", COUNT, SOURCE, hold_error=errors))
    assert result["err_mv"] == pytest.approx(0.6, abs=0.01)
    assert result["err_mean_mv"] == pytest.approx(0.2, abs=0.01)
    assert result["err_rms_mv"] == pytest.approx(np.sqrt(0.2), abs=0.01)


@pytest.mark.parametrize("worst", [0, COUNT - 1])
def test_worst_sample_first_or_last(tmp_path, capsys, worst):
    errors = np.full(COUNT, 0.3e-3)
    errors[worst] = -0.8e-3
    errors[COUNT - 1 - worst] = 0.5e-3
    path = write_bench(tmp_path / "function.txt", COUNT, SOURCE, hold_error=errors)
    assert measure(path)["err_mv"] == pytest.approx(0.8, abs=0.01)
    worst_time = float(re.search(r"t = (\S+) us", capsys.readouterr().out).group(1))
    assert worst_time == pytest.approx(fall_times(COUNT)[worst] * 1e6, abs=1e-3)


def test_inverted_clock_reads_wrong(tmp_path):
    path = write_bench(tmp_path / "function.txt", COUNT, SOURCE, hold_error=0.8e-3,
                       invert_clock=True)
    assert measure(path)["err_mv"] > 5


def test_swapped_inputs_flip_the_sign(tmp_path):
    path = write_bench(tmp_path / "function.txt", COUNT, SOURCE, hold_error=0.8e-3, swap=True)
    result = measure(path)
    assert result["err_mean_mv"] == pytest.approx(-0.8, abs=0.05)
    assert result["err_mv"] == pytest.approx(0.8, abs=0.05)


def test_swapped_hold_nodes_read_wrong(tmp_path):
    path = write_bench(tmp_path / "function.txt", COUNT, SOURCE, hold_error=0.8e-3,
                       swap_hold=True)
    assert measure(path)["err_mv"] > 100


def test_skip_drops_start_up(tmp_path):
    errors = np.full(COUNT, 0.8e-3)
    errors[:5] = 50e-3
    path = write_bench(tmp_path / "function.txt", COUNT, SOURCE, hold_error=errors)
    assert measure(path)["err_mv"] == pytest.approx(50, abs=0.1)
    result = measure(path, "--skip", fall_times(COUNT)[5] - 1e-9)
    assert result["err_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["samples"] == COUNT - 5


@pytest.fixture(scope="module")
def ngspice_case(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ngspice")
    shutil.copy(CASES / "ideal_function.sp", folder)
    run = subprocess.run(["ngspice", "-b", "ideal_function.sp"], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "ideal_function.txt"


def test_ngspice_case(monkeypatch, ngspice_case):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    result = measure(ngspice_case)
    assert result["err_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["err_mean_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["samples"] == 22


def test_plot(tmp_path, ngspice_case):
    plot_held = script("plot_held")
    out = tmp_path / "doc" / "held.png"
    plot_held.main(["--file", str(ngspice_case), "--out", str(out)])
    header = out.read_bytes()[:24]
    assert header.startswith(b"\x89PNG")
    assert struct.unpack(">II", header[16:24]) == (700, 400)
    with pytest.raises(plot_held.waves.WaveError):
        plot_held.main(["--file", str(tmp_path / "none.txt"), "--out", str(out)])


def test_command_line_reads_the_run_folder(tmp_path):
    write_bench(tmp_path / "function.txt", COUNT, SOURCE, hold_error=0.8e-3)
    result = run_script("function", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert re.search(r"^err_mv = 0\.8\d*$", result.stdout, re.MULTILINE)
    assert figures(result.stdout)["samples"] == COUNT


def test_missing_file_fails(tmp_path):
    assert_fails(run_script("function", env={"SIGNOFF_DIR": str(tmp_path)}))
    assert_fails(run_script("function"))


def test_garbled_line_fails(tmp_path):
    path = write_bench(tmp_path / "function.txt", COUNT, SOURCE)
    edit_line(path, 30, " 1.2e-6 0.9 0.9 0.9x 0.9 0.9")
    assert_fails(run_script("function", "--file", path))


def test_wrong_column_count_fails(tmp_path):
    path = drop_column(write_bench(tmp_path / "function.txt", COUNT, SOURCE))
    assert_fails(run_script("function", "--file", path))


def test_too_few_samples_fail(tmp_path):
    path = write_bench(tmp_path / "function.txt", 19, SOURCE)
    assert_fails(run_script("function", "--file", path))
    path = write_bench(tmp_path / "function.txt", COUNT, SOURCE)
    assert_fails(run_script("function", "--file", path, "--skip", 1.0))
