"""Held differential error of the whole circuit against its source, sample by sample."""

import numpy as np

import waves

COLUMNS = ("time", "clk", "vsp", "vsn", "vhp", "vhn")
MIN_SAMPLES = 20


def main(argv=None):
    args = waves.parse_args(argv, "function.txt")
    data = waves.read_wrdata(args.file, COLUMNS)
    falls, reads = waves.sample_times(data["time"], data["clk"], args.skip)
    if len(falls) < MIN_SAMPLES:
        raise waves.WaveError(f"{len(falls)} samples after {args.skip} s, need {MIN_SAMPLES}")

    source = waves.differential(data, "vsp", "vsn", falls)
    held = waves.differential(data, "vhp", "vhn", reads)
    error_mv = (held - source) * 1e3
    worst = int(np.argmax(np.abs(error_mv)))

    figures = [
        ("err_mv", float(np.max(np.abs(error_mv))), 4),
        ("err_mean_mv", float(np.mean(error_mv)), 4),
        ("err_rms_mv", float(np.sqrt(np.mean(error_mv ** 2))), 4),
        ("samples", len(error_mv), 0),
    ]
    info = [f"worst sample at t = {falls[worst] * 1e6:.4f} us: source {source[worst]:.5f} V, "
            f"error {error_mv[worst]:.4f} mV"]
    waves.report(figures, info)
    return {name: value for name, value, _ in figures}


if __name__ == "__main__":
    waves.run(main)
