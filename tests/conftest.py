"""Synthetic track-and-hold waveforms written in ngspice's wrdata format."""

import importlib
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPTS = ROOT / "scripts"
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(SCRIPTS))

PERIOD = 500e-9
TRACK = 200e-9
EDGE = 2e-9
VDD = 1.8
VCM = 0.9

# the staircase and step sources move at this lead before the next rising edge
STEP_LEAD = 15e-9

FULL_COLUMNS = ("clk", "vsp", "vsn", "vhp", "vhn")
HOLD_COLUMNS = ("clk", "vhp", "vhn")


def script(name):
    return importlib.import_module(name)


def fall_times(count):
    """Falling clk crossings of the synthetic clock, one a period."""
    return np.arange(count) * PERIOD + EDGE + TRACK + EDGE / 2


def stepped(levels):
    """Source that holds levels[k] through period k and moves in the hold before it."""
    levels = np.asarray(levels, dtype=float)

    def source(t):
        index = np.floor((np.asarray(t) + STEP_LEAD) / PERIOD).astype(int)
        return levels[np.clip(index, 0, len(levels) - 1)]

    return source


def sine(amplitude, frequency, phase=0.0):
    def source(t):
        return amplitude * np.sin(2 * np.pi * frequency * np.asarray(t) + phase)

    return source


def per_sample(value, count):
    values = np.broadcast_to(np.asarray(value, dtype=float), (count,)).copy()
    return np.append(values, values[-1])


def write_bench(path, count, source, hold_error=0.0, track_error=0.0, hold_common=0.0,
                columns=FULL_COLUMNS, invert_clock=False, swap=False, swap_hold=False):
    """Write count samples of a clocked differential track-and-hold to path.

    The sampled source is exact at every falling clk crossing, so a held value of
    source + hold_error reads back as hold_error. One period more is written so that
    the last sample has the rising edge that ends its hold phase.
    """
    hold_error = per_sample(hold_error, count)
    track_error = per_sample(track_error, count)
    hold_common = per_sample(hold_common, count)
    track_points = np.linspace(EDGE, EDGE + TRACK, 9)
    times, clock, source_diff, hold_diff, hold_cm = [], [], [], [], []

    for k in range(count + 1):
        start = k * PERIOD
        fall = start + EDGE + TRACK + EDGE / 2
        held = float(source(fall)) + hold_error[k]

        # track phase
        track = start + track_points
        times += list(track)
        clock += [VDD] * len(track)
        source_diff += list(source(track))
        hold_diff += list(source(track) + track_error[k])
        hold_cm += [0.0] * len(track)

        # falling edge, then hold until the next period
        hold = [fall, fall + EDGE / 2, start + PERIOD - STEP_LEAD - 5e-9,
                start + PERIOD - STEP_LEAD + 5e-9]
        times += hold
        clock += [VDD / 2, 0.0, 0.0, 0.0]
        source_diff += list(source(np.array(hold)))
        hold_diff += [float(source(fall)) + track_error[k], held, held, held]
        hold_cm += [0.0, hold_common[k], hold_common[k], hold_common[k]]

        # the next rising edge starts from rest at the period boundary
        times.append(start + PERIOD)
        clock.append(0.0)
        source_diff.append(float(source(start + PERIOD)))
        hold_diff.append(held)
        hold_cm.append(hold_common[k])

    times, clock = np.array(times), np.array(clock)
    source_diff, hold_diff, hold_cm = map(np.array, (source_diff, hold_diff, hold_cm))
    if invert_clock:
        clock = VDD - clock
    nodes = {
        "clk": clock,
        "vsp": VCM + source_diff / 2,
        "vsn": VCM - source_diff / 2,
        "vhp": VCM + hold_cm + hold_diff / 2,
        "vhn": VCM + hold_cm - hold_diff / 2,
    }
    if swap:
        nodes["vsp"], nodes["vsn"] = nodes["vsn"], nodes["vsp"]
    if swap or swap_hold:
        nodes["vhp"], nodes["vhn"] = nodes["vhn"], nodes["vhp"]

    names = ["time"] + [f"v({name})" for name in columns]
    table = np.column_stack([times] + [nodes[name] for name in columns])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in table:
            handle.write(" " + "".join(f"{value:.8e}  " for value in row) + "\n")
    return path


def run_script(name, *args, env=None):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    environment.update(env or {})
    return subprocess.run([sys.executable, str(SCRIPTS / f"{name}.py"), *map(str, args)],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        if line.startswith("# ") or not line.strip():
            continue
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def edit_line(path, number, text):
    lines = Path(path).read_text().splitlines()
    lines[number] = text
    Path(path).write_text("\n".join(lines) + "\n")


def drop_column(path):
    lines = Path(path).read_text().splitlines()
    Path(path).write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    return path


def assert_fails(result):
    assert result.returncode != 0, result.stdout
    assert result.stderr.strip()
    assert " = " not in result.stdout


@pytest.fixture(autouse=True)
def clean_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
