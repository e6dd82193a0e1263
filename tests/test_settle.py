import numpy as np
import pytest

from conftest import (assert_fails, drop_column, edit_line, fall_times, run_script, script,
                      stepped, write_bench)

settle = script("settle")

COUNT = 16
LEVELS = np.array([-1.0, -1.0, 1.0, 1.0] * (COUNT // 4))
UP = [2, 6, 10, 14]
DOWN = [4, 8, 12]


def errors(up=-0.8e-3, down=0.4e-3, other=0.0):
    values = np.full(COUNT, other)
    values[UP] = up
    values[DOWN] = down
    return values


def measure(tmp_path, track_error, *args, levels=LEVELS, **options):
    path = write_bench(tmp_path / "settle.txt", len(levels), stepped(levels),
                       track_error=track_error, hold_error=20e-3, **options)
    return settle.main(["--file", str(path), *map(str, args)])


def test_known_step_errors(tmp_path):
    result = measure(tmp_path, errors())
    assert result["err_up_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["err_down_mv"] == pytest.approx(0.4, abs=0.05)
    assert result["err_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["ok"] == 1


def test_samples_without_a_step_are_ignored(tmp_path):
    assert measure(tmp_path, errors(other=5e-3))["err_mv"] == pytest.approx(0.8, abs=0.05)


def test_small_steps_are_ignored(tmp_path):
    levels = LEVELS.copy()
    levels[8:] *= 0.4
    values = errors()
    values[9:] = 3e-3
    result = measure(tmp_path, values, levels=levels)
    assert result["err_up_mv"] == pytest.approx(0.8, abs=0.05)
    assert result["err_down_mv"] == pytest.approx(0.4, abs=0.05)


@pytest.mark.parametrize("kind", ["up", "down"])
@pytest.mark.parametrize("position", [0, -1])
def test_worst_step_first_or_last(tmp_path, kind, position):
    values = errors(up=0.2e-3, down=-0.3e-3)
    steps = UP if kind == "up" else DOWN
    values[steps[position]] = -0.9e-3
    values[steps[-1 - position]] = 0.6e-3
    result = measure(tmp_path, values)
    other = "err_down_mv" if kind == "up" else "err_up_mv"
    assert result[f"err_{kind}_mv"] == pytest.approx(0.9, abs=0.01)
    assert result[other] == pytest.approx(0.3 if kind == "up" else 0.2, abs=0.01)
    assert result["err_mv"] == pytest.approx(0.9, abs=0.01)


def test_limit(tmp_path):
    assert measure(tmp_path, errors(up=1.2e-3))["ok"] == 0
    assert measure(tmp_path, errors(up=1.2e-3), "--limit", 1.5)["ok"] == 1
    assert measure(tmp_path, errors(down=-1.0e-3))["ok"] == 1


def test_inverted_clock_fails_the_limit(tmp_path):
    result = measure(tmp_path, errors(), invert_clock=True)
    assert result["err_mv"] > 100
    assert result["ok"] == 0


def test_swapped_inputs_exchange_up_and_down(tmp_path):
    result = measure(tmp_path, errors(), swap=True)
    assert result["err_up_mv"] == pytest.approx(0.4, abs=0.05)
    assert result["err_down_mv"] == pytest.approx(0.8, abs=0.05)


def test_skip_keeps_the_step_before_it(tmp_path):
    values = errors()
    values[UP[0]] = 0.95e-3
    start = fall_times(COUNT)
    assert measure(tmp_path, values, "--skip", start[UP[0]] - 1e-9)["err_up_mv"] == \
        pytest.approx(0.95, abs=0.01)
    assert measure(tmp_path, values, "--skip", start[UP[0]] + 1e-9)["err_up_mv"] == \
        pytest.approx(0.8, abs=0.01)


def test_one_direction_alone_fails(tmp_path):
    path = write_bench(tmp_path / "settle.txt", 6, stepped([-1, -1, -1, 1, 1, 1]))
    assert_fails(run_script("settle", "--file", path))


def test_missing_file_fails(tmp_path):
    assert_fails(run_script("settle", "--file", tmp_path / "settle.txt"))


def test_garbled_line_fails(tmp_path):
    path = write_bench(tmp_path / "settle.txt", COUNT, stepped(LEVELS))
    edit_line(path, 40, " 4.0e-6 0.9 0.9 0.9 0.9")
    assert_fails(run_script("settle", "--file", path))


def test_wrong_column_count_fails(tmp_path):
    path = drop_column(write_bench(tmp_path / "settle.txt", COUNT, stepped(LEVELS)))
    assert_fails(run_script("settle", "--file", path))


def test_too_few_samples_fail(tmp_path):
    path = write_bench(tmp_path / "settle.txt", 2, stepped([-1, 1]))
    assert_fails(run_script("settle", "--file", path))


def test_command_line(tmp_path):
    write_bench(tmp_path / "settle.txt", COUNT, stepped(LEVELS), track_error=errors())
    result = run_script("settle", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert "err_mv = 0.8000" in result.stdout
    assert "ok = 1" in result.stdout
