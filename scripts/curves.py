#!/usr/bin/env python3
"""Datasheet curves from a signoff run of signoff/swath.toml and the body-option runs."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import datasheet  # noqa: E402
import pedestal as pedestal_bench  # noqa: E402
import sfdr  # noqa: E402
import waves  # noqa: E402

FIGURE_SIZE = (6.4, 3.6)
DPI = 90


class CurveError(Exception):
    pass


def bench_folder(run, bench, corner):
    folder = Path(run) / bench / corner
    if not folder.is_dir():
        raise CurveError(f"{folder} is missing; run signoff run signoff/swath.toml first")
    return folder


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def spectrum(run, corner, out, label):
    held = sfdr.held_record(bench_folder(run, "sfdr", corner) / "sfdr.txt")
    power = sfdr.amplitudes(held) ** 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / sfdr.FULL_SCALE ** 2)
    figures = sfdr.figure_values(sfdr.spectrum_figures(held, 31))
    frequency = np.arange(len(level)) * 2e6 / sfdr.RECORD / 1e3

    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    axes.vlines(frequency, -140, level, color="C0", linewidth=1.5)
    axes.plot(frequency, level, "o", color="C0", markersize=3)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("dBFS (2 V differential)")
    axes.set_title(f"Held differential output, {corner}: SFDR {figures['sfdr_db']:.1f} dB, "
                   f"THD {figures['thd_db']:.1f} dB", fontsize=10)
    axes.grid(alpha=0.3)
    save(figure, out, label)


def body_runs(body):
    """model_block.txt of each option and corner in a make body-options folder."""
    runs = {}
    for path in sorted(Path(body).glob("run_*_model_*/spec/model/*/model_block.txt")):
        match = re.match(r"run_(plain|dnw)_model_(\w+)$", path.parents[3].name)
        if match:
            runs[match.group(1), match.group(2)] = path
    if not runs:
        raise CurveError(f"no model runs under {body}; run make body-options first")
    return runs


def ron(body, out, label):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    styles = {"tt": "-", "ss_cold": "--"}
    for (option, corner), path in sorted(body_runs(body).items()):
        data = waves.read_wrdata(path, blocks.COLUMNS)
        readings = blocks.read_side(data, "p")
        axes.plot(readings.levels, readings.ron / 1e3, styles.get(corner, ":"), marker="o",
                  markersize=3, color="C0" if option == "plain" else "C3",
                  label=f"{option}, {corner}")
    axes.set_xlabel("input voltage (V)")
    axes.set_ylabel("switch on-resistance (kOhm)")
    axes.set_title("Bootstrapped switch on-resistance in track", fontsize=10)
    axes.set_ylim(bottom=0)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, label)


def pedestal(run, corners, out, label):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in corners:
        levels = pedestal_bench.pedestal_levels(bench_folder(run, "pedestal", corner)
                                                / "pedestal.txt")
        keys = sorted(levels)
        axes.plot(np.array(keys) / 1e3, [levels[key] for key in keys], marker="o",
                  markersize=3, label=corner)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("held pedestal (mV)")
    axes.set_title("Differential pedestal over the input range", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, out, label)


def settling(run, corners, out, label):
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    for corner in corners:
        data = waves.read_wrdata(bench_folder(run, "settle", corner) / "settle.txt",
                                 ("time", "clk", "vsp", "vsn", "vhp", "vhn"))
        rises = waves.crossings(data["time"], data["clk"], np.max(data["clk"]) / 2, "rise")
        falls = waves.crossings(data["time"], data["clk"], np.max(data["clk"]) / 2, "fall")
        start = rises[rises > 1.4e-6][0]
        stop = falls[falls > start][0]
        window = (data["time"] >= start) & (data["time"] <= stop)
        time = (data["time"][window] - start) * 1e9
        error = np.abs((data["vhp"] - data["vhn"]) - (data["vsp"] - data["vsn"]))[window]
        axes.semilogy(time, np.maximum(error * 1e3, 1e-4), label=corner)
    axes.axhline(1.0, color="0.3", linestyle="--", linewidth=1)
    axes.set_xlabel("time after clk rises (ns)")
    axes.set_ylabel("|held - source| (mV)")
    axes.set_title("Full-scale differential step in track, 2 V", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    save(figure, out, label)


def model_against_transistors(run, out, label):
    try:
        runs = datasheet.model_runs(run, list(datasheet.CORNER_TITLES))
    except datasheet.DatasheetError as error:
        raise CurveError(str(error))
    corners = list(runs)
    model = [figures["sfdr_db"] for figures in runs.values()]
    transistors = [figures["sfdr_transistors_db"] for figures in runs.values()]
    if not corners:
        raise CurveError(f"no model runs under {run}")
    figure, axes = plt.subplots(figsize=(7.2, 3.6))
    place = np.arange(len(corners))
    axes.bar(place - 0.2, transistors, 0.4, label="transistors, extracted core")
    axes.bar(place + 0.2, model, 0.4, label="model")
    axes.axhline(66, color="0.3", linestyle="--", linewidth=1)
    axes.set_xticks(place, corners, rotation=30, ha="right", fontsize=8)
    axes.set_ylim(50, max(model + transistors) + 5)
    axes.set_ylabel("SFDR (dB)")
    axes.set_title("SFDR at 968.75 kHz, model against transistors", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    axes.grid(alpha=0.3, axis="y")
    save(figure, out, label)
    return dict(zip(corners, zip(model, transistors)))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/swath/spec",
                        help="spec folder of a signoff run of signoff/swath.toml")
    parser.add_argument("--body", required=True, help="build folder of make body-options")
    parser.add_argument("--label", required=True, help="names the run, printed on every plot")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--worst", default="tt_1v5_125c", help="corner of the spectrum")
    args = parser.parse_args(argv)

    out = Path(args.out)
    spectrum(args.run, args.worst, out / "spectrum_worst.png", args.label)
    pedestal(args.run, ["tt", "ss_cold_caplow", "sf_hot_high_caplow"], out / "pedestal.png",
             args.label)
    settling(args.run, ["tt", "ss_cold", "ff_hot"], out / "settling.png", args.label)
    model_against_transistors(args.run, out / "model_sfdr.png", args.label)
    ron(args.body, out / "ron_body.png", "make body-options (doc/body_options.md), schematic")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (CurveError, waves.WaveError) as error:
        print(f"curves.py: {error}", file=sys.stderr)
        sys.exit(1)
