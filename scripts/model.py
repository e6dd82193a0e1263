#!/usr/bin/env python3
"""Model bench: block bench, fitted model, and the transistors' SFDR on the same stimulus."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))

import blocks  # noqa: E402
import sfdr  # noqa: E402
import waves  # noqa: E402
from swath_model import ModelError, Sampler  # noqa: E402

HIERARCHY = {
    "swath": ["spice/swath.spice"],
    "swath_dnw": ["spice/swath_core_dnw.spice", "spice/swath_dnw.spice"],
}
SFDR_DECK = ROOT / "benches" / "sfdr.sp"

# the sfdr bench's record, and a long coherent one for SNDR
RECORD = 64
TONE_BIN = 31
LONG_RECORD = 4096
LONG_BIN = 1983
RATE = 1 / blocks.PERIOD
SFDR_FALLS = 72
COMMON_MODE = 0.75
AMPLITUDE = 0.5
READ_LEAD = waves.HOLD_READ_LEAD


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise ModelError(f"{name} is not set")
    return value


def number(name):
    text = environment(name)
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{name} is not a number: '{text}'")


def run_ngspice(deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=deck.parent)
    for line in Path(log).read_text(errors="replace").splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered:
            raise ModelError(f"ngspice: {line.strip()} (see {log})")
    if result.returncode != 0:
        raise ModelError(f"ngspice exited with {result.returncode}, see {log}")


def sfdr_deck(includes):
    """The sfdr bench with its own includes swapped for this run's models and cells."""
    lines = SFDR_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".include")]
    if len(body) == len(lines) - 1:
        raise ModelError(f"{SFDR_DECK} has no .include lines to replace")
    return "\n".join([lines[0]] + [f".include {path}" for path in includes] + body) + "\n"


def clock_times(first, count):
    """Falling clk crossings and hold reads of the bench clock, from sample first on."""
    falls = (first + np.arange(count)) * blocks.PERIOD + blocks.FALL
    reads = falls - blocks.FALL + blocks.PERIOD + blocks.EDGE / 2 - READ_LEAD
    return falls, reads


def sine_sources(frequency):
    def positive(t):
        return COMMON_MODE + AMPLITUDE * np.sin(2 * np.pi * frequency * np.asarray(t))

    def negative(t):
        return COMMON_MODE - AMPLITUDE * np.sin(2 * np.pi * frequency * np.asarray(t))

    return positive, negative


def sndr(held, tone):
    power = sfdr.amplitudes(held) ** 2
    rest = power.sum() - power[0] - power[tone]
    if rest <= 0:
        raise ModelError("no noise or distortion in the long record")
    return 10 * math.log10(power[tone] / rest)


def transistor_record(folder, includes):
    deck = folder / "sfdr_transistors.sp"
    deck.write_text(sfdr_deck(includes))
    run_ngspice(deck, folder / "sfdr_transistors.log")
    return sfdr.held_record(folder / "sfdr.txt")


def model_sfdr(sampler):
    """Spectrum figures of the model on the sfdr stimulus, noise-free as the transient is."""
    positive, negative = sine_sources(TONE_BIN * RATE / RECORD)
    falls, reads = clock_times(SFDR_FALLS - RECORD, RECORD)
    held_p, held_n = sampler.without("noise").sample(positive, negative, falls, reads)
    return sfdr.figure_values(sfdr.spectrum_figures(held_p - held_n, TONE_BIN))


def describe(name, side):
    levels = np.array([0.25, 0.75, 1.25])
    ron = ", ".join(f"{value:.0f}" for value in side.ron(levels))
    aperture = ", ".join(f"{value * 1e9:.3f}" for value in side.aperture(levels))
    charge = ", ".join(f"{value * 1e15:.3f}" for value in side.charge(levels))
    return [f"side {name}: R_on {ron} ohm, t_a {aperture} ns, Q_inj {charge} fC "
            f"at 0.25, 0.75, 1.25 V",
            f"side {name}: C_in {side.c_in * 1e15:.1f} fF, C_H,tr {side.c_track * 1e15:.1f} fF, "
            f"C_H {side.c_hold * 1e15:.1f} fF, alpha_ft {side.feedthrough * 1e6:.0f} ppm"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", choices=sorted(HIERARCHY), default="swath")
    args = parser.parse_args(argv)

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = number("SIGNOFF_VDD")
    temperature = number("SIGNOFF_TEMP")
    seed = int(number("SIGNOFF_SEED")) if os.environ.get("SIGNOFF_SEED", "").strip() else 1
    corner = os.environ.get("SIGNOFF_CORNER", "no corner")
    includes = [header, netlist] + [str(ROOT / name) for name in HIERARCHY[args.top]]

    # block bench and the fitted terms
    deck = folder / "model_block.sp"
    data_file = folder / "model_block.txt"
    if data_file.exists():
        data_file.unlink()
    deck.write_text(blocks.deck(includes, f"SWATH model block bench, {corner}"))
    run_ngspice(deck, folder / "model_block.log")
    data = waves.read_wrdata(data_file, blocks.COLUMNS)
    blocks.check_clock(data, vdd)
    readings = {name: blocks.read_side(data, name) for name in ("p", "n")}
    sampler = Sampler(readings["p"].side(), readings["n"].side(),
                      source_resistance=blocks.SOURCE_RESISTANCE, temperature=temperature)

    model_figures = model_sfdr(sampler)

    # long record with kT/C noise
    positive, negative = sine_sources(LONG_BIN * RATE / LONG_RECORD)
    falls, reads = clock_times(0, LONG_RECORD)
    held_p, held_n = sampler.sample(positive, negative, falls, reads,
                                    np.random.default_rng(seed))
    long_sndr = sndr(held_p - held_n, LONG_BIN)

    info = []
    for name in ("p", "n"):
        info += describe(name, sampler.side(name))
    pedestal = readings["p"].pedestal - readings["n"].pedestal[::-1]
    info.append(f"differential pedestal {pedestal.min() * 1e3:.3f} to "
                f"{pedestal.max() * 1e3:.3f} mV over the block bench's levels")
    figures = [
        ("sfdr_db", model_figures["sfdr_db"], 3),
        ("thd_db", model_figures["thd_db"], 3),
        ("sndr_db", long_sndr, 3),
        ("ron_mid_ohm", float(sampler.positive.ron(COMMON_MODE)), 1),
        ("aperture_mid_ns", float(sampler.positive.aperture(COMMON_MODE)) * 1e9, 4),
        ("c_hold_pf", sampler.positive.c_hold * 1e12, 4),
        ("pedestal_var_mv", float(pedestal.max() - pedestal.min()) * 1e3, 4),
    ]

    # the transistors on the sfdr bench's own stimulus
    held = transistor_record(folder, includes)
    transistors = sfdr.figure_values(sfdr.spectrum_figures(held, TONE_BIN))
    delta = model_figures["sfdr_db"] - transistors["sfdr_db"]
    info.append(f"model minus transistors: SFDR {delta:+.3f} dB, THD "
                f"{model_figures['thd_db'] - transistors['thd_db']:+.3f} dB")
    figures += [("sfdr_transistors_db", transistors["sfdr_db"], 3),
                ("sfdr_delta_db", abs(delta), 3)]

    waves.report(figures, info)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ModelError, waves.WaveError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        sys.exit(1)
