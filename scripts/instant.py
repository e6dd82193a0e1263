#!/usr/bin/env python3
"""Sampling-instant bench: ramps through the clk falling edge, the switch opening and the lines."""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import stress  # noqa: E402
import waves  # noqa: E402

HIERARCHY = stress.HIERARCHY

# clock
PERIOD = 500e-9
EDGE = 0.5e-9
HIGH = 199.5e-9
FALL = HIGH + EDGE + EDGE / 2
RAMP = 1e-6

# input: five levels of each side, a rising and a falling ramp at each
LEVELS = (0.25, 0.5, 0.75, 1.0, 1.25)
COMMON_MODE = 0.75
AMPLITUDE = 0.5
SLOPE = 3e6
RAMP_BEFORE = 45e-9
RAMP_AFTER = 6e-9
MOVE_AT, MOVE_TIME = 400e-9, 5e-9
SOURCE_RESISTANCE = 1e3
WARM_UP = 4
PERIODS = WARM_UP + 2 * len(LEVELS)
HELD_READ = 150e-9

# time steps near every clk edge
FINE_STEP = stress.FINE_STEP
FINE_BEFORE = 0.5e-9
FINE_AFTER = 6e-9
TMAX = 0.5e-9

# The switch's threshold at each level is the gate-source voltage for 100 nA per square,
# with 50 mV across the channel and the body on vss.
VT_CURRENT = 100e-9
VT_DRAIN = 0.05
SWITCH_W, SWITCH_L = 1.2, 0.15

LINES = ("track", "track_b", "hold", "hold_b")
SIDES = ("p", "n")


class InstantError(Exception):
    pass


@dataclass
class Edge:
    """One side at one falling clk edge."""
    side: str
    level: int
    direction: int
    t_clk: float
    t_open: float
    t_hold: float
    held: float
    bottom_move: float


def period_start(index):
    return index * PERIOD


def ramp(index):
    """Level index and direction (+1 rising) of each side in ramp period index."""
    # Both sides fall at one edge and rise at the next. The comparator load's tail keeps the
    # highest input of the last few hundred ns at 125 C, so each side's rising ramp must follow
    # its own falling ramp at that level, or the two sides see different loads.
    level, rising = divmod(index - WARM_UP, 2)
    direction = 1 if rising else -1
    return {"p": (level, direction), "n": (len(LEVELS) - 1 - level, direction)}


def source_points(side):
    """PWL corners of one side's source."""
    first = ramp(WARM_UP)[side]
    points = [(0.0, LEVELS[first[0]] - first[1] * SLOPE * RAMP_BEFORE)]
    for index in range(WARM_UP, PERIODS):
        level, direction = ramp(index)[side]
        centre = LEVELS[level]
        edge = period_start(index) + FALL
        start = centre - direction * SLOPE * RAMP_BEFORE
        move = period_start(index) - PERIOD + MOVE_AT
        points += [(move, points[-1][1]), (move + MOVE_TIME, start),
                   (edge - RAMP_BEFORE, start),
                   (edge + RAMP_AFTER, centre + direction * SLOPE * RAMP_AFTER)]
    return points


def fine_windows():
    windows = []
    for index in range(1, PERIODS):
        start = period_start(index)
        for edge in (start, start + HIGH + EDGE):
            windows.append((edge - FINE_BEFORE, edge + EDGE + FINE_AFTER))
    return windows


def nodes():
    names = ["clk", "vdd", "vinp", "vinn", "vhp", "vhn", "sourcep", "sourcen"]
    names += [f"xdut.{line}" for line in LINES]
    for side in SIDES:
        names += [f"xdut.xcore.gate{side}", f"xdut.xcore.bottom{side}"]
    return names


def transient_deck(includes, vdd, title):
    stop = PERIODS * PERIOD
    saves = nodes()
    save_lines = [" ".join(f"v({name})" for name in saves[i:i + 6])
                  for i in range(0, len(saves), 6)]
    text = [
        f"* {title}",
        *[f".include {include}" for include in includes],
        "",
        f"Vdd vdd 0 PWL(0 0 {RAMP * 1e9:g}n {vdd})",
        f"Vclk clk 0 PULSE(0 {vdd} 0 {EDGE * 1e9:g}n {EDGE * 1e9:g}n {HIGH * 1e9:g}n "
        f"{PERIOD * 1e9:g}n)",
        f"Vsp sourcep 0 {stress.pwl_text(source_points('p'))}",
        f"Vsn sourcen 0 {stress.pwl_text(source_points('n'))}",
        f"Rsp sourcep vinp {SOURCE_RESISTANCE:g}",
        f"Rsn sourcen vinn {SOURCE_RESISTANCE:g}",
        "Xdut clk vinp vinn vhp vhn vdd 0 swath",
        "Xload vhp vhn vdd 0 swath_cmp_load",
        "",
        "* forced time points near the clk edges",
        f"Vfine fine 0 {stress.pwl_text(stress.breakpoint_points(fine_windows()))}",
        "Rfine fine 0 1k",
        "",
        ".control",
        "set filetype=binary",
        *[f"save {line}" for line in save_lines],
        f"tran 0.1n {stop * 1e9:.3f}n 0 {TMAX * 1e9:g}n",
        "write instant.raw",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(text)


def threshold_deck(includes, vdd, title):
    """DC sweeps of the switch's gate at each level, for its own threshold."""
    sweeps = []
    for index, level in enumerate(LEVELS):
        sweeps += [f"alter Vs dc={level}", f"alter Vd dc={level + VT_DRAIN}",
                   f"dc Vg {level} {level + vdd} 1m",
                   f"wrdata vt_{index}.txt v(g) i(Vd)"]
    return "\n".join([
        f"* {title}",
        *[f".include {include}" for include in includes],
        "",
        "Vg g 0 0",
        "Vs s 0 0",
        "Vd d 0 0",
        "Xsw s d g 0 swath_switch",
        "",
        ".control",
        "set wr_singlescale",
        *sweeps,
        "quit",
        ".endc",
        ".end",
        "",
    ])


def read_thresholds(folder):
    squares = SWITCH_W / SWITCH_L
    target = VT_CURRENT * squares
    thresholds = []
    for index, level in enumerate(LEVELS):
        path = folder / f"vt_{index}.txt"
        try:
            rows = np.loadtxt(path)
        except (OSError, ValueError) as error:
            raise InstantError(f"cannot read {path}: {error}")
        if rows.ndim != 2 or rows.shape[1] < 3 or len(rows) < 10:
            raise InstantError(f"{path}: expected columns gate, v(g), i(Vd)")
        gate, current = rows[:, 0], -rows[:, 2]
        above = np.nonzero(current >= target)[0]
        if len(above) == 0 or above[0] == 0:
            raise InstantError(f"{path}: the switch never crosses {target * 1e6:.2f} uA")
        k = above[0]
        fraction = (target - current[k - 1]) / (current[k] - current[k - 1])
        thresholds.append(gate[k - 1] + fraction * (gate[k] - gate[k - 1]) - level)
    return np.array(thresholds)


def cross(time, wave, level, direction, after):
    """First time after `after` at which wave crosses level (direction "fall" or "rise")."""
    start = np.searchsorted(time, after)
    above = wave[start:] > level
    if direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) == 0:
        return None
    k = start + index[0]
    return float(time[k] + (level - wave[k]) * (time[k + 1] - time[k]) / (wave[k + 1] - wave[k]))


def require(volts, names):
    missing = [name for name in names if name not in volts]
    if missing:
        raise InstantError(f"nodes missing from the data: {', '.join(missing)}")


def read_edges(time, volts, vdd, thresholds):
    """The ramp edges of both sides, with the switch opening and hold rising."""
    require(volts, [name for name in nodes() if not name.startswith("source")])
    if len(thresholds) != len(LEVELS):
        raise InstantError(f"{len(thresholds)} thresholds for {len(LEVELS)} levels")
    half = vdd / 2
    if time[-1] < PERIODS * PERIOD * (1 - 1e-6):
        raise InstantError(f"the data end at {time[-1] * 1e6:.3f} us, before "
                           f"{PERIODS * PERIOD * 1e6:.3f} us")
    edges = []
    for index in range(WARM_UP, PERIODS):
        start = period_start(index)
        t_clk = cross(time, volts["clk"], half, "fall", start + HIGH - 5e-9)
        if t_clk is None or abs(t_clk - (start + FALL)) > 1e-9:
            raise InstantError(f"clk does not fall through {half:.3f} V near "
                               f"{(start + FALL) * 1e9:.2f} ns")
        t_hold = cross(time, volts["xdut.hold"], half, "rise", t_clk)
        if t_hold is None or t_hold > t_clk + 50e-9:
            raise InstantError(f"hold does not rise within 50 ns of the edge at "
                               f"{t_clk * 1e9:.2f} ns")
        for side in SIDES:
            level, direction = ramp(index)[side]
            gate, pin = volts[f"xdut.xcore.gate{side}"], volts[f"vin{side}"]
            channel = np.minimum(pin, volts[f"vh{side}"])
            t_open = cross(time, gate - channel, thresholds[level], "fall", t_clk - 2e-9)
            if t_open is None or t_open > t_clk + 50e-9:
                raise InstantError(f"side {side}: the switch does not open within 50 ns of "
                                   f"the edge at {t_clk * 1e9:.2f} ns")
            window = (time >= t_clk) & (time <= t_open)
            move = volts[f"xdut.xcore.bottom{side}"][window] - pin[window]
            bottom_move = float(np.max(np.abs(move))) if move.size else 0.0
            held = float(np.interp(t_clk + HELD_READ, time, volts[f"vh{side}"]))
            edges.append(Edge(side, level, direction, t_clk, t_open, t_hold, held,
                              bottom_move))
    return edges


def instants(edges, side):
    """Effective sampling delay at each level: (up - down) / 2S, from the held values."""
    held = {(edge.level, edge.direction): edge.held for edge in edges if edge.side == side}
    delay = np.zeros(len(LEVELS))
    for level in range(len(LEVELS)):
        if (level, 1) not in held or (level, -1) not in held:
            raise InstantError(f"side {side}: level {LEVELS[level]} lacks a rising or "
                               f"falling ramp")
        delay[level] = (held[level, 1] - held[level, -1]) / (2 * SLOPE)
    return delay


def parts(delay):
    """Even part (b A^2) and odd part end to end (c 2A) of a quadratic fit over the range."""
    x = np.array(LEVELS) - COMMON_MODE
    curvature, slope, _ = np.polyfit(x, delay, 2)
    return curvature * AMPLITUDE ** 2, slope * 2 * AMPLITUDE


def line_excursion(time, volts, vdd, after):
    """Largest excursion of each shared clock line past vss or vdd, after the given time."""
    require(volts, ["vdd"] + [f"xdut.{line}" for line in LINES])
    mask = time >= after
    if not mask.any():
        raise InstantError(f"no data after {after * 1e6:.3f} us")
    supply = volts["vdd"][mask]
    result = {}
    for line in LINES:
        wave = volts[f"xdut.{line}"][mask]
        result[line] = float(max(np.max(wave - supply), np.max(-wave), 0.0))
    return result


def analyse(time, volts, vdd, thresholds):
    edges = read_edges(time, volts, vdd, thresholds)
    info = []
    delays, even, odd = {}, {}, {}
    for side in SIDES:
        delay = delays[side] = instants(edges, side)
        even[side], odd[side] = parts(delay)
        listed = ", ".join(f"{value * 1e9:.4f}" for value in delay)
        info.append(f"side {side}: effective delay {listed} ns at "
                    f"{', '.join(f'{level:g}' for level in LEVELS)} V; even part "
                    f"{even[side] * 1e12:+.1f} ps, odd part {odd[side] * 1e12:+.1f} ps")
    worst_even = max(SIDES, key=lambda side: abs(even[side]))
    worst_odd = max(SIDES, key=lambda side: abs(odd[side]))
    margins = [edge.t_hold - edge.t_open for edge in edges]
    tightest = edges[int(np.argmin(margins))]
    moved = max(edges, key=lambda edge: edge.bottom_move)
    lines = line_excursion(time, volts, vdd, RAMP + PERIOD)
    worst_line = max(lines, key=lines.get)
    info.append(f"tightest opening: side {tightest.side} at {LEVELS[tightest.level]:g} V, "
                f"open {(tightest.t_open - tightest.t_clk) * 1e9:.3f} ns and hold "
                f"{(tightest.t_hold - tightest.t_clk) * 1e9:.3f} ns after clk")
    info.append(f"largest bottom-plate move before opening: side {moved.side} at "
                f"{LEVELS[moved.level]:g} V, {moved.bottom_move * 1e3:.2f} mV")
    info.append("line excursion past a rail: " + ", ".join(
        f"{line} {value * 1e3:.1f} mV" for line, value in lines.items()))
    opens = [edge.t_open - edge.t_clk for edge in edges]
    figures = [
        ("even_ps", abs(even[worst_even]) * 1e12, 2),
        ("odd_ns", abs(odd[worst_odd]) * 1e9, 4),
        ("delay_mid_ns", float(np.mean([delays[side][2] for side in SIDES])) * 1e9, 4),
        ("open_latest_ns", max(opens) * 1e9, 4),
        ("open_margin_ns", min(margins) * 1e9, 4),
        ("bottom_move_mv", moved.bottom_move * 1e3, 3),
        ("line_excursion_mv", lines[worst_line] * 1e3, 2),
    ]
    return figures, info


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", choices=sorted(HIERARCHY), default="swath")
    args = parser.parse_args(argv)

    header = stress.environment("SIGNOFF_HEADER")
    netlist = stress.environment("SIGNOFF_NETLIST")
    folder = Path(stress.environment("SIGNOFF_DIR"))
    try:
        vdd = float(stress.environment("SIGNOFF_VDD"))
    except ValueError:
        raise InstantError("SIGNOFF_VDD is not a number")
    corner = os.environ.get("SIGNOFF_CORNER", "no corner")
    includes = [header, netlist] + [str(ROOT / name) for name in HIERARCHY[args.top]]

    deck = folder / "instant_vt.sp"
    deck.write_text(threshold_deck(includes, vdd, f"SWATH switch threshold, {corner}"))
    stress.run_ngspice(deck, folder / "instant_vt.log")
    thresholds = read_thresholds(folder)

    deck = folder / "instant.sp"
    raw = folder / "instant.raw"
    if raw.exists():
        raw.unlink()
    deck.write_text(transient_deck(includes, vdd, f"SWATH sampling instant, {corner}"))
    stress.run_ngspice(deck, folder / "instant.log")
    time, volts = stress.read_raw(raw)
    stress.check_fine_steps(time, fine_windows(), FINE_STEP)

    figures, info = analyse(time, volts, vdd, thresholds)
    info.insert(0, "switch threshold " + ", ".join(f"{value:.3f}" for value in thresholds)
                + " V at " + ", ".join(f"{level:g}" for level in LEVELS) + " V")
    waves.report(figures, info)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (InstantError, stress.StressError, waves.WaveError) as error:
        print(f"instant.py: {error}", file=sys.stderr)
        sys.exit(1)
