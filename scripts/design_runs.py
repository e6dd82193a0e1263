#!/usr/bin/env python3
"""Design runs outside CI: the two body options, and the corner crossings of the specification's ranges."""

import argparse
import concurrent.futures
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

FIGURES = {
    "function": ["err_mv"],
    "sfdr": ["sfdr_db"],
    "pedestal": ["var_mv"],
    "settle": ["err_mv"],
    "stress": ["v_max", "vgb_off_max", "jfwd_max"],
    "boot_block": ["k", "tau_rise_ns", "t_sample_ns", "fall_margin_ns", "vgd_step_v"],
    "clkgen_block": ["t_sample_ns", "nov_fall_ns", "nov_rise_ns", "overshoot_mv"],
}

OPTIONS = {
    "plain": ("spice/swath_core.spice", "spice/swath.spice", ""),
    "dnw": ("spice/swath_core_dnw.spice", "spice/swath_dnw.spice", " --top swath_dnw"),
}

# corners beyond the three of the specification: passives against transistors, and the
# crossings of supply and temperature that the ranges allow
CROSSINGS = {
    "ss_cold_caplow": dict(process="ss", vdd=1.5, temp=-40, rescap="low"),
    "ff_hot_caphigh": dict(process="ff", vdd=1.95, temp=125, rescap="high"),
    "ss_hot_low": dict(process="ss", vdd=1.5, temp=125, rescap=None),
    "ff_hot_low": dict(process="ff", vdd=1.5, temp=125, rescap=None),
    "ff_cold_high": dict(process="ff", vdd=1.95, temp=-40, rescap=None),
    "tt_caphigh": dict(process="tt", vdd=1.8, temp=27, rescap="high"),
    "tt_caplow": dict(process="tt", vdd=1.8, temp=27, rescap="low"),
}
CROSSING_BENCHES = {
    "ss_cold_caplow": ["pedestal", "settle", "sfdr", "stress", "boot_block"],
    "ff_hot_caphigh": ["pedestal", "settle", "sfdr", "stress", "boot_block"],
    "ss_hot_low": ["boot_block", "clkgen_block"],
    "ff_hot_low": ["boot_block", "clkgen_block"],
    "ff_cold_high": ["boot_block", "clkgen_block", "stress"],
    "tt_caphigh": ["boot_block"],
    "tt_caplow": ["boot_block"],
}


def write_config(folder, option="plain", crossings=False):
    """Copy the project's benches and configuration, with one body option and extra corners."""
    core, top, stress_argument = OPTIONS[option]
    folder.mkdir(parents=True, exist_ok=True)
    config = (ROOT / "signoff/swath.toml").read_text()
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        text = text.replace(".include ../spice/swath_core.spice", f".include {ROOT / core}")
        text = text.replace(".include ../spice/swath.spice", f".include {ROOT / top}")
        (folder / deck.name).write_text(text)
        config = config.replace(f'deck = "benches/{deck.name}"', f'deck = "{folder / deck.name}"')
    config = config.replace('command = "python3 scripts/stress.py"',
                            f'command = "python3 scripts/stress.py{stress_argument}"')
    if crossings:
        for name, corner in CROSSINGS.items():
            if f'name = "{name}"' in config:
                continue
            config += (f'\n[[corner]]\nname = "{name}"\nprocess = "{corner["process"]}"\n'
                       f'vdd = {corner["vdd"]}\ntemp = {corner["temp"]}\n')
            if corner["rescap"]:
                config += f'res = "{corner["rescap"]}"\ncap = "{corner["rescap"]}"\n'
    path = folder / "design.toml"
    path.write_text(config)
    return path


def simulate(config, bench, corner, out):
    """One signoff sim run; returns the figures of its first line, or the reason for none."""
    run = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corner,
                          "--samples", "0", "--out", str(out)],
                         cwd=ROOT, capture_output=True, text=True)
    first = run.stdout.splitlines()[0] if run.stdout.strip() else run.stderr.strip()
    values = dict(re.findall(r"\b(\w+)=([-+0-9.eE]+)\b", first))
    figures = {name: float(values[name]) for name in FIGURES[bench] if name in values}
    reason = "" if figures else first[:200]
    return figures, reason


def run_all(jobs, workers):
    results = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(simulate, *job[1:]): job[0] for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


def body_table(workers):
    build = ROOT / "build/design/body"
    configs = {option: write_config(build / option, option) for option in OPTIONS}
    benches = ["function", "sfdr", "pedestal", "settle", "stress"]
    corners = ["tt", "ss_cold"]
    jobs = [((o, b, c), configs[o], b, c, build / f"run_{o}_{b}_{c}")
            for o in OPTIONS for b in benches for c in corners]
    results = run_all(jobs, workers)
    lines = ["| Bench | Corner | Figure | plain | dnw |", "|---|---|---|---|---|"]
    notes = []
    for bench in benches:
        for corner in corners:
            for figure in FIGURES[bench]:
                cells = []
                for option in OPTIONS:
                    figures, reason = results[(option, bench, corner)]
                    cells.append(f"{figures[figure]:.4g}" if figure in figures else "-")
                    if reason:
                        notes.append(f"- {option} {bench} {corner}: {reason}")
                if cells != ["-", "-"]:
                    lines.append(f"| {bench} | {corner} | {figure} | {cells[0]} | {cells[1]} |")
    return lines, sorted(set(notes))


def crossing_table(workers):
    build = ROOT / "build/design/crossings"
    config = write_config(build, "plain", crossings=True)
    jobs = [((b, c), config, b, c, build / f"run_{b}_{c}")
            for c, benches in CROSSING_BENCHES.items() for b in benches]
    results = run_all(jobs, workers)
    lines = ["| Corner | Bench | Figures |", "|---|---|---|"]
    notes = []
    for corner, benches in CROSSING_BENCHES.items():
        for bench in benches:
            figures, reason = results[(bench, corner)]
            text = ", ".join(f"{k} {v:.4g}" for k, v in figures.items()) or "-"
            lines.append(f"| {corner} | {bench} | {text} |")
            if reason:
                notes.append(f"- {bench} {corner}: {reason}")
    return lines, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=["body", "crossings"])
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    if args.table == "body":
        lines, notes = body_table(args.jobs)
        out = ROOT / "doc/body_options.md"
        head = ["# Body options of the sampling switch", "",
                "Generated by `make body-options` (scripts/design_runs.py); do not edit. Schematic",
                "netlists, one `signoff sim` run per cell, no mismatch. The plain switch is W = 1.2 um",
                "with its body on vss, the dnw switch W = 0.5 um with its body on the bootstrap",
                "bottom plate. A dash is a figure that the option does not print (jfwd_max is the",
                "dnw switch's junction) or a run that gave none, whose reason follows the table.", ""]
    else:
        lines, notes = crossing_table(args.jobs)
        out = ROOT / "doc/crossings.md"
        head = ["# Corner crossings", "",
                "Generated by `make crossings` (scripts/design_runs.py); do not edit. Schematic",
                "netlists, default body option, one `signoff sim` run per cell, no mismatch. Passives",
                "move against the transistors in the first two corners; the rest cross supply and",
                "temperature. A dash is a run that gave no figure; the reasons follow the table.", ""]
    tail = ["", "Runs without a figure:", ""] + notes if notes else []
    out.write_text("\n".join(head + lines + tail) + "\n")
    print(out.read_text())
    return 1 if notes else 0


if __name__ == "__main__":
    sys.exit(main())
