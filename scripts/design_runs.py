#!/usr/bin/env python3
"""Design runs outside CI: body options, corner crossings and convergence of the SWATH benches."""

import argparse
import concurrent.futures
import json
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/swath.toml"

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


# convergence: the sfdr bench as it is, and with half the time step and a tenfold reltol
CONVERGENCE_CORNERS = ["tt", "ss_cold", "ff_cold_high"]
TIGHT_RELTOL = "1e-5"
CONVERGENCE_AIM_DB = 0.5

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


class DesignRunError(Exception):
    pass


# variant configurations

def corner_text(name, corner):
    text = (f'\n[[corner]]\nname = "{name}"\nprocess = "{corner["process"]}"\n'
            f'vdd = {corner["vdd"]}\ntemp = {corner["temp"]}\n')
    if corner["rescap"]:
        text += f'res = "{corner["rescap"]}"\ncap = "{corner["rescap"]}"\n'
    return text


def write_config(folder, option="plain", corners=None, name="design.toml"):
    """Copy the project's benches and configuration, with one body option and extra corners."""
    core, top, stress_argument = OPTIONS[option]
    folder.mkdir(parents=True, exist_ok=True)
    config = CONFIG.read_text()
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        text = text.replace(".include ../spice/swath_core.spice", f".include {ROOT / core}")
        text = text.replace(".include ../spice/swath.spice", f".include {ROOT / top}")
        (folder / deck.name).write_text(text)
        config = config.replace(f'deck = "benches/{deck.name}"', f'deck = "{folder / deck.name}"')
    config = config.replace('command = "python3 scripts/stress.py"',
                            f'command = "python3 scripts/stress.py{stress_argument}"')
    for corner_name, corner in (corners or {}).items():
        if f'name = "{corner_name}"' not in config:
            config += corner_text(corner_name, corner)
    path = folder / name
    path.write_text(config)
    return path


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.lower())
    if not match:
        raise DesignRunError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def halved_step(line):
    """A tran line with half its largest time step (ngspice's default when none is given)."""
    tokens = line.split()
    numbers = [token for token in tokens[1:] if token.lower() != "uic"]
    if tokens[0].lower() != "tran" or not 2 <= len(numbers) <= 4:
        raise DesignRunError(f"cannot read the transient line '{line.strip()}'")
    step, stop = spice_number(numbers[0]), spice_number(numbers[1])
    start = spice_number(numbers[2]) if len(numbers) > 2 else 0.0
    largest = spice_number(numbers[3]) if len(numbers) > 3 else min(step, (stop - start) / 50)
    tail = " uic" if "uic" in (token.lower() for token in tokens) else ""
    return f"tran {numbers[0]} {numbers[1]} {start:g} {largest / 2:g}{tail}"


def tightened_reltol(config):
    match = re.search(r'^options\s*=\s*"([^"]*)"', config, flags=re.M)
    if not match:
        raise DesignRunError("the configuration has no [spice] options line")
    options = re.sub(r"\breltol=\S+", "", match.group(1)).split()
    options.append(f"reltol={TIGHT_RELTOL}")
    return config[:match.start(1)] + " ".join(options) + config[match.end(1):]


def tightened_deck(text, origin="deck"):
    lines = text.splitlines()
    transients = [index for index, line in enumerate(lines)
                  if line.strip().lower().startswith("tran ")]
    if len(transients) != 1:
        raise DesignRunError(f"{origin} has {len(transients)} transient lines, not one")
    lines[transients[0]] = halved_step(lines[transients[0]])
    return "\n".join(lines) + "\n"


def write_tight_config(folder, bench="sfdr"):
    """Variant configuration whose bench deck takes half the time step at a tenfold reltol."""
    config_path = write_config(folder, name="tight.toml")
    deck = folder / f"{bench}.sp"
    deck.write_text(tightened_deck(deck.read_text(), deck.name))
    config_path.write_text(tightened_reltol(config_path.read_text()))
    return config_path


# runs

def figures_of(text):
    return {name: float(value) for name, value in
            (match.groups() for match in map(FIGURE_LINE.match, text.splitlines()) if match)}


def stretch_rows(config=CONFIG):
    """Rows that gate nothing, from the configuration and the files it includes."""
    names, queue = set(), [config]
    while queue:
        data = tomllib.loads(queue.pop().read_text())
        names |= {row["name"] for row in data.get("spec", []) if row.get("stretch")}
        queue += [ROOT / data["include"]] if "include" in data else []
    return names


def missed_rows(text, ignored=frozenset()):
    found = re.findall(r"^row (\w+), (?:missed|not measured)", text, flags=re.M)
    return sorted(set(found) - set(ignored))


def cached(result_path, run):
    """The result of run(), from result_path when an earlier call has left it there."""
    if result_path.exists():
        return json.loads(result_path.read_text())
    started = time.monotonic()
    result = run()
    result["seconds"] = round(time.monotonic() - started, 1)
    result_path.parent.mkdir(parents=True, exist_ok=True)
    result_path.write_text(json.dumps(result, indent=1) + "\n")
    return result


def simulate(config, bench, corner, out):
    """One signoff sim run: the bench's figures, the rows it missed, or the reason for none."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "--out", str(out)]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode < 0:
        raise DesignRunError(f"{' '.join(command)} stopped by signal {-run.returncode}")
    first = run.stdout.splitlines()[0] if run.stdout.strip() else run.stderr.strip()
    values = dict(re.findall(r"\b(\w+)=([-+0-9.eE]+)\b", first))
    figures = {name: float(values[name]) for name in FIGURES[bench] if name in values}
    return {"figures": figures, "missed": missed_rows(run.stdout, stretch_rows()),
            "reason": "" if figures else first[:200],
            "command": " ".join(command[:8]).replace(str(ROOT) + "/", ""),
            "folder": str(out.relative_to(ROOT))}


def run_all(jobs, workers):
    """Run (key, function, arguments) jobs on a pool; every worker runs one simulation."""
    results = {}
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {pool.submit(function, *arguments): key for key, function, arguments in jobs}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    return results


def cached_simulation(result_path, config, bench, corner, out):
    return cached(result_path, lambda: simulate(config, bench, corner, out))


# tables

def number(value):
    return f"{value:.4g}"


def body_table(workers):
    build = ROOT / "build/design/body"
    configs = {option: write_config(build / option, option) for option in OPTIONS}
    benches = ["function", "sfdr", "pedestal", "settle", "stress"]
    corners = ["tt", "ss_cold"]
    jobs = [((option, bench, corner), simulate,
             (configs[option], bench, corner, build / f"run_{option}_{bench}_{corner}"))
            for option in OPTIONS for bench in benches for corner in corners]
    results = run_all(jobs, workers)
    lines = ["| Bench | Corner | Figure | plain | dnw |", "|---|---|---|---|---|"]
    notes = []
    for bench in benches:
        for corner in corners:
            for figure in FIGURES[bench]:
                cells = []
                for option in OPTIONS:
                    result = results[(option, bench, corner)]
                    figures = result["figures"]
                    cells.append(number(figures[figure]) if figure in figures else "-")
                    if result["reason"]:
                        notes.append(f"- {option} {bench} {corner}: {result['reason']}")
                if cells != ["-", "-"]:
                    lines.append(f"| {bench} | {corner} | {figure} | {cells[0]} | {cells[1]} |")
    head = ["# Body options of the sampling switch", "",
            "Generated by `make body-options` (scripts/design_runs.py); do not edit. Schematic",
            "netlists, one `signoff sim` run per cell, no mismatch. The plain switch is W = 1.2 um",
            "with its body on vss, the dnw switch W = 0.5 um with its body on the bootstrap",
            "bottom plate. A dash is a figure that the option does not print or a run that gave",
            "none, whose reason follows the table.", ""]
    tail = ["", "Runs without a figure:", ""] + sorted(set(notes)) if notes else []
    return head + lines + tail, bool(notes)


def crossing_table(workers):
    build = ROOT / "build/design/crossings"
    config = write_config(build, corners=CROSSINGS)
    jobs = [((bench, corner), simulate, (config, bench, corner, build / f"run_{bench}_{corner}"))
            for corner, benches in CROSSING_BENCHES.items() for bench in benches]
    results = run_all(jobs, workers)
    lines = ["| Corner | Bench | Figures |", "|---|---|---|"]
    notes = []
    for corner, benches in CROSSING_BENCHES.items():
        for bench in benches:
            result = results[(bench, corner)]
            text = ", ".join(f"{k} {number(v)}" for k, v in result["figures"].items()) or "-"
            lines.append(f"| {corner} | {bench} | {text} |")
            if result["reason"]:
                notes.append(f"- {bench} {corner}: {result['reason']}")
    head = ["# Corner crossings", "",
            "Generated by `make crossings` (scripts/design_runs.py); do not edit. Schematic",
            "netlists, default body option, one `signoff sim` run per cell, no mismatch. Passives",
            "move against the transistors in the first two corners; the rest cross supply and",
            "temperature. A dash is a run that gave no figure; the reasons follow the table.", ""]
    tail = ["", "Runs without a figure:", ""] + notes if notes else []
    return head + lines + tail, bool(notes)


def convergence_table(workers):
    build = ROOT / "build/design/convergence"
    tight = write_tight_config(build / "variant")
    jobs = []
    for corner in CONVERGENCE_CORNERS:
        for label, config in (("as it is", CONFIG), ("tight", tight)):
            tag = "base" if config == CONFIG else "tight"
            jobs.append(((label, corner), cached_simulation,
                         (build / "results" / f"sfdr__{corner}__{tag}.json", config, "sfdr",
                          corner, build / "runs" / tag / corner)))
    results = run_all(jobs, workers)

    lines = ["| Corner | sfdr_db as it is | sfdr_db tight | Difference (dB) |",
             "|---|---|---|---|"]
    notes, worst = [], 0.0
    for corner in CONVERGENCE_CORNERS:
        base = results[("as it is", corner)]["figures"].get("sfdr_db")
        tighter = results[("tight", corner)]["figures"].get("sfdr_db")
        for label in ("as it is", "tight"):
            if results[(label, corner)]["reason"]:
                notes.append(f"- {corner}, {label}: {results[(label, corner)]['reason']}")
        if base is None or tighter is None:
            lines.append(f"| {corner} | {number(base) if base is not None else '-'} | "
                         f"{number(tighter) if tighter is not None else '-'} | - |")
            continue
        worst = max(worst, abs(tighter - base))
        lines.append(f"| {corner} | {base:.2f} | {tighter:.2f} | {tighter - base:+.2f} |")

    step = halved_step(next(line for line in (ROOT / "benches/sfdr.sp").read_text().splitlines()
                            if line.strip().lower().startswith("tran ")))
    head = [
        "# Convergence of the SFDR bench", "",
        "Generated by `make convergence` (scripts/design_runs.py); do not edit. The sfdr bench runs",
        "as it is in signoff/swath.toml, and again from variant copies of its deck and",
        "configuration in build/design/convergence/variant, with the largest time step halved",
        f"(`{step}`, where ngspice takes the print step as the largest) and reltol",
        f"{TIGHT_RELTOL} in place of the configuration's. We aim for every",
        f"figure to move by less than {CONVERGENCE_AIM_DB} dB. Schematic netlists, no mismatch,",
        "one `signoff sim ... sfdr --corner C --samples 0` run each, in",
        "build/design/convergence/runs/base/C and build/design/convergence/runs/tight/C.", ""]
    verdict = (f"The largest move is {worst:.2f} dB, "
               f"{'within' if worst < CONVERGENCE_AIM_DB else 'beyond'} the aim.")
    tail = ["", verdict] if not notes else ["", "Runs without a figure:", ""] + notes
    return head + lines + tail, bool(notes) or worst >= CONVERGENCE_AIM_DB


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=["body", "crossings", "convergence"])
    parser.add_argument("--jobs", type=int, default=4, help="parallel runs, one thread each")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= 4:
        parser.error("--jobs must be 1 to 4")

    builders = {"body": (body_table, "doc/body_options.md"),
                "crossings": (crossing_table, "doc/crossings.md"),
                "convergence": (convergence_table, "doc/convergence.md")}
    build, name = builders[args.table]
    lines, failed = build(args.jobs)
    out = ROOT / name
    out.write_text("\n".join(lines) + "\n")
    print(out.read_text())
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DesignRunError as error:
        print(f"design_runs.py: {error}", file=sys.stderr)
        sys.exit(1)
