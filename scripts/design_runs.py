#!/usr/bin/env python3
"""Design runs outside CI: body options, corner crossings and convergence of the SWATH benches."""

import argparse
import concurrent.futures
import hashlib
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import textwrap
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
    "stress": ["v_max", "vgb_off_max", "jfwd_ramp_max", "jfwd_run_max"],
    "boot_block": ["k", "tau_rise_ns", "vgd_step_v"],
    "instant": ["even_ps", "odd_ns", "open_margin_ns", "bottom_move_mv", "line_excursion_mv"],
    "clkgen_block": ["t_sample_ns", "nov_fall_ns", "nov_rise_ns", "overshoot_mv"],
    "model": ["sfdr_db", "sfdr_transistors_db", "ron_mid_ohm", "aperture_mid_ns",
              "pedestal_var_mv"],
}

OPTIONS = {
    "plain": ("spice/swath_core.spice", "spice/swath.spice", ""),
    "dnw": ("spice/swath_core_dnw.spice", "spice/swath_dnw.spice", " --top swath_dnw"),
}

# crossings of the specification's ranges
PROCESSES = ["ss", "ff", "sf", "fs"]
SUPPLIES = [1.5, 1.95]
TEMPERATURES = [-40, 125]
PASSIVES = ["low", "high"]
CROSSING_BENCHES = ["sfdr", "stress", "pedestal", "settle", "instant"]

# the kit's other model set, at the skewed processes with typical passives
MODEL_SET_PROCESSES = ["fs", "sf"]
MODEL_SET_BENCHES = ["boot_block", "instant", "function"]
MODEL_SET_POST = {"function": ["scripts/function.py", "--skip", "5e-6"]}
MODEL_SET_COMMANDS = {"instant": ["scripts/instant.py"]}
KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice"
KIT_RESCAP = "$PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_{0}__cap_{0}{1}.spice"

# convergence: the sfdr bench as it is, and with half the time step and a tenfold reltol
CONVERGENCE_CORNERS = ["tt", "ss_cold", "fs_cold_caphigh"]
TIGHT_RELTOL = "1e-5"
CONVERGENCE_AIM_DB = 0.5

# SFDR between the temperature ends at the low supply, each process with its own passives
SWEEP_PROCESSES = {"tt": None, "ss": "high", "ff": "low"}
SWEEP_SUPPLY = 1.5
SWEEP_TEMPERATURES = [-40, 0, 10, 20, 27, 35, 45, 60, 85, 125]

# a figure printed by echo or print, or by meas with its instant or window after it
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
                         r"(?:\s+(?:at|from|to)\s*=.*)?\s*$")
SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15}


class DesignRunError(Exception):
    pass


# variant configurations

def crossing_name(process, vdd, temp, passives=None):
    supply = f"{vdd:g}".replace(".", "v")
    name = f"{process}_{supply}_{'cold' if temp < 0 else 'hot'}"
    return f"{name}_cap{passives}" if passives else name


def sweep_name(process, temp):
    name = f"{process}_{SWEEP_SUPPLY:g}".replace(".", "v") + f"_{temp:g}c".replace("-", "m")
    passives = SWEEP_PROCESSES[process]
    return f"{name}_cap{passives}" if passives else name


def sweep_corners():
    return {sweep_name(process, temp): dict(process=process, vdd=SWEEP_SUPPLY, temp=temp,
                                            rescap=passives)
            for process, passives in SWEEP_PROCESSES.items() for temp in SWEEP_TEMPERATURES}


def crossing_corners():
    corners = {}
    for process, vdd, temp, passives in itertools.product(PROCESSES, SUPPLIES, TEMPERATURES,
                                                           PASSIVES):
        corners[crossing_name(process, vdd, temp, passives)] = dict(
            process=process, vdd=vdd, temp=temp, rescap=passives)
    return corners


def model_set_corners():
    corners = {}
    for process, vdd, temp in itertools.product(MODEL_SET_PROCESSES, SUPPLIES, TEMPERATURES):
        corners[crossing_name(process, vdd, temp)] = dict(process=process, vdd=vdd, temp=temp,
                                                          rescap=None)
    return corners


def corner_text(name, corner):
    text = (f'\n[[corner]]\nname = "{name}"\nprocess = "{corner["process"]}"\n'
            f'vdd = {corner["vdd"]}\ntemp = {corner["temp"]}\n')
    if corner["rescap"]:
        text += f'res = "{corner["rescap"]}"\ncap = "{corner["rescap"]}"\n'
    return text


def write_config(folder, option="plain", corners=None, name="design.toml"):
    """Copy the project's benches and configuration, with one body option and extra corners."""
    core, top, top_argument = OPTIONS[option]
    folder.mkdir(parents=True, exist_ok=True)
    config = CONFIG.read_text()
    for deck in sorted((ROOT / "benches").glob("*.sp")):
        text = deck.read_text()
        text = text.replace(".include ../spice/swath_core.spice", f".include {ROOT / core}")
        text = text.replace(".include ../spice/swath.spice", f".include {ROOT / top}")
        (folder / deck.name).write_text(text)
        config = config.replace(f'deck = "benches/{deck.name}"', f'deck = "{folder / deck.name}"')
    for script in ("stress", "model"):
        config = config.replace(f'command = "python3 scripts/{script}.py"',
                                f'command = "python3 scripts/{script}.py{top_argument}"')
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


def config_corners(config=CONFIG):
    """Corner names of the included files, then of the configuration, in their order."""
    data = tomllib.loads(config.read_text())
    names = config_corners(ROOT / data["include"]) if "include" in data else []
    return names + [corner["name"] for corner in data.get("corner", [])]


def stretch_rows(config=CONFIG):
    """Rows that gate nothing, from the configuration and the files it includes."""
    names, queue = set(), [config]
    while queue:
        data = tomllib.loads(queue.pop().read_text())
        names |= {row["name"] for row in data.get("spec", []) if row.get("stretch")}
        queue += [ROOT / data["include"]] if "include" in data else []
    return names


def summary_figures(line):
    """Figures of the summary line of signoff sim, after the bench, corner and conditions."""
    printed = line.partition(": ")[2]
    return {name: float(value) for name, value in
            re.findall(r"\b(\w+)=([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?=,|$)", printed)}


def missed_rows(text, ignored=frozenset()):
    found = re.findall(r"^row (\w+), (?:missed|not measured)", text, flags=re.M)
    return sorted(set(found) - set(ignored))


# Set from the command line: "schematic" or "extracted" (the drawn core from its layout).
SETTINGS = {"netlist": "extracted"}
NETLIST_WORDS = {"schematic": "the schematic netlists",
                 "extracted": "the extracted drawn core, with the clock generator and the load "
                              "as schematics"}
# The post-processing scripts set the figures too. signoff/pending and the core's own
# configuration do not, so they stay out.
SOURCES = ["spice", "benches", "layout", "model", "scripts", "signoff/swath.toml",
           "signoff/swath.limits.toml"]


def source_digest():
    """A short digest of every source that a design run simulates."""
    digest = hashlib.sha256(SETTINGS["netlist"].encode())
    for name in SOURCES:
        path = ROOT / name
        files = sorted(path.rglob("*")) if path.is_dir() else [path]
        for file in files:
            if file.is_file():
                digest.update(str(file.relative_to(ROOT)).encode())
                digest.update(file.read_bytes())
    return digest.hexdigest()[:10]


def build_folder(table):
    """Results of one table live under the sources they came from, so a change starts afresh."""
    return ROOT / "build/design" / table / f"{SETTINGS['netlist']}-{source_digest()}"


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


def simulate(config, bench, corner, out, netlist=None):
    """One signoff sim run: the bench's figures, the rows it missed, or the reason for none."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--samples", "0",
               "--out", str(out)]
    if (netlist or SETTINGS["netlist"]) == "schematic":
        command.append("--schematic")
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode < 0:
        raise DesignRunError(f"{' '.join(command)} stopped by signal {-run.returncode}")
    first = run.stdout.splitlines()[0] if run.stdout.strip() else run.stderr.strip()
    figures = summary_figures(first)
    found = any(name in figures for name in FIGURES[bench])
    return {"figures": figures, "missed": missed_rows(run.stdout, stretch_rows()),
            "reason": "" if found else first[:200],
            "command": " ".join(command[:8]).replace(str(ROOT) + "/", ""),
            "folder": str(out.relative_to(ROOT))}


def model_set_deck(text, process, rescap=None):
    """A deck of signoff's with the kit's .lib model set in place of the combined models."""
    lines = text.splitlines()
    combined = [index for index, line in enumerate(lines)
                if re.match(r"\.include\s+\S*/libs\.tech/combined/", line.strip(), flags=re.I)]
    if not combined:
        raise DesignRunError("the deck has no include of the combined models")
    kit = [f".lib {KIT_LIBRARY} {process}"]
    if rescap:
        kit += [f".include {KIT_RESCAP.format(rescap, suffix)}" for suffix in ("", "__lin")]
    first = combined[0]
    kept = [line for index, line in enumerate(lines) if index not in combined]
    return "\n".join(kept[:first] + kit + kept[first:]) + "\n"


def absolute_includes(text, folder):
    def absolute(match):
        path = Path(match.group(2))
        return match.group(1) + str(path if path.is_absolute() else folder / path)

    return re.sub(r"^(\.include\s+)(\S+)", absolute, text, flags=re.M | re.I)


def simulate_model_set(signoff_out, bench, corner, vdd, out):
    """Rerun the deck that signoff sim wrote with the .lib model set, through ngspice itself."""
    if bench in MODEL_SET_COMMANDS:
        return command_model_set(signoff_out, bench, corner, vdd, out)
    decks = sorted((signoff_out / "spec" / bench).glob("*/run.sp"))
    if len(decks) != 1:
        return {"figures": {}, "reason": f"{len(decks)} decks of signoff sim found, not one"}
    source = decks[0]
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    deck = out / "run.sp"
    text = absolute_includes(source.read_text(), source.parent)
    deck.write_text(model_set_deck(text, corner["process"], corner["rescap"]))

    environment = dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_VDD=str(vdd))
    log = out / "run.log"
    with open(log, "w") as handle:
        run = subprocess.run(["ngspice", "-b", str(deck)], cwd=out, stdout=handle,
                             stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    errors = [line.strip() for line in text.splitlines() if line.lower().startswith("error")]
    if run.returncode != 0 or errors:
        return {"figures": {}, "reason": errors[0] if errors else f"ngspice exit {run.returncode}"}
    if bench in MODEL_SET_POST:
        post = subprocess.run([sys.executable, *MODEL_SET_POST[bench]], cwd=ROOT, env=environment,
                              capture_output=True, text=True)
        if post.returncode != 0:
            return {"figures": {}, "reason": post.stderr.strip()[:200]}
        text += post.stdout
    return model_set_result(text, bench, out)


def model_set_result(text, bench, out):
    """The bench's figures found in a model-set run's output, and those missing."""
    found = figures_of(text)
    figures = {name: found[name] for name in FIGURES[bench] if name in found}
    missing = [name for name in FIGURES[bench] if name not in found]
    return {"figures": figures, "reason": f"no {', '.join(missing)}" if missing else "",
            "folder": str(out.relative_to(ROOT))}


def command_model_set(signoff_out, bench, corner, vdd, out):
    """Rerun a command bench with the header that signoff sim wrote, on the .lib model set."""
    headers = sorted((signoff_out / "spec" / bench).glob("*/header.spice"))
    if len(headers) != 1:
        return {"figures": {}, "reason": f"{len(headers)} headers of signoff sim found, not one"}
    source = headers[0].resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    header = out / "header.spice"
    text = absolute_includes(source.read_text(), source.parent)
    # ngspice expands no variable in a .lib line of an included file
    kit_root = os.environ.get("PDK_ROOT", "")
    if not kit_root:
        return {"figures": {}, "reason": "PDK_ROOT is not set"}
    header.write_text(model_set_deck(text, corner["process"], corner["rescap"])
                      .replace("$PDK_ROOT", kit_root))
    environment = dict(os.environ, SIGNOFF_DIR=str(out), SIGNOFF_VDD=str(vdd),
                       SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(source.parent / "cells.spice"))
    run = subprocess.run([sys.executable, *MODEL_SET_COMMANDS[bench]], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    (out / "command.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        return {"figures": {}, "reason": run.stderr.strip()[:200]}
    return model_set_result(run.stdout, bench, out)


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


def cached_model_set(build, config, bench, name, corner):
    out = build / "runs" / bench / name
    combined = cached(build / "results" / f"{bench}__{name}.json",
                      lambda: simulate(config, bench, name, out))
    kit = cached(build / "results" / f"{bench}__{name}__lib.json",
                 lambda: simulate_model_set(out, bench, corner, corner["vdd"],
                                            build / "runs" / f"{bench}_lib" / name))
    return combined, kit


# tables

def number(value):
    return f"{value:.4g}"


def body_table(workers):
    build = build_folder("body")
    configs = {option: write_config(build / option, option) for option in OPTIONS}
    benches = ["function", "sfdr", "pedestal", "settle", "stress", "model"]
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
            "Generated by `make body-options` (scripts/design_runs.py); do not edit. Figures from",
            f"{NETLIST_WORDS[SETTINGS['netlist']]}, one `signoff sim` run per cell, no",
            "mismatch. The plain switch is W = 1.2 um with its body on vss, the dnw switch",
            "W = 0.5 um with its body on the bootstrap",
            "bottom plate. A dash is a figure that the option does not print or a run that gave",
            "none, whose reason follows the table.", ""]
    tail = ["", "Runs without a figure:", ""] + sorted(set(notes)) if notes else []
    return head + lines + tail, bool(notes)


BOOT_FIGURES = [("k", "k", "{:.3f}"), ("tau_rise_ns", "gate rise, ns", "{:.1f}"),
                ("vgd_step_v", "gate to hold node on a step, V", "{:.3f}")]


def boot_table(workers):
    """boot_block at every corner of the configuration, the core schematic and extracted."""
    build = build_folder("boot")
    corners = config_corners()
    netlists = ["schematic", "extracted"]
    jobs = [((netlist, corner), cached_simulation_on,
             (build / "results" / f"{netlist}__{corner}.json", netlist, corner,
              build / "runs" / f"{netlist}_{corner}"))
            for netlist in netlists for corner in corners]
    results = run_all(jobs, workers)
    header = ["Corner"] + [f"{label}, {netlist}" for _, label, _ in BOOT_FIGURES
                           for netlist in netlists]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    notes = []
    for corner in corners:
        cells = [corner]
        for figure, _, style in BOOT_FIGURES:
            for netlist in netlists:
                result = results[(netlist, corner)]
                value = result["figures"].get(figure)
                cells.append(style.format(value) if value is not None else "-")
                if result["reason"]:
                    notes.append(f"- {netlist} {corner}: {result['reason']}")
        lines.append("| " + " | ".join(cells) + " |")
    head = ["# Bootstrap over the corners", "",
            "Generated by `make boot-corners` (scripts/design_runs.py); do not edit. The",
            "`boot_block` bench at every corner of signoff/swath.toml, one `signoff sim` run each,",
            "no mismatch, with the core as schematic (`--schematic`) and as the drawn core",
            "extracted. k is the boost over the supply, the gate rise is its time constant after",
            "clk rises, and the last column is the largest gate to hold node voltage on a",
            "full-scale step in track (k·VDD plus the lag). The sampling instant is in the",
            "`instant` rows of the signoff run.", ""]
    tail = ["", "Runs without a figure:", ""] + sorted(set(notes)) if notes else []
    return head + lines + tail, bool(notes)


def cached_simulation_on(result_path, netlist, corner, out):
    return cached(result_path, lambda: simulate(CONFIG, "boot_block", corner, out, netlist))


def crossing_table(workers):
    build = build_folder("crossings")
    crossings = crossing_corners()
    model_sets = model_set_corners()
    config = write_config(build, corners={**crossings, **model_sets}, name="crossings.toml")
    corners = ["tt"] + list(crossings)

    jobs = [((bench, corner), cached_simulation,
             (build / "results" / f"{bench}__{corner}.json", config, bench, corner,
              build / "runs" / bench / corner))
            for corner in corners for bench in CROSSING_BENCHES]
    jobs += [((bench, name, "sets"), cached_model_set, (build, config, bench, name, corner))
             for name, corner in model_sets.items() for bench in MODEL_SET_BENCHES]
    started = time.monotonic()
    results = run_all(jobs, workers)
    wall = time.monotonic() - started

    # one row per corner, every figure of the four benches
    columns = [(bench, figure) for bench in CROSSING_BENCHES for figure in FIGURES[bench]]
    lines = ["| Corner | " + " | ".join(f"{bench} {figure}" for bench, figure in columns)
             + " | Rows missed |",
             "|---|" + "---|" * len(columns) + "---|"]
    notes, misses = [], {}
    for corner in corners:
        cells, missed = [], []
        for bench, figure in columns:
            result = results[(bench, corner)]
            cells.append(number(result["figures"][figure]) if figure in result["figures"]
                         else "-")
        for bench in CROSSING_BENCHES:
            result = results[(bench, corner)]
            missed += result["missed"]
            if result["reason"]:
                notes.append(f"- {bench} at {corner}: {result['reason']}")
        for row in missed:
            misses.setdefault(row, []).append(corner)
        lines.append(f"| {corner} | " + " | ".join(cells) + f" | {', '.join(missed) or '-'} |")

    worst = ["| Figure | Worst | Corner |", "|---|---|---|"]
    for bench, figure in columns:
        values = [(results[(bench, corner)]["figures"][figure], corner) for corner in corners
                  if figure in results[(bench, corner)]["figures"]]
        if values:
            pick = min if figure == "sfdr_db" else max
            value, corner = pick(values)
            worst.append(f"| {bench} {figure} | {number(value)} | {corner} |")

    # the two model sets side by side
    set_columns = [(bench, figure) for bench in MODEL_SET_BENCHES for figure in FIGURES[bench]]
    sets = ["| Corner | Model set | " + " | ".join(f"{bench} {figure}"
                                                   for bench, figure in set_columns) + " |",
            "|---|---|" + "---|" * len(set_columns)]
    for name in model_sets:
        for label, index in (("combined", 0), (".lib", 1)):
            cells = []
            for bench, figure in set_columns:
                result = results[(bench, name, "sets")][index]
                cells.append(number(result["figures"][figure]) if figure in result["figures"]
                             else "-")
                if result["reason"]:
                    notes.append(f"- {bench} at {name}, {label} models: {result['reason']}")
            sets.append(f"| {name} | {label} | " + " | ".join(cells) + " |")
        for bench in MODEL_SET_BENCHES:
            for row in results[(bench, name, "sets")][0]["missed"]:
                misses.setdefault(row, []).append(f"{name} (combined)")

    seconds = sum(result["seconds"] for key, result in results.items() if len(key) == 2)
    seconds += sum(part["seconds"] for key, pair in results.items() if len(key) == 3
                   for part in pair)
    text = crossing_document(lines, worst, sets, misses, sorted(set(notes)), seconds)
    print(f"crossings: {len(jobs)} cases, {wall / 60:.1f} min wall time with {workers} workers, "
          f"{seconds / 3600:.1f} h of simulation in the result files")
    return text, bool(notes)


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), width=96) + [""]


def crossing_document(lines, worst, sets, misses, notes, seconds):
    head = (["# Corner crossings", ""] + paragraph(f"""
        Generated by `make crossings` (scripts/design_runs.py); do not edit. The specification's
        corners pair the passives with the transistors and the supply with the temperature.
        Here every process ({", ".join(PROCESSES)}) is crossed with both supply ends
        ({SUPPLIES[0]:g} and {SUPPLIES[1]:g} V), both temperature ends ({TEMPERATURES[0]} and
        {TEMPERATURES[1]} C) and both passive corners (res and cap both low or both high), 32
        corners, with tt for reference. A corner name reads process, supply, temperature and
        passives (`fs_1v95_hot_caphigh`).""") + paragraph(f"""
        Every figure is from {NETLIST_WORDS[SETTINGS['netlist']]}, default body option, no
        mismatch. A figure of bench B at corner C comes from `signoff sim
        build/design/crossings/RUN/crossings.toml B --corner C --samples 0`, run in
        build/design/crossings/RUN/runs/B/C, where RUN names the netlist and a digest of the
        sources. The rows missed are
        those that signoff sim reported as missed or not measured for these figures at that
        corner, whatever corners the row itself names. Stretch rows are left out. A dash is a
        run that gave no figure.""") + ["## Figures", ""])
    miss_lines = [f"- {row}: {', '.join(corners)}" for row, corners in sorted(misses.items())]
    sets_head = (["", "## The kit's other model set", ""] + paragraph("""
        signoff simulates the combined models. The `.lib` call of
        libs.tech/ngspice/sky130.lib.spice loads the other set, whose fs and sf corners differ
        most from the combined ones. For each skewed process at both supply and temperature
        ends, with typical passives, the boot_block and function decks that signoff sim wrote
        (build/design/crossings/RUN/runs/B/C/spec/B/*/run.sp) were rerun by ngspice with that
        `.lib` call in place of the combined models, in build/design/crossings/RUN/runs/B_lib/C.
        The function figure of those runs is `scripts/function.py --skip 5e-6` on their output.
        The combined runs are judged by signoff sim (their misses are listed above), and the
        `.lib` runs are not judged at all."""))
    tail = [""] + paragraph(f"""
        The result files of these tables hold {seconds / 3600:.1f} h of simulation, one ngspice
        thread a case. `make crossings` skips every case whose result file
        (build/design/crossings/RUN/results) is there. A change to any netlist, bench, layout or
        configuration gives a new RUN folder, so old results are never reused.""")
    if notes:
        tail += ["Runs without a figure:", ""] + notes
    return (head + lines + ["", "## Worst of each figure", ""] + worst
            + ["", "## Rows missed", ""] + (miss_lines or ["None."]) + sets_head + sets + tail)


def convergence_table(workers):
    build = build_folder("convergence")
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
        "configuration in build/design/convergence/RUN/variant, with the largest time step halved",
        f"(`{step}`, where ngspice takes the print step as the largest) and reltol",
        f"{TIGHT_RELTOL} in place of the configuration's. We aim for every",
        f"figure to move by less than {CONVERGENCE_AIM_DB} dB. Figures from",
        f"{NETLIST_WORDS[SETTINGS['netlist']]}, no mismatch,",
        "one `signoff sim ... sfdr --corner C --samples 0` run each, in",
        "build/design/convergence/RUN/runs/base/C and .../runs/tight/C, where RUN names the",
        "netlist and a digest of the sources.", ""]
    verdict = (f"The largest move is {worst:.2f} dB, "
               f"{'within' if worst < CONVERGENCE_AIM_DB else 'beyond'} the aim.")
    tail = ["", verdict] if not notes else ["", "Runs without a figure:", ""] + notes
    return head + lines + tail, bool(notes) or worst >= CONVERGENCE_AIM_DB


def temperature_table(workers):
    build = build_folder("temperatures")
    corners = sweep_corners()
    config = write_config(build, corners=corners, name="temperatures.toml")
    jobs = [(corner, cached_simulation,
             (build / "results" / f"sfdr__{corner}.json", config, "sfdr", corner,
              build / "runs" / "sfdr" / corner)) for corner in corners]
    results = run_all(jobs, workers)

    lines = ["| Process, passives | " + " | ".join(f"{temp:g} C" for temp in SWEEP_TEMPERATURES)
             + " |", "|---|" + "---|" * len(SWEEP_TEMPERATURES)]
    notes, values = [], []
    for process, passives in SWEEP_PROCESSES.items():
        cells = []
        for temp in SWEEP_TEMPERATURES:
            name = sweep_name(process, temp)
            result = results[name]
            figure = result["figures"].get("sfdr_db")
            if result["reason"] or figure is None:
                notes.append(f"- {name}: {result['reason'] or 'no sfdr_db'}")
                cells.append("-")
                continue
            values.append((figure, name))
            cells.append(f"{figure:.2f}")
        lines.append(f"| {process}, {passives or 'typical'} | " + " | ".join(cells) + " |")

    head = ["# SFDR between the temperature ends", ""] + paragraph(f"""
        Generated by `make temperatures` (scripts/design_runs.py); do not edit. The
        configuration's corners sit at the temperature ends, and typical runs at 1.8 V only.
        Here the sfdr bench runs at {SWEEP_SUPPLY:g} V across the whole temperature range, for
        tt with typical passives, ss with high and ff with low passives. Every figure is SFDR
        in dB from {NETLIST_WORDS[SETTINGS['netlist']]}, no mismatch, one `signoff sim
        build/design/temperatures/RUN/temperatures.toml sfdr --corner C --samples 0` run each,
        in build/design/temperatures/RUN/runs/sfdr/C, where RUN names the netlist and a digest
        of the sources. The specification asks for at least 66 dB.""")
    tail = [""]
    if values:
        value, name = min(values)
        tail += paragraph(f"The lowest figure is {value:.2f} dB, at {name}.")
    if notes:
        tail += ["Runs without a figure:", ""] + notes
    return head + lines + tail, bool(notes) or not values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", choices=["body", "boot", "crossings", "convergence",
                                          "temperatures"])
    parser.add_argument("--jobs", type=int, default=4, help="parallel runs, one thread each")
    parser.add_argument("--schematic", action="store_true",
                        help="simulate the drawn core's schematic, not its extraction")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= (os.cpu_count() or 1):
        parser.error(f"--jobs must be 1 to {os.cpu_count()}")
    SETTINGS["netlist"] = "schematic" if args.schematic else "extracted"

    builders = {"body": (body_table, "doc/body_options.md"),
                "boot": (boot_table, "doc/boot_corners.md"),
                "crossings": (crossing_table, "doc/crossings.md"),
                "convergence": (convergence_table, "doc/convergence.md"),
                "temperatures": (temperature_table, "doc/temperatures.md")}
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
