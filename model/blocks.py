"""Block bench of the model: its stimulus, and the model's terms read from its waveforms."""

from dataclasses import dataclass

import numpy as np
from numpy.polynomial import Polynomial

from swath_model import ModelError, Side

# clock, as the sfdr bench drives it
PERIOD = 500e-9
EDGE = 0.5e-9
HIGH = 199.5e-9
FALL = HIGH + EDGE + EDGE / 2

# input levels of each side, and the groups of periods
LEVELS = np.round(np.linspace(0.25, 1.25, 11), 4)
WARM_UP = 4
DC_FIRST = WARM_UP
RAMP_FIRST = DC_FIRST + len(LEVELS)
PERIODS = RAMP_FIRST + 2 * len(LEVELS)
SOURCE_RESISTANCE = 1e3

# DC periods: a test current into the hold node in track, a charge in hold, a level step
RON_CURRENT = 10e-6
RON_START, RON_STOP, RON_READ, RON_BASE = 40e-9, 120e-9, 115e-9, 190e-9
HELD_READ = 300e-9
CHARGE_CURRENT = 5e-6
CHARGE_START, CHARGE_TIME = 320e-9, 20e-9
CHARGE_BEFORE, CHARGE_AFTER = 315e-9, 360e-9
LEVEL_MOVE, MOVE_TIME = 480e-9, 5e-9
STEP_BEFORE, STEP_AFTER = 470e-9, 495e-9
MIN_STEP = 0.02

# ramp periods: a source ramp through the clk falling edge, rising and falling at each level
SLOPE = 3e6
RAMP_BEFORE = 45e-9
RAMP_AFTER = 6e-9
LAG_READ = FALL - 2e-9

COLUMNS = ("time", "clk", "vsp", "vsn", "vinp", "vinn", "vhp", "vhn")
FIT_ORDER = 4


def period_start(index):
    return index * PERIOD


def ramp_period(index):
    """Level index and direction (+1 rising) of each side in ramp period index."""
    level, falling = divmod(index - RAMP_FIRST, 2)
    direction = -1 if falling else 1
    return {"p": (level, direction), "n": (len(LEVELS) - 1 - level, -direction)}


def dc_level(index, side):
    level = index - DC_FIRST
    return level if side == "p" else len(LEVELS) - 1 - level


def source_points(side):
    """PWL corners of one side's source."""
    points = [(0.0, LEVELS[dc_level(DC_FIRST, side)])]

    def move(time, value):
        points.append((time, points[-1][1]))
        points.append((time + MOVE_TIME, value))

    for index in range(DC_FIRST + 1, RAMP_FIRST):
        move(period_start(index) - PERIOD + LEVEL_MOVE, LEVELS[dc_level(index, side)])
    for index in range(RAMP_FIRST, PERIODS):
        level, direction = ramp_period(index)[side]
        centre = LEVELS[level]
        edge = period_start(index) + FALL
        start = centre - direction * SLOPE * RAMP_BEFORE
        move(period_start(index) - PERIOD + LEVEL_MOVE, start)
        points.append((edge - RAMP_BEFORE, start))
        points.append((edge + RAMP_AFTER, centre + direction * SLOPE * RAMP_AFTER))
    return points


def current_points():
    """PWL corners of the test current into each hold node."""
    points = [(0.0, 0.0)]
    for index in range(DC_FIRST, RAMP_FIRST):
        start = period_start(index)
        for begin, length, value in ((RON_START, RON_STOP - RON_START, RON_CURRENT),
                                     (CHARGE_START, CHARGE_TIME, CHARGE_CURRENT)):
            points += [(start + begin, 0.0), (start + begin + 1e-9, value),
                       (start + begin + length, value), (start + begin + length + 1e-9, 0.0)]
    return points


def pwl(points):
    rows = [f"{time * 1e9:.4f}n {value:.6f}" for time, value in points]
    lines = ["+ " + "  ".join(rows[index:index + 4]) for index in range(0, len(rows), 4)]
    return "pwl(\n" + "\n".join(lines) + ")"


def deck(includes, title):
    """The block bench: the whole sampler from a supply ramp, in the sfdr bench's clock."""
    stop = PERIODS * PERIOD
    include_lines = "\n".join(f".include {path}" for path in includes)
    names = " ".join(f"v({name})" for name in COLUMNS[1:])
    return f"""* {title}

Vsup vdd 0 pwl(0 0 1u {{vdd}})
Vclk01 clk01 0 pulse(0 1 0 0.5n 0.5n 199.5n 500n)
Bclk clk 0 v=v(vdd)*v(clk01)

Vsp vsp 0 {pwl(source_points("p"))}
Vsn vsn 0 {pwl(source_points("n"))}
Rsp vsp vinp {SOURCE_RESISTANCE:g}
Rsn vsn vinn {SOURCE_RESISTANCE:g}

* test currents into the hold nodes
Itp 0 vhp {pwl(current_points())}
Itn 0 vhn {pwl(current_points())}

{include_lines}
Xdut clk vinp vinn vhp vhn vdd 0 swath
Xload vhp vhn vdd 0 swath_cmp_load

* Gear at 0.2 ns: the trapezoidal rule at 0.5 ns stopped on a time step too small at a source
* move with the core as schematic at tt, and Gear at 0.5 ns did so at ff, 1.95 V, -40 C.
* reltol 1e-5 in place of the configuration's 1e-4: the aperture delay and the injected charge
* differ by a few ps and some tens of aF over the range, which is what sets SFDR near 100 dB, and at
* 1e-4 the model missed the transistors by 3.2 dB at tt.
.option method=gear reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
save {names}
tran 0.2n {stop * 1e9:.1f}n
linearize
wrdata model_block.txt {names}
.endc
.end
"""


@dataclass
class Readings:
    """Per-level measurements of one side, and the terms fitted to them."""
    levels: np.ndarray
    ron: np.ndarray
    pedestal: np.ndarray
    c_hold: np.ndarray
    feedthrough: np.ndarray
    c_total: np.ndarray
    tau_on: np.ndarray
    aperture: np.ndarray
    ramp_pedestal: np.ndarray

    def side(self):
        c_hold = float(np.mean(self.c_hold))
        c_track = float(np.mean(self.tau_on / self.ron))
        c_in = float(np.mean(self.c_total)) - c_track
        if c_in <= 0:
            raise ModelError(f"C_in {c_in:.3g} F from the ramps is not positive")
        return Side(
            ron=Polynomial.fit(self.levels, self.ron, FIT_ORDER),
            aperture=Polynomial.fit(self.levels, self.aperture, FIT_ORDER),
            charge=Polynomial.fit(self.levels, self.pedestal * c_hold, FIT_ORDER),
            c_in=c_in, c_track=c_track, c_hold=c_hold,
            feedthrough=float(np.mean(self.feedthrough)))


def at(data, name, times):
    return np.interp(times, data["time"], data[name])


def check_clock(data, vdd):
    """The waveform must cover every period and fall where the stimulus expects it."""
    if data["time"][-1] < PERIODS * PERIOD * (1 - 1e-6):
        raise ModelError(f"block bench data end at {data['time'][-1] * 1e6:.3f} us, before "
                         f"{PERIODS * PERIOD * 1e6:.3f} us")
    for index in (DC_FIRST, RAMP_FIRST, PERIODS - 1):
        start = period_start(index)
        high = at(data, "clk", start + FALL - 20e-9)
        low = at(data, "clk", start + FALL + 20e-9)
        if not (high > 0.9 * vdd and low < 0.1 * vdd):
            raise ModelError(f"clk is not high before and low after {start + FALL:.4g} s")


def read_side(data, side):
    source, pin, hold = f"vs{side}", f"vin{side}", f"vh{side}"
    count = len(LEVELS)
    ron, pedestal, c_hold, feedthrough = (np.zeros(count) for _ in range(4))
    steps = np.full(count, np.nan)

    # DC periods
    for index in range(DC_FIRST, RAMP_FIRST):
        start = period_start(index)
        level = dc_level(index, side)
        drop = at(data, hold, start + RON_READ) - at(data, pin, start + RON_READ)
        base = at(data, hold, start + RON_BASE) - at(data, pin, start + RON_BASE)
        ron[level] = (drop - base) / RON_CURRENT
        pedestal[level] = at(data, hold, start + HELD_READ) - at(data, pin, start + RON_BASE)
        rise = at(data, hold, start + CHARGE_AFTER) - at(data, hold, start + CHARGE_BEFORE)
        c_hold[level] = CHARGE_CURRENT * CHARGE_TIME / rise
        moved = at(data, pin, start + STEP_AFTER) - at(data, pin, start + STEP_BEFORE)
        if abs(moved) >= MIN_STEP:
            steps[level] = (at(data, hold, start + STEP_AFTER)
                            - at(data, hold, start + STEP_BEFORE)) / moved
    feedthrough = steps[np.isfinite(steps)]
    if len(feedthrough) < count // 2:
        raise ModelError(f"{len(feedthrough)} hold steps of {MIN_STEP} V or more, need "
                         f"{count // 2}")
    if np.any(ron <= 0) or np.any(c_hold <= 0):
        raise ModelError(f"side {side}: R_on or C_H is not positive")

    # ramp periods, one rising and one falling at each level
    lag_total, lag_on, read = {}, {}, {}
    for index in range(RAMP_FIRST, PERIODS):
        level, direction = ramp_period(index)[side]
        start = period_start(index)
        edge = start + FALL
        lag_total[level, direction] = direction * (at(data, source, start + LAG_READ)
                                                   - at(data, hold, start + LAG_READ))
        lag_on[level, direction] = direction * (at(data, pin, start + LAG_READ)
                                                - at(data, hold, start + LAG_READ))
        # hold feedthrough of the ramp's last few ns, referred to the edge
        leak = np.mean(feedthrough) * (at(data, pin, start + HELD_READ) - at(data, pin, edge))
        read[level, direction] = at(data, hold, start + HELD_READ) - leak
    c_total, tau_on, aperture, ramp_pedestal = (np.zeros(count) for _ in range(4))
    for level in range(count):
        lag = (lag_total[level, 1] + lag_total[level, -1]) / 2
        lag_pin = lag - (lag_on[level, 1] + lag_on[level, -1]) / 2
        c_total[level] = lag_pin / (SLOPE * SOURCE_RESISTANCE)
        tau_on[level] = (lag_on[level, 1] + lag_on[level, -1]) / (2 * SLOPE)
        # up - down = 2 S (t_a - tau), with tau the lag from the source to the hold node
        aperture[level] = ((read[level, 1] - read[level, -1]) / (2 * SLOPE)
                           + lag / SLOPE)
        ramp_pedestal[level] = (read[level, 1] + read[level, -1]) / 2 - LEVELS[level]
    if np.any(tau_on <= 0) or np.any(c_total <= 0):
        raise ModelError(f"side {side}: the ramp lags are not positive")

    return Readings(LEVELS.copy(), ron, pedestal, c_hold, feedthrough, c_total, tau_on,
                    aperture, ramp_pedestal)
