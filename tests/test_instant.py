"""Tests of the sampling-instant bench's reduction, on synthetic waveforms of known timing."""

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

_spec = importlib.util.spec_from_file_location("instant", ROOT / "scripts" / "instant.py")
instant = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(instant)

VDD = 1.8
STEP = 0.05e-9
THRESHOLDS = np.array([0.60, 0.62, 0.64, 0.66, 0.68])
BOOST = 1.4
HOLD_DELAY = 2.5e-9
GATE_FALL = 0.4e-9


def quadratic(offset, odd, even):
    """Delay per level with the given even part (b A^2) and odd part end to end (c 2A)."""
    x = np.array(instant.LEVELS) - instant.COMMON_MODE
    curvature = even / instant.AMPLITUDE ** 2
    slope = odd / (2 * instant.AMPLITUDE)
    return offset + slope * x + curvature * x ** 2


def synthetic(delays, open_at=None, bottom_kick=None, excursion=None, swap_clock=False):
    """Waveforms of the instant bench whose held values carry the given delay per side."""
    stop = instant.PERIODS * instant.PERIOD
    time = np.arange(0.0, stop + STEP, STEP)
    phase = np.mod(time, instant.PERIOD)
    edge = instant.EDGE
    high = np.interp(phase, [0, edge, instant.HIGH + edge, instant.HIGH + 2 * edge,
                             instant.PERIOD], [0, 1, 1, 0, 0])
    if swap_clock:
        high = 1 - high
    clk = VDD * high
    fall = instant.FALL
    hold = VDD * np.interp(phase, [0, fall + HOLD_DELAY - 0.1e-9, fall + HOLD_DELAY + 0.1e-9,
                                   instant.PERIOD - 1e-9, instant.PERIOD], [0, 0, 1, 1, 0])
    volts = {"clk": clk, "vdd": np.full_like(time, VDD), "xdut.hold": hold,
             "xdut.hold_b": VDD - hold, "xdut.track": clk.copy(), "xdut.track_b": VDD - clk}
    if excursion:
        line, value = excursion
        volts[f"xdut.{line}"] = volts[f"xdut.{line}"] + value * (phase > fall) * (phase < fall + 1e-9)

    open_at = open_at or {}
    for side in instant.SIDES:
        source = np.interp(time, *zip(*instant.source_points(side)))
        pin, held, gate = source.copy(), source.copy(), source + BOOST
        bottom = source.copy()
        for index in range(instant.WARM_UP, instant.PERIODS):
            level, direction = instant.ramp(index)[side]
            start = instant.period_start(index)
            t_clk = start + fall
            delay = delays[side][level]
            value = instant.LEVELS[level] + direction * instant.SLOPE * delay
            in_hold = (time >= t_clk) & (time < start + instant.PERIOD)
            held[in_hold] = value
            opening = open_at.get((side, level), 0.5e-9)
            falling = (time >= t_clk) & (time < start + instant.PERIOD)
            gate[falling] = np.interp(time[falling] - t_clk,
                                      [0, opening, opening + GATE_FALL],
                                      [BOOST, THRESHOLDS[level], 0.0]) + pin[falling]
            if bottom_kick and bottom_kick[0] == (side, level):
                window = (time > t_clk) & (time < t_clk + 0.2e-9)
                bottom[window] += bottom_kick[1]
        volts[f"vin{side}"] = pin
        volts[f"source{side}"] = source
        volts[f"vh{side}"] = held
        volts[f"xdut.xcore.gate{side}"] = gate
        volts[f"xdut.xcore.bottom{side}"] = bottom
    return time, volts


def figures(time, volts):
    values, info = instant.analyse(time, volts, VDD, THRESHOLDS)
    return {name: value for name, value, _ in values}, info


def both(delay):
    return {"p": delay, "n": delay}


# known delays

def test_even_and_odd_parts_are_recovered():
    delay = quadratic(-1.0e-9, -150e-12, 30e-12)
    result, _ = figures(*synthetic(both(delay)))
    assert result["even_ps"] == pytest.approx(30.0, abs=0.5)
    assert result["odd_ns"] == pytest.approx(0.150, abs=0.001)
    assert result["delay_mid_ns"] == pytest.approx(-1.0, abs=0.001)


def test_a_factor_of_two_in_curvature_shows():
    small, _ = figures(*synthetic(both(quadratic(0.0, 0.0, 20e-12))))
    large, _ = figures(*synthetic(both(quadratic(0.0, 0.0, 40e-12))))
    assert large["even_ps"] / small["even_ps"] == pytest.approx(2.0, rel=0.03)


def test_sign_of_the_curvature_is_kept_in_the_listing():
    _, info = figures(*synthetic(both(quadratic(0.0, 0.0, -25e-12))))
    assert any("even part -25." in line for line in info)
    _, info = figures(*synthetic(both(quadratic(0.0, 0.0, 25e-12))))
    assert any("even part +25." in line for line in info)


def test_worse_side_is_reported_in_either_order():
    good, bad = quadratic(0.0, -0.1e-9, 5e-12), quadratic(0.0, -0.3e-9, 45e-12)
    first, _ = figures(*synthetic({"p": good, "n": bad}))
    second, _ = figures(*synthetic({"p": bad, "n": good}))
    for result in (first, second):
        assert result["even_ps"] == pytest.approx(45.0, abs=0.5)
        assert result["odd_ns"] == pytest.approx(0.3, abs=0.002)


# opening, bottom plate and lines

def test_opening_margin_is_the_tightest_edge_in_either_order():
    late = {("p", 0): 1.5e-9}
    result, info = figures(*synthetic(both(quadratic(0.0, 0.0, 0.0)), open_at=late))
    assert result["open_margin_ns"] == pytest.approx(HOLD_DELAY * 1e9 - 1.5, abs=0.02)
    assert any("side p at 0.25 V" in line for line in info)
    late = {("n", 4): 1.8e-9}
    result, info = figures(*synthetic(both(quadratic(0.0, 0.0, 0.0)), open_at=late))
    assert result["open_margin_ns"] == pytest.approx(HOLD_DELAY * 1e9 - 1.8, abs=0.02)
    assert any("side n at 1.25 V" in line for line in info)


def test_switch_opening_after_hold_gives_a_negative_margin():
    late = {("n", 2): HOLD_DELAY + 0.5e-9}
    result, _ = figures(*synthetic(both(quadratic(0.0, 0.0, 0.0)), open_at=late))
    assert result["open_margin_ns"] == pytest.approx(-0.5, abs=0.02)


def test_bottom_plate_move_before_opening_is_seen():
    result, info = figures(*synthetic(both(quadratic(0.0, 0.0, 0.0)),
                                      bottom_kick=(("n", 3), -0.035)))
    assert result["bottom_move_mv"] == pytest.approx(35.0, abs=0.5)
    assert any("side n at 1 V" in line for line in info)


def test_line_excursion_names_the_worst_line_in_either_order():
    for line, value in (("hold_b", 0.030), ("track", -0.045)):
        result, info = figures(*synthetic(both(quadratic(0.0, 0.0, 0.0)),
                                          excursion=(line, value)))
        assert result["line_excursion_mv"] == pytest.approx(abs(value) * 1e3, abs=0.5)
        assert any(f"{line} {abs(value) * 1e3:.1f} mV" in text for text in info)


# bad input

def test_swapped_clock_phase_fails():
    with pytest.raises(instant.InstantError, match="clk does not fall"):
        figures(*synthetic(both(quadratic(0.0, 0.0, 0.0)), swap_clock=True))


def test_missing_node_fails():
    time, volts = synthetic(both(quadratic(0.0, 0.0, 0.0)))
    del volts["xdut.xcore.gaten"]
    with pytest.raises(instant.InstantError, match="gaten"):
        figures(time, volts)


def test_short_data_fails():
    time, volts = synthetic(both(quadratic(0.0, 0.0, 0.0)))
    keep = time < instant.PERIODS * instant.PERIOD / 2
    with pytest.raises(instant.InstantError, match="data end"):
        figures(time[keep], {name: wave[keep] for name, wave in volts.items()})


def test_switch_that_never_opens_fails():
    time, volts = synthetic(both(quadratic(0.0, 0.0, 0.0)))
    volts["xdut.xcore.gatep"] = volts["vinp"] + BOOST
    with pytest.raises(instant.InstantError, match="does not open"):
        figures(time, volts)


def test_threshold_sweep_is_read(tmp_path):
    squares = instant.SWITCH_W / instant.SWITCH_L
    for index, level in enumerate(instant.LEVELS):
        gate = np.linspace(level, level + 1.5, 301)
        threshold = 0.5 + 0.1 * index
        current = instant.VT_CURRENT * squares * np.exp((gate - level - threshold) / 0.04)
        np.savetxt(tmp_path / f"vt_{index}.txt", np.column_stack([gate, gate, -current]))
    found = instant.read_thresholds(tmp_path)
    assert found == pytest.approx(0.5 + 0.1 * np.arange(5), abs=2e-3)


def test_garbled_threshold_sweep_fails(tmp_path):
    for index in range(len(instant.LEVELS)):
        (tmp_path / f"vt_{index}.txt").write_text("gate current\nnot numbers\n")
    with pytest.raises(instant.InstantError):
        instant.read_thresholds(tmp_path)


def test_missing_threshold_sweep_fails(tmp_path):
    with pytest.raises(instant.InstantError, match="cannot read"):
        instant.read_thresholds(tmp_path)


def test_garbled_raw_file_fails(tmp_path):
    raw = tmp_path / "instant.raw"
    raw.write_bytes(b"Title: nothing\nNo. Variables: 2\n")
    with pytest.raises(instant.stress.StressError):
        instant.stress.read_raw(raw)
