"""Tests of the behavioural model, its block-bench reduction and the model bench's failure paths."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from numpy.polynomial import Polynomial

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import blocks  # noqa: E402
from swath_model import BOLTZMANN, ModelError, Sampler, Side, constant  # noqa: E402

from conftest import HOLD_COLUMNS, fall_times, sine, write_bench  # noqa: E402

PERIOD = 500e-9
FALL = blocks.FALL
RATE = 1 / PERIOD
TONE = 31 * RATE / 64


def sources(frequency=TONE, amplitude=0.5):
    def positive(t):
        return 0.75 + amplitude * np.sin(2 * np.pi * frequency * np.asarray(t) + 0.3)

    def negative(t):
        return 0.75 - amplitude * np.sin(2 * np.pi * frequency * np.asarray(t) + 0.3)

    return positive, negative


def ramp(slope, level=0.75, at=0.0):
    def source(t):
        return level + slope * (np.asarray(t) - at)

    return source


def clock(count=16, first=0):
    edges = (first + np.arange(count)) * PERIOD + FALL
    return edges, edges + PERIOD - FALL - 5e-9


IDEAL = Side(c_in=0.0, c_track=1e-12, c_hold=1e-12)


def ideal_sampler(side=IDEAL, source_resistance=0.0):
    return Sampler(side, side, source_resistance=source_resistance, noise=False)


# terms one at a time

TERMS = {
    "ron": dict(ron=Polynomial([800.0, 100.0])),
    "aperture": dict(aperture=Polynomial([2e-9, -3e-10])),
    "charge": dict(charge=Polynomial([-2e-15, 1e-16])),
    "feedthrough": dict(feedthrough=2e-4),
}


@pytest.mark.parametrize("term", sorted(TERMS))
def test_each_term_set_to_zero_gives_the_ideal_sampler(term):
    positive, negative = sources()
    edges, reads = clock()
    side = Side(c_in=0.0, c_track=1e-12, c_hold=1e-12, **TERMS[term])
    sampler = ideal_sampler(side)
    held_p, held_n = sampler.sample(positive, negative, edges, reads)
    assert np.max(np.abs(held_p - positive(edges))) > 1e-6

    held_p, held_n = sampler.without(term).sample(positive, negative, edges, reads)
    assert held_p == pytest.approx(positive(edges), abs=1e-12)
    assert held_n == pytest.approx(negative(edges), abs=1e-12)


def test_all_terms_off_gives_the_ideal_sampler():
    positive, negative = sources()
    edges, reads = clock()
    side = Side(ron=Polynomial([800.0, 100.0]), aperture=Polynomial([2e-9]),
                charge=Polynomial([-2e-15]), c_in=2e-13, c_track=1.04e-12, c_hold=1.05e-12,
                feedthrough=2e-4)
    sampler = Sampler(side, side, source_resistance=1e3, temperature=27)
    terms = ("ron", "aperture", "charge", "feedthrough", "c_in", "source", "noise")
    held_p, held_n = sampler.without(*terms).sample(positive, negative, edges, reads)
    assert held_p - held_n == pytest.approx(positive(edges) - negative(edges), abs=1e-12)


# track-mode delay

@pytest.mark.parametrize("ron, c_in", [(1e3, 0.0), (1e3, 2e-13), (2e3, 2e-13), (500.0, 5e-13)])
def test_known_resistance_and_capacitance_give_the_known_delay(ron, c_in):
    slope = 3e6
    c_track = 1e-12
    side = Side(ron=constant(ron), c_in=c_in, c_track=c_track, c_hold=1e-12)
    edges, reads = clock(4)
    source = ramp(slope, at=edges[0])
    sampler = Sampler(side, side, source_resistance=1e3, noise=False)
    held_p, _ = sampler.sample(source, source, edges, edges)
    delay = 1e3 * (c_in + c_track) + ron * c_track
    assert source(edges) - held_p == pytest.approx(slope * delay, rel=1e-4)


def test_delay_doubles_with_both_time_constants():
    slope = 3e6
    edges, _ = clock(2)
    source = ramp(slope, at=edges[0])

    def lag(ron, source_resistance):
        side = Side(ron=constant(ron), c_in=0.0, c_track=1e-12, c_hold=1e-12)
        sampler = Sampler(side, side, source_resistance=source_resistance, noise=False)
        return source(edges[0]) - sampler.sample(source, source, edges, edges)[0][0]

    assert lag(2e3, 2e3) == pytest.approx(2 * lag(1e3, 1e3), rel=1e-4)


# edge and hold terms, with their signs

def test_aperture_delay_samples_later():
    slope = 3e6
    edges, reads = clock(3)
    source = ramp(slope, at=edges[0])
    side = Side(aperture=constant(1e-9), c_in=0.0, c_track=1e-12, c_hold=1e-12)
    held_p, _ = ideal_sampler(side).sample(source, source, edges, reads)
    assert held_p - source(edges) == pytest.approx(slope * 1e-9, rel=1e-6)

    early = Side(aperture=constant(-1e-9), c_in=0.0, c_track=1e-12, c_hold=1e-12)
    held_p, _ = ideal_sampler(early).sample(source, source, edges, reads)
    assert held_p - source(edges) == pytest.approx(-slope * 1e-9, rel=1e-6)


def test_injected_charge_over_hold_capacitance():
    edges, reads = clock(3)
    source = ramp(0.0)
    side = Side(charge=constant(-2e-15), c_in=0.0, c_track=1e-12, c_hold=0.5e-12)
    held_p, _ = ideal_sampler(side).sample(source, source, edges, reads)
    assert held_p - 0.75 == pytest.approx(-4e-3, rel=1e-9)


def test_hold_feedthrough_follows_the_input_after_sampling():
    slope = 1e6
    edges, reads = clock(3)
    source = ramp(slope, at=edges[0])
    side = Side(feedthrough=1e-3, c_in=0.0, c_track=1e-12, c_hold=1e-12)
    held_p, _ = ideal_sampler(side).sample(source, source, edges, reads)
    expected = source(edges) + 1e-3 * slope * (reads - edges)
    assert held_p == pytest.approx(expected, rel=1e-9)


def test_aperture_outside_the_tracked_window_fails():
    edges, reads = clock(2)
    side = Side(aperture=constant(50e-9), c_in=0.0, c_track=1e-12, c_hold=1e-12)
    with pytest.raises(ModelError, match="aperture"):
        ideal_sampler(side).sample(ramp(0.0), ramp(0.0), edges, reads)


def test_negative_resistance_fails():
    edges, reads = clock(2)
    side = Side(ron=constant(-10.0), c_in=0.0, c_track=1e-12, c_hold=1e-12)
    with pytest.raises(ModelError, match="negative"):
        ideal_sampler(side, 1e3).sample(ramp(0.0), ramp(0.0), edges, reads)


# kT/C noise

def noisy_sampler(c_hold=1e-12, temperature=27.0):
    side = Side(c_in=0.0, c_track=1e-12, c_hold=c_hold)
    return Sampler(side, side, source_resistance=0.0, temperature=temperature)


def test_seeded_noise_repeats():
    edges, reads = clock(64)
    sampler = noisy_sampler()
    first = sampler.sample(ramp(0.0), ramp(0.0), edges, reads, np.random.default_rng(7))
    again = sampler.sample(ramp(0.0), ramp(0.0), edges, reads, np.random.default_rng(7))
    other = sampler.sample(ramp(0.0), ramp(0.0), edges, reads, np.random.default_rng(8))
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    assert not np.array_equal(first[0], other[0])


@pytest.mark.parametrize("c_hold, temperature", [(1e-12, 27.0), (0.5e-12, 125.0)])
def test_noise_has_the_ktc_variance(c_hold, temperature):
    edges, reads = clock(20000)
    sampler = noisy_sampler(c_hold, temperature)
    held_p, held_n = sampler.sample(ramp(0.0), ramp(0.0), edges, reads,
                                    np.random.default_rng(3))
    expected = BOLTZMANN * (temperature + 273.15) / c_hold
    assert np.var(held_p - 0.75) == pytest.approx(expected, rel=0.05)
    assert np.var(held_p - held_n) == pytest.approx(2 * expected, rel=0.05)


def test_noise_needs_a_generator():
    edges, reads = clock(4)
    with pytest.raises(ModelError, match="seeded"):
        noisy_sampler().sample(ramp(0.0), ramp(0.0), edges, reads)


# block-bench reduction on a synthetic circuit with known terms

KNOWN = dict(
    ron=lambda v: 800.0 + 120.0 * (v - 0.75) + 30.0 * (v - 0.75) ** 2,
    aperture=lambda v: 2e-9 - 3e-10 * (v - 0.75) + 2e-10 * (v - 0.75) ** 2,
    pedestal=lambda v: -2e-3 - 1e-4 * (v - 0.75) - 5e-5 * (v - 0.75) ** 3,
    c_total=1.27e-12, tau_on=0.85e-9, c_hold=1.05e-12, feedthrough=2e-4)


def pwl(points, times):
    corners = np.array(points)
    return np.interp(times, corners[:, 0], corners[:, 1])


def block_waveforms(known=KNOWN, vdd=1.8, step=0.5e-9):
    """The block bench's waveforms for a circuit whose terms are known exactly."""
    time = np.arange(0.0, blocks.PERIODS * PERIOD + step / 2, step)
    phase = np.mod(time, PERIOD)
    clk = vdd * np.interp(phase, [0, 0.5e-9, 200e-9, 200.5e-9, PERIOD], [0, 1, 1, 0, 0])
    current_points = blocks.current_points()
    current = pwl(current_points, time)
    corners = np.array(current_points)
    charge = np.concatenate([[0.0], np.cumsum(np.diff(corners[:, 0])
                                               * (corners[1:, 1] + corners[:-1, 1]) / 2)])
    charge_at = np.interp(time, corners[:, 0], charge)
    data = {"time": time, "clk": clk}

    for side in ("p", "n"):
        points = blocks.source_points(side)
        source = pwl(points, time)
        corners = np.array(points)

        def slope_at(t):
            index = np.clip(np.searchsorted(corners[:, 0], t, side="right") - 1, 0,
                            len(corners) - 2)
            span = corners[index + 1, 0] - corners[index, 0]
            return np.where(span > 0, (corners[index + 1, 1] - corners[index, 1])
                            / np.where(span > 0, span, 1), 0.0)

        def tracked(t):
            drive = pwl(points, t)
            slope = slope_at(t)
            pin = drive - 1e3 * known["c_total"] * slope + 1e3 * pwl(current_points, t)
            hold = (pin - known["tau_on"] * slope + known["ron"](drive)
                    * pwl(current_points, t))
            return pin, hold

        pin, hold = tracked(time)
        in_hold = (phase > FALL)
        edges = np.floor(time / PERIOD) * PERIOD + FALL
        edge_value = tracked(edges)[1]
        instants = edges + known["aperture"](edge_value)
        sampled = tracked(instants)[1]
        held = sampled + known["pedestal"](sampled)
        pin_hold = source
        hold_value = (held + known["feedthrough"] * (pin_hold - pwl(points, instants))
                      + (charge_at - np.interp(edges, time, charge_at)) / known["c_hold"])
        late = in_hold & (time > instants)
        data[f"vs{side}"] = source
        data[f"vin{side}"] = np.where(in_hold, pin_hold, pin)
        data[f"vh{side}"] = np.where(late, hold_value, hold)
    return data


@pytest.fixture(scope="module")
def synthetic():
    return block_waveforms()


@pytest.mark.parametrize("side", ["p", "n"])
def test_block_reduction_recovers_known_terms(synthetic, side):
    readings = blocks.read_side(synthetic, side)
    levels = readings.levels
    assert readings.ron == pytest.approx(KNOWN["ron"](levels), abs=0.5)
    assert readings.pedestal == pytest.approx(KNOWN["pedestal"](levels), abs=2e-6)
    assert readings.c_hold == pytest.approx(KNOWN["c_hold"], rel=1e-3)
    assert readings.feedthrough == pytest.approx(KNOWN["feedthrough"], rel=0.02)
    assert readings.c_total == pytest.approx(KNOWN["c_total"], rel=2e-3)
    assert readings.tau_on == pytest.approx(KNOWN["tau_on"], rel=2e-3)
    assert readings.aperture == pytest.approx(KNOWN["aperture"](levels), abs=3e-12)

    fitted = readings.side()
    assert fitted.c_track == pytest.approx(np.mean(KNOWN["tau_on"] / KNOWN["ron"](levels)),
                                           rel=2e-3)
    assert fitted.c_in == pytest.approx(KNOWN["c_total"] - fitted.c_track, rel=1e-2)
    assert fitted.aperture(1.0) == pytest.approx(KNOWN["aperture"](1.0), abs=3e-12)


def test_block_reduction_sees_a_halved_aperture():
    half = dict(KNOWN, aperture=lambda v: KNOWN["aperture"](v) / 2)
    readings = blocks.read_side(block_waveforms(half), "p")
    assert readings.aperture == pytest.approx(KNOWN["aperture"](readings.levels) / 2,
                                              abs=3e-12)


def test_swapped_clock_phase_fails(synthetic):
    swapped = dict(synthetic, clk=1.8 - synthetic["clk"])
    with pytest.raises(ModelError, match="clk"):
        blocks.check_clock(swapped, 1.8)


def test_short_block_data_fails(synthetic):
    cut = {name: values[: len(values) // 2] for name, values in synthetic.items()}
    with pytest.raises(ModelError, match="data end"):
        blocks.check_clock(cut, 1.8)


def test_block_deck_drives_every_period():
    deck = blocks.deck(["header.spice", "cells.spice", "swath.spice"], "case")
    assert deck.startswith("* case\n")
    assert ".include cells.spice" in deck
    stop = float(next(line.split()[2] for line in deck.splitlines()
                      if line.startswith("tran "))[:-1]) * 1e-9
    assert stop == pytest.approx(blocks.PERIODS * PERIOD)
    for side in ("p", "n"):
        times = np.array([time for time, _ in blocks.source_points(side)])
        assert np.all(np.diff(times) >= 0)


# the bench as a command, with a stand-in simulator

FAKE_NGSPICE = """#!{python}
import shutil
import sys
from pathlib import Path

mode = {mode!r}
deck = Path(sys.argv[-1])
text = deck.read_text()
if mode == "error":
    print("Error: unknown subckt: xdut clk vinp vinn vhp vhn vdd 0 swath")
    sys.exit(1)
if "model_block.txt" in text:
    if mode == "missing":
        sys.exit(0)
    shutil.copy({block!r}, deck.parent / "model_block.txt")
    if mode == "garbled":
        path = deck.parent / "model_block.txt"
        lines = path.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        path.write_text("\\n".join(lines) + "\\n")
else:
    shutil.copy({record!r}, deck.parent / "sfdr.txt")
"""


def write_block(path, data):
    names = ["time"] + [f"v({name})" for name in blocks.COLUMNS[1:]]
    table = np.column_stack([data[name] for name in blocks.COLUMNS])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            handle.write(" " + "".join(f"{value:.10e}  " for value in row) + "\n")


@pytest.fixture(scope="module")
def block_file(synthetic, tmp_path_factory):
    path = tmp_path_factory.mktemp("block") / "model_block.txt"
    write_block(path, synthetic)
    return path


def run_bench(tmp_path, mode, block_file):
    folder = tmp_path / "bin"
    folder.mkdir()
    record = tmp_path / "record.txt"
    amplitude = 1.0
    error = 10 ** (-70 / 20) * amplitude * np.sin(2 * np.pi * 3 * TONE * fall_times(72) + 0.1)
    write_bench(record, 72, sine(amplitude, TONE, 0.1), hold_error=error, columns=HOLD_COLUMNS)
    fake = folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode,
                                        block=str(block_file), record=str(record)))
    fake.chmod(0o755)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(PATH=f"{folder}{os.pathsep}{environment.get('PATH', '')}",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(run_folder), SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_SEED="1", SIGNOFF_CORNER="tt", OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "model.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_bench_fits_the_model_and_reads_the_transistor_record(tmp_path, block_file):
    result = run_bench(tmp_path, "good", block_file)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    assert values["sfdr_transistors_db"] == pytest.approx(70.0, abs=0.1)
    assert values["sfdr_delta_db"] == pytest.approx(abs(values["sfdr_db"] - 70.0), abs=2e-3)
    assert values["ron_mid_ohm"] == pytest.approx(KNOWN["ron"](0.75), abs=0.5)
    assert values["aperture_mid_ns"] == pytest.approx(2.0, abs=0.005)
    assert values["c_hold_pf"] == pytest.approx(1.05, abs=0.002)
    kt_c = math.sqrt(2 * BOLTZMANN * 300.15 / 1.05e-12)
    snr = 20 * math.log10(1 / math.sqrt(2) / kt_c)
    assert snr - 6 < values["sndr_db"] < snr + 0.3


@pytest.mark.parametrize("mode, message", [
    ("error", "unknown subckt"),
    ("missing", "cannot read"),
    ("garbled", "non-numeric"),
])
def test_bench_fails_without_good_block_data(tmp_path, block_file, mode, message):
    result = run_bench(tmp_path, mode, block_file)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_bench_needs_environment():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
