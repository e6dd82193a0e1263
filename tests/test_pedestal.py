import numpy as np
import pytest

from conftest import (assert_fails, drop_column, edit_line, fall_times, run_script, script,
                      stepped, write_bench)

pedestal = script("pedestal")

LEVELS = np.linspace(-0.9, 0.9, 7)
REPEAT = 3
PEDESTALS = [0.3, 0.5, 0.6, 1.1, 0.4, 0.45, 0.7]


def staircase(pedestals, levels=LEVELS, unsettled=10e-3):
    """Source levels and held errors, each level's earlier samples far off."""
    source = np.repeat(levels, REPEAT)
    held = np.full(len(source), unsettled)
    held[REPEAT - 1::REPEAT] = np.asarray(pedestals) * 1e-3
    return source, held


def measure(tmp_path, pedestals, *args, levels=LEVELS, **options):
    source, held = staircase(pedestals, levels)
    path = write_bench(tmp_path / "pedestal.txt", len(source), stepped(source),
                       hold_error=held, **options)
    return pedestal.main(["--file", str(path), *map(str, args)])


def test_known_pedestals(tmp_path, capsys):
    result = measure(tmp_path, PEDESTALS)
    assert result["var_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["ped_min_mv"] == pytest.approx(0.3, abs=0.05)
    assert result["ped_max_mv"] == pytest.approx(1.1, abs=0.05)
    assert result["levels"] == 7
    assert "# +0.900 V: 0.7000 mV" in capsys.readouterr().out


@pytest.mark.parametrize("order", [1, -1])
def test_extreme_level_first_or_last(tmp_path, order):
    pedestals = [1.4, 0.5, 0.6, 0.55, 0.4, 0.45, 0.3][::order]
    result = measure(tmp_path, pedestals)
    assert result["var_mv"] == pytest.approx(1.1, abs=0.01)
    assert result["ped_max_mv"] == pytest.approx(1.4, abs=0.01)
    assert result["ped_min_mv"] == pytest.approx(0.3, abs=0.01)


def test_last_sample_of_a_level_counts(tmp_path):
    source, held = staircase(PEDESTALS)
    held[REPEAT - 2::REPEAT] = -5e-3
    path = write_bench(tmp_path / "pedestal.txt", len(source), stepped(source),
                       hold_error=held)
    assert pedestal.main(["--file", str(path)])["var_mv"] == pytest.approx(0.8, abs=0.05)


def test_levels_are_grouped_to_a_millivolt(tmp_path):
    source, held = staircase(PEDESTALS)
    source = source + np.tile([0.2e-3, -0.2e-3, 0.1e-3], len(LEVELS))
    path = write_bench(tmp_path / "pedestal.txt", len(source), stepped(source),
                       hold_error=held)
    result = pedestal.main(["--file", str(path)])
    assert result["levels"] == 7
    assert result["var_mv"] == pytest.approx(0.8, abs=0.05)


def test_inverted_clock_reads_wrong(tmp_path):
    result = measure(tmp_path, PEDESTALS, invert_clock=True)
    assert abs(result["var_mv"] - 0.8) > 0.3


def test_swapped_inputs_flip_the_sign(tmp_path):
    result = measure(tmp_path, PEDESTALS, swap=True)
    assert result["var_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["ped_min_mv"] == pytest.approx(-1.1, abs=0.05)
    assert result["ped_max_mv"] == pytest.approx(-0.3, abs=0.05)


def test_skip_drops_start_up(tmp_path):
    source, held = staircase(PEDESTALS)
    source = np.append([0.15, 0.15], source)
    held = np.append([3e-3, 3e-3], held)
    path = write_bench(tmp_path / "pedestal.txt", len(source), stepped(source),
                       hold_error=held)
    assert pedestal.main(["--file", str(path)])["levels"] == 8
    result = pedestal.main(["--file", str(path), "--skip", str(fall_times(3)[2] - 1e-9)])
    assert result["levels"] == 7
    assert result["var_mv"] == pytest.approx(0.8, abs=0.05)


def test_too_few_levels_fail(tmp_path):
    source, held = staircase(PEDESTALS[:4], LEVELS[:4] * 2)
    path = write_bench(tmp_path / "pedestal.txt", len(source), stepped(source),
                       hold_error=held)
    assert_fails(run_script("pedestal", "--file", path))


def test_narrow_span_fails(tmp_path):
    source, held = staircase(PEDESTALS, LEVELS * 0.8)
    path = write_bench(tmp_path / "pedestal.txt", len(source), stepped(source),
                       hold_error=held)
    assert_fails(run_script("pedestal", "--file", path))


def test_missing_file_fails(tmp_path):
    assert_fails(run_script("pedestal", env={"SIGNOFF_DIR": str(tmp_path)}))


def test_garbled_line_fails(tmp_path):
    source, held = staircase(PEDESTALS)
    path = write_bench(tmp_path / "pedestal.txt", len(source), stepped(source))
    edit_line(path, 12, " 1.0e-6 0.0 0.9 0.9 0.9 -")
    assert_fails(run_script("pedestal", "--file", path))


def test_wrong_column_count_fails(tmp_path):
    source, held = staircase(PEDESTALS)
    path = drop_column(write_bench(tmp_path / "pedestal.txt", len(source), stepped(source)))
    assert_fails(run_script("pedestal", "--file", path))


def test_too_few_samples_fail(tmp_path):
    source, held = staircase(PEDESTALS)
    path = write_bench(tmp_path / "pedestal.txt", len(source), stepped(source))
    assert_fails(run_script("pedestal", "--file", path, "--skip", 1.0))


def test_command_line(tmp_path):
    source, held = staircase(PEDESTALS)
    write_bench(tmp_path / "pedestal.txt", len(source), stepped(source), hold_error=held)
    result = run_script("pedestal", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert "var_mv = 0.8000" in result.stdout
