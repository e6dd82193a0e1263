"""Behavioural model of the SWATH differential track-and-hold.

Each side is a source resistance R_s into the input pin (C_in in track), the switch R_on(v_in)
into the hold node (C_H,tr in track, C_H in hold). The switch opens at t_a(v_in) after the clk
edge, leaves the charge Q_inj(v_in) on the hold node, and in hold lets a fraction alpha_ft of
the input's change through. kT/C noise is added to every held value.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from numpy.polynomial import Polynomial

BOLTZMANN = 1.380649e-23

# track integration, kept from KEPT before the edge to AFTER_EDGE after it
WINDOW = 150e-9
STEP = 40e-12
KEPT = 10e-9
AFTER_EDGE = 10e-9


class ModelError(Exception):
    pass


def constant(value):
    return Polynomial([value])


@dataclass(frozen=True)
class Side:
    """One side's terms, with v_in in volts and SI units throughout."""
    ron: Polynomial = field(default_factory=lambda: constant(0.0))        # R_on(v_in), ohm
    aperture: Polynomial = field(default_factory=lambda: constant(0.0))   # t_a(v_in), s
    charge: Polynomial = field(default_factory=lambda: constant(0.0))     # Q_inj(v_in), C
    c_in: float = 0.0               # C_in, input pin in track, F
    c_track: float = 1e-12          # C_H,tr, hold node in track, F
    c_hold: float = 1e-12           # C_H, hold node in hold, F
    feedthrough: float = 0.0        # alpha_ft, hold node change per input change in hold


@dataclass(frozen=True)
class Sampler:
    positive: Side
    negative: Side
    source_resistance: float = 1e3  # R_s
    temperature: float = 27.0       # C, for kT/C
    noise: bool = True

    def side(self, name):
        return {"p": self.positive, "n": self.negative}[name]

    def without(self, *terms):
        """The same sampler with the named terms set to zero (ron, aperture, charge, c_in,
        feedthrough, source, noise)."""
        sides = []
        for side in (self.positive, self.negative):
            changes = {}
            for term in ("ron", "aperture", "charge"):
                if term in terms:
                    changes[term] = constant(0.0)
            for term in ("c_in", "feedthrough"):
                if term in terms:
                    changes[term] = 0.0
            sides.append(replace(side, **changes))
        return replace(self, positive=sides[0], negative=sides[1],
                       source_resistance=0.0 if "source" in terms else self.source_resistance,
                       noise=self.noise and "noise" not in terms)

    def sample(self, source_p, source_n, edges, reads, rng=None):
        """Held values of both sides at the read times, for clk falling at the edges."""
        held_p = held(self.positive, self.source_resistance, source_p, edges, reads)
        held_n = held(self.negative, self.source_resistance, source_n, edges, reads)
        if self.noise:
            if rng is None:
                raise ModelError("kT/C noise needs a seeded generator")
            held_p = held_p + rng.normal(0.0, ktc_noise(self.positive, self.temperature),
                                         len(edges))
            held_n = held_n + rng.normal(0.0, ktc_noise(self.negative, self.temperature),
                                         len(edges))
        return held_p, held_n


def ktc_noise(side, temperature):
    """v_n = sqrt(k T / C_H)."""
    return math.sqrt(BOLTZMANN * (temperature + 273.15) / side.c_hold)


def track(side, source_resistance, source, edges):
    """Hold node voltage on a grid around each edge, tracking through R_s and R_on(v_in).

    C_in dv_in/dt = (v_s - v_in)/R_s - (v_in - v_h)/R_on(v_in)
    C_H,tr dv_h/dt = (v_in - v_h)/R_on(v_in)
    """
    edges = np.asarray(edges, dtype=float)
    if side.c_in < 0 or side.c_track <= 0:
        raise ModelError(f"capacitances must be positive: C_in {side.c_in}, "
                         f"C_H,tr {side.c_track}")

    ron_range = side.ron(np.linspace(0.0, 2.0, 41))
    if np.any(ron_range < 0):
        raise ModelError("R_on(v_in) is negative inside 0 to 2 V")
    ideal_switch = bool(np.all(ron_range == 0))
    if source_resistance < 0:
        raise ModelError(f"R_s must not be negative: {source_resistance}")

    # RK4 needs a step below the fast pole of the pin node
    step = STEP
    if source_resistance > 0 and not ideal_switch and side.c_in > 0:
        ron_low = float(np.min(ron_range))
        fast = side.c_in * source_resistance * ron_low / (source_resistance + ron_low)
        step = min(STEP, fast / 2) if fast > 0 else STEP
    if step < 1e-13:
        raise ModelError(f"track step {step:.3g} s, the pin node is too fast to integrate")
    count = int(round((WINDOW + AFTER_EDGE) / step))
    offsets = -WINDOW + step * np.arange(count + 1)
    kept = offsets >= -KEPT

    # ideal tracking where both resistances vanish
    if source_resistance == 0 and ideal_switch:
        return offsets[kept], source(edges[:, None] + offsets[None, kept])

    def slope(time, pin, hold):
        drive = source(time)
        if ideal_switch:
            change = (drive - hold) / (source_resistance * (side.c_in + side.c_track))
            return change, change
        if source_resistance == 0 or side.c_in == 0:
            # no pin capacitance: R_s and R_on in series
            series = source_resistance + side.ron(drive)
            return np.zeros_like(pin), (drive - hold) / (series * side.c_track)
        current = (pin - hold) / side.ron(pin)
        return ((drive - pin) / source_resistance - current) / side.c_in, current / side.c_track

    pin = source(edges + offsets[0])
    hold = pin.copy()
    first = int(np.argmax(kept))
    trace = np.empty((len(edges), len(offsets) - first))

    # fourth-order Runge-Kutta at a fixed step, all samples at once
    for index in range(1, len(offsets)):
        time = edges + offsets[index - 1]
        k1 = slope(time, pin, hold)
        k2 = slope(time + step / 2, pin + step / 2 * k1[0], hold + step / 2 * k1[1])
        k3 = slope(time + step / 2, pin + step / 2 * k2[0], hold + step / 2 * k2[1])
        k4 = slope(time + step, pin + step * k3[0], hold + step * k3[1])
        pin = pin + step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        hold = hold + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1])
        if index >= first:
            trace[:, index - first] = hold
    if not np.all(np.isfinite(trace)):
        raise ModelError("track integration diverged")
    return offsets[kept], trace


def held(side, source_resistance, source, edges, reads):
    """v_h at the read: v_h(t_s) + Q_inj/C_H + alpha_ft (v_s(t_read) - v_s(t_s))."""
    edges, reads = np.asarray(edges, dtype=float), np.asarray(reads, dtype=float)
    offsets, trace = track(side, source_resistance, source, edges)
    at_edge = np.array([np.interp(0.0, offsets, row) for row in trace])

    aperture = side.aperture(at_edge)
    if np.any(aperture < offsets[0]) or np.any(aperture > offsets[-1]):
        raise ModelError(f"aperture delay {aperture.min():.3g} to {aperture.max():.3g} s is "
                         f"outside the tracked window")
    sampled = np.array([np.interp(delay, offsets, row) for delay, row in zip(aperture, trace)])
    instants = edges + aperture

    pedestal = side.charge(sampled) / side.c_hold
    leak = side.feedthrough * (source(reads) - source(instants))
    return sampled + pedestal + leak
