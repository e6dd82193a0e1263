"""Plot of the held samples and their error from a function bench's data file."""

import argparse
import os

import waves


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", required=True, help="function.txt of a run")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--skip", type=float, default=0.0,
                        help="drop samples taken before this time, in seconds")
    parser.add_argument("--title", default="schematic, tt", help="run named in the titles")
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = waves.read_wrdata(args.file, ("time", "clk", "vsp", "vsn", "vhp", "vhn"))
    falls, reads = waves.sample_times(data["time"], data["clk"], args.skip)
    if len(falls) == 0:
        raise waves.WaveError(f"no samples after {args.skip} s")
    source = waves.differential(data, "vsp", "vsn", falls)
    held = waves.differential(data, "vhp", "vhn", reads)
    time_us = falls * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4), dpi=100, sharex=True)
    top.plot(time_us, source, "-", color="0.6", linewidth=1, label="source")
    top.plot(time_us, held, ".", markersize=3, label="held")
    top.set_ylabel("differential (V)")
    top.set_title(f"Held samples ({args.title})", fontsize=10)
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(time_us, (held - source) * 1e3, ".-", markersize=3, linewidth=0.5)
    bottom.set_ylabel("error (mV)")
    bottom.set_xlabel("sampling instant (us)")
    bottom.set_title(f"Held minus source ({args.title})", fontsize=10)
    for axes in (top, bottom):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()

    folder = os.path.dirname(args.out)
    if folder:
        os.makedirs(folder, exist_ok=True)
    figure.savefig(args.out, dpi=100)
    print(f"# wrote {args.out} ({len(falls)} samples)")


if __name__ == "__main__":
    waves.run(main)
