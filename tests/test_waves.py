import numpy as np
import pytest

from conftest import EDGE, PERIOD, VDD, fall_times, script, sine, write_bench

waves = script("waves")


def test_crossings_interpolate_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 2.0, 0.0, 2.0])
    assert waves.crossings(t, v, 0.5, "rise") == pytest.approx([0.25, 3.25])
    assert waves.crossings(t, v, 0.5, "fall") == pytest.approx([2.75])
    with pytest.raises(ValueError):
        waves.crossings(t, v, 0.5, "down")


def test_value_at_is_linear():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([1.0, 3.0, -1.0])
    assert waves.value_at(t, v, [0.5, 2.0, 3.0]) == pytest.approx([2.0, 1.0, -1.0])


def test_read_wrdata_by_position(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" time  v(x)  v(y) \n 0 1 2\n 1e-9 3 4\n")
    data = waves.read_wrdata(path, ("time", "a", "b"))
    assert list(data) == ["time", "a", "b"]
    assert data["b"] == pytest.approx([2.0, 4.0])


@pytest.mark.parametrize("text", [
    " time v(x)\n 0 1\n 1e-9 2\n",
    " time v(x) v(y)\n 0 1 2\n 1e-9 2\n",
    " time v(x) v(y)\n 0 1 2\n 1e-9 2 abc\n",
    " time v(x) v(y)\n 0 1 2\n 1e-9 2 nan\n",
    " time v(x) v(y)\n 0 1 2\n",
    " time v(x) v(y)\n 1e-9 1 2\n 0 2 3\n",
    "",
])
def test_read_wrdata_rejects(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(path, ("time", "a", "b"))


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_wrdata(tmp_path / "none.txt", ("time", "a"))


def test_sample_times_follow_the_clock(tmp_path):
    path = write_bench(tmp_path / "f.txt", 6, sine(1.0, 20e3))
    data = waves.read_wrdata(path, ("time", "clk", "vsp", "vsn", "vhp", "vhn"))
    falls, reads = waves.sample_times(data["time"], data["clk"])
    assert falls == pytest.approx(fall_times(6), abs=1e-12)
    assert reads == pytest.approx(np.arange(1, 7) * PERIOD + EDGE / 2 - 5e-9, abs=1e-12)

    falls, _ = waves.sample_times(data["time"], data["clk"], skip=fall_times(6)[2])
    assert len(falls) == 4


def test_level_comes_from_the_supply(monkeypatch):
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-7
    clk = np.array([0.0, 1.0, 0.6, 1.0, 0.0])
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert waves.supply(clk) == pytest.approx(1.8)
    assert len(waves.crossings(t, clk, waves.supply(clk) / 2, "fall")) == 2

    monkeypatch.delenv("SIGNOFF_VDD")
    assert waves.supply(clk) == pytest.approx(1.0)
    assert len(waves.crossings(t, clk, waves.supply(clk) / 2, "fall")) == 1

    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(waves.WaveError):
        waves.supply(clk)


def test_short_hold_phase_fails():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0]) * 1e-9
    clk = np.array([VDD, VDD, 0.0, VDD, VDD, VDD])
    with pytest.raises(waves.WaveError):
        waves.sample_times(t, clk)
