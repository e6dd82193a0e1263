"""Shared helpers for the post scripts of the track-and-hold benches."""

import argparse
import math
import os
import sys

import numpy as np

HOLD_READ_LEAD = 5e-9


class WaveError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file (singlescale, vecnames) into arrays keyed by names."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error.strerror}")

    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise WaveError(f"{path}: empty file")
    header = numbered[0][1].split()
    if len(header) != len(names):
        raise WaveError(f"{path}: header has {len(header)} columns ({' '.join(header)}), "
                        f"expected {len(names)} ({' '.join(names)})")

    rows = []
    for number, line in numbered[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: non-numeric value in '{line.strip()}'")
        if not all(math.isfinite(value) for value in row):
            raise WaveError(f"{path}:{number}: non-finite value in '{line.strip()}'")
        rows.append(row)

    if len(rows) < 2:
        raise WaveError(f"{path}: {len(rows)} data rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveError(f"{path}: time is not increasing")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(t, v, level, direction):
    """Interpolated times at which v crosses level, direction "fall" or "rise"."""
    above = v > level
    if direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    elif direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        raise ValueError(f"direction must be fall or rise, not {direction}")
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def value_at(t, v, times):
    return np.interp(times, t, v)


def supply(clk):
    text = os.environ.get("SIGNOFF_VDD")
    if text is None or not text.strip():
        return float(np.max(clk))
    try:
        vdd = float(text)
    except ValueError:
        raise WaveError(f"SIGNOFF_VDD is not a number: '{text}'")
    if not vdd > 0:
        raise WaveError(f"SIGNOFF_VDD must be positive, not {text}")
    return vdd


def sample_times(t, clk, skip=0.0):
    """Sampling instants (clk falls) and hold readout times (next rise less 5 ns)."""
    level = supply(clk) / 2
    falls = crossings(t, clk, level, "fall")
    rises = crossings(t, clk, level, "rise")
    if len(falls) == 0:
        raise WaveError(f"clk never falls through {level:.3f} V")

    # first rise strictly after each fall, dropping falls that have none
    after = np.searchsorted(rises, falls, side="right")
    keep = after < len(rises)
    falls, reads = falls[keep], rises[after[keep]] - HOLD_READ_LEAD
    if np.any(reads <= falls):
        raise WaveError("hold phase shorter than the 5 ns readout lead")

    kept = falls >= skip
    return falls[kept], reads[kept]


def differential(data, positive, negative, times):
    return value_at(data["time"], data[positive] - data[negative], times)


def parse_args(argv, default_file, extra=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", help=f"data file (default: $SIGNOFF_DIR/{default_file})")
    parser.add_argument("--skip", type=float, default=0.0,
                        help="drop samples taken before this time, in seconds")
    if extra:
        extra(parser)
    args = parser.parse_args(argv)
    if args.file is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveError("no --file given and SIGNOFF_DIR is not set")
        args.file = os.path.join(folder, default_file)
    return args


def report(figures, info=()):
    """Print info lines and figures, after checking that every figure is finite."""
    for name, value, digits in figures:
        if not math.isfinite(value):
            raise WaveError(f"{name} is not finite ({value})")
    for line in info:
        print(f"# {line}")
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")


def run(main):
    try:
        main(sys.argv[1:])
    except WaveError as error:
        print(f"{os.path.basename(sys.argv[0])}: {error}", file=sys.stderr)
        sys.exit(1)
