"""Settling error at the end of the track window after full-scale differential steps."""

import numpy as np

import waves

COLUMNS = ("time", "clk", "vsp", "vsn", "vhp", "vhn")
STEP = 1.0


def add_arguments(parser):
    parser.add_argument("--limit", type=float, default=1.0, help="settling limit in mV")


def main(argv=None):
    args = waves.parse_args(argv, "settle.txt", add_arguments)
    data = waves.read_wrdata(args.file, COLUMNS)
    falls, _ = waves.sample_times(data["time"], data["clk"])

    # steps are classed against the previous fall, which may lie in the skipped start-up
    source = waves.differential(data, "vsp", "vsn", falls)
    tracked = waves.differential(data, "vhp", "vhn", falls)
    error_mv = np.abs(tracked - source)[1:] * 1e3
    change = np.diff(source)
    kept = falls[1:] >= args.skip
    up = error_mv[kept & (change > STEP)]
    down = error_mv[kept & (change < -STEP)]
    if len(up) == 0 or len(down) == 0:
        raise waves.WaveError(f"{len(up)} up and {len(down)} down steps after {args.skip} s, "
                              f"need one of each")

    # ok is judged on the printed figure to avoid err_mv = 1.000000 with ok = 0
    worst = round(max(up.max(), down.max()), 6)
    figures = [
        ("err_up_mv", float(up.max()), 6),
        ("err_down_mv", float(down.max()), 6),
        ("err_mv", float(worst), 6),
        ("ok", 1 if worst <= args.limit else 0, 0),
    ]
    info = [f"{len(up)} up and {len(down)} down steps"]
    waves.report(figures, info)
    return {name: value for name, value, _ in figures}


if __name__ == "__main__":
    waves.run(main)
