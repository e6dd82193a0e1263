"""Spread of the held differential pedestal over a DC staircase."""

import numpy as np

import waves

COLUMNS = ("time", "clk", "vsp", "vsn", "vhp", "vhn")
MIN_LEVELS = 5
MIN_SPAN = 1.5


def pedestal_levels(path, skip=0.0):
    """Held pedestal in mV at each source level in mV, from a pedestal.txt."""
    data = waves.read_wrdata(path, COLUMNS)
    falls, reads = waves.sample_times(data["time"], data["clk"], skip)
    if len(falls) == 0:
        raise waves.WaveError(f"no samples after {skip} s")

    source = waves.differential(data, "vsp", "vsn", falls)
    held = waves.differential(data, "vhp", "vhn", reads)

    # a later sample replaces an earlier one, which leaves the settled last sample of each level
    pedestal_mv = {}
    for level, value in zip(np.round(source * 1e3).astype(int), (held - source) * 1e3):
        pedestal_mv[level] = value
    return pedestal_mv


def main(argv=None):
    args = waves.parse_args(argv, "pedestal.txt")
    pedestal_mv = pedestal_levels(args.file, args.skip)
    levels = sorted(pedestal_mv)
    span = (levels[-1] - levels[0]) * 1e-3
    if len(levels) < MIN_LEVELS or span < MIN_SPAN:
        raise waves.WaveError(f"{len(levels)} levels spanning {span:.3f} V, need {MIN_LEVELS} "
                              f"spanning {MIN_SPAN} V")

    values = np.array([pedestal_mv[level] for level in levels])
    figures = [
        ("var_mv", float(values.max() - values.min()), 4),
        ("ped_min_mv", float(values.min()), 4),
        ("ped_max_mv", float(values.max()), 4),
        ("levels", len(levels), 0),
    ]
    info = [f"{level * 1e-3:+.3f} V: {pedestal_mv[level]:.4f} mV" for level in levels]
    waves.report(figures, info)
    return {name: value for name, value, _ in figures}


if __name__ == "__main__":
    waves.run(main)
