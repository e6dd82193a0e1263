import math

import numpy as np
import pytest

from conftest import (HOLD_COLUMNS, PERIOD, assert_fails, drop_column, edit_line, fall_times,
                      figures, run_script, script, sine, write_bench)

sfdr = script("sfdr")

RECORD = 64
RATE = 1 / PERIOD
TONE = 31 * RATE / RECORD


def spurs(count, amplitude, *bins_dbc, phase=0.4):
    """Held error made of spurs given as (frequency, dBc) pairs."""
    times = fall_times(count)
    values = np.zeros(count)
    for frequency, level in bins_dbc:
        values += amplitude * 10 ** (level / 20) * np.sin(2 * np.pi * frequency * times + phase)
    return values


def record(tmp_path, count=RECORD, amplitude=0.9, frequency=TONE, errors=(), **options):
    hold_error = spurs(count, amplitude, *errors) + options.pop("hold_error", 0.0)
    return write_bench(tmp_path / "sfdr.txt", count, sine(amplitude, frequency, 0.1),
                       hold_error=hold_error, columns=HOLD_COLUMNS, **options)


def measure(path, *args):
    return sfdr.main(["--file", str(path), *map(str, args)])


def test_third_harmonic_at_70_dbc(tmp_path):
    result = measure(record(tmp_path, errors=[(3 * TONE, -70)]))
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert result["thd_db"] == pytest.approx(-70.0, abs=0.1)
    assert result["tone_dbfs"] == pytest.approx(20 * math.log10(0.9), abs=0.01)
    assert result["spur_bin"] == 29


def test_harmonics_add_up_and_other_spurs_set_sfdr(tmp_path):
    errors = [(2 * TONE, -75), (3 * TONE, -72), (10 * RATE / RECORD, -66)]
    result = measure(record(tmp_path, errors=errors))
    assert result["sfdr_db"] == pytest.approx(66.0, abs=0.1)
    assert result["spur_bin"] == 10
    thd = 10 * math.log10(10 ** -7.5 + 10 ** -7.2)
    assert result["thd_db"] == pytest.approx(thd, abs=0.1)


def test_full_scale_tone(tmp_path):
    result = measure(record(tmp_path, amplitude=1.0, errors=[(3 * TONE, -70)]))
    assert result["tone_dbfs"] == pytest.approx(0.0, abs=0.01)


def test_last_64_samples_are_used(tmp_path):
    start_up = np.zeros(RECORD + 6)
    start_up[:6] = 0.3
    path = record(tmp_path, RECORD + 6, errors=[(3 * TONE, -70)], hold_error=start_up)
    assert measure(path)["sfdr_db"] == pytest.approx(70.0, abs=0.1)


def test_wrong_bin_fails(tmp_path):
    path = record(tmp_path, frequency=30 * RATE / RECORD)
    assert_fails(run_script("sfdr", "--file", path))
    assert measure(path, "--bin", 30)["tone_dbfs"] == pytest.approx(20 * math.log10(0.9),
                                                                     abs=0.01)


def test_spur_above_the_tone_fails(tmp_path):
    path = record(tmp_path, amplitude=0.01, errors=[(5 * RATE / RECORD, 6)])
    assert_fails(run_script("sfdr", "--file", path))


def test_inverted_clock_reads_wrong(tmp_path):
    path = record(tmp_path, RECORD + 2, errors=[(3 * TONE, -70)], invert_clock=True)
    result = run_script("sfdr", "--file", path)
    assert result.returncode != 0 or abs(figures(result.stdout)["sfdr_db"] - 70) > 3


def test_swapped_inputs_read_the_same(tmp_path):
    result = measure(record(tmp_path, errors=[(3 * TONE, -70)], swap=True))
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert result["tone_dbfs"] == pytest.approx(20 * math.log10(0.9), abs=0.01)


def test_common_mode_cancels(tmp_path):
    common = spurs(RECORD, 0.9, (2 * TONE, -20))
    result = measure(record(tmp_path, errors=[(3 * TONE, -70)], hold_common=common))
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert result["tone_dbfs"] == pytest.approx(20 * math.log10(0.9), abs=0.01)


def test_too_few_samples_fail(tmp_path):
    assert_fails(run_script("sfdr", "--file", record(tmp_path, RECORD - 1)))


def test_missing_file_fails(tmp_path):
    assert_fails(run_script("sfdr", "--file", tmp_path / "sfdr.txt"))


def test_garbled_line_fails(tmp_path):
    path = record(tmp_path)
    edit_line(path, 100, " 2.0e-5 1.8 0.9 O.9")
    assert_fails(run_script("sfdr", "--file", path))


def test_wrong_column_count_fails(tmp_path):
    assert_fails(run_script("sfdr", "--file", drop_column(record(tmp_path))))
    path = write_bench(tmp_path / "sfdr.txt", RECORD, sine(0.9, TONE))
    assert_fails(run_script("sfdr", "--file", path))


def test_command_line(tmp_path):
    record(tmp_path, errors=[(3 * TONE, -70)])
    result = run_script("sfdr", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert "spur_bin = 29" in result.stdout
