#!/usr/bin/env python3
"""Stock OpenROAD flow of the SWATH sample sequencer on sky130hd, timed at slow and fast Liberty."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "swath_seq.sdc"
TOOLS = ("make", "yosys", "openroad", "klayout")
CORES = 3
DERATE = 0.05
CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"worst slack (max|min) (.*)")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.?\s*$")
DRC_DETAIL = ("srcs:", "bbox =", "comment:")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


def read_slacks(path):
    """Worst setup (max) and hold (min) slack, in ns, from report_worst_slack lines."""
    found = {}
    for line in read(path).splitlines():
        match = SLACK_LINE.fullmatch(line.strip())
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise FlowError(f"{path}: two 'worst slack {kind}' lines")
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}: unreadable slack {line.strip()!r}")
        # OpenSTA gives an infinite or 1e30 slack where no path is constrained
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"{path}: no constrained path ({line.strip()!r})")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{path}: no 'worst slack {kind}' line")
    return found["max"], found["min"]


def read_route_violations(report, log):
    """Violations in the detailed router's DRC report, checked against its own last count."""
    count = 0
    for line in read(report).splitlines():
        line = line.strip()
        if line.startswith("violation type:"):
            count += 1
        elif line and not line.startswith(DRC_DETAIL):
            raise FlowError(f"{report}: unreadable line {line!r}")
    counts = [ROUTE_COUNT.search(line) for line in read(log).splitlines()]
    counts = [int(match.group(1)) for match in counts if match]
    if not counts:
        raise FlowError(f"{log}: no 'Number of violations' line")
    if counts[-1] != count:
        raise FlowError(f"{report} lists {count} violations, the router's last count is "
                        f"{counts[-1]}")
    return count


def run(command, log, timeout, cwd=None, env=None):
    name = Path(command[0]).name
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT,
                                    timeout=timeout, cwd=cwd, env=env)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{name} did not finish in {timeout:.0f} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{name} exited with {result.returncode}, see {log}")


def make_command(home, work, *targets):
    return ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"NUM_CORES={CORES}", *targets]


def flow_variables(home, work, names):
    """Values of the flow's own variables for this design, as make prints them."""
    command = make_command(home, work, "-s", *(f"print-{name}" for name in names))
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise FlowError(f"make print-... exited with {result.returncode}: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no value for {', '.join(missing)}")
    return values


def timing_script(liberty, odb, spef, sdc, report):
    # The SDC measures port budgets from the propagated tree, so derates and parasitics come
    # first. Its set_load needs the parasitics read again to take effect.
    return "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_db {{{odb}}}",
        f"set_timing_derate -early {1 - DERATE:.2f}",
        f"set_timing_derate -late {1 + DERATE:.2f}",
        f"read_spef {{{spef}}}",
        "set ::clock_tree_built 1",
        f"source {{{sdc}}}",
        f"read_spef {{{spef}}}",
        "set_propagated_clock [all_clocks]",
        f"sta::redirect_file_begin {{{report}}}",
        "report_worst_slack -max -digits 3",
        "report_worst_slack -min -digits 3",
        "report_checks -path_delay max -format full_clock_expanded -digits 3",
        "report_checks -path_delay min -format full_clock_expanded -digits 3",
        "sta::redirect_file_end",
        "",
    ])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    default_out = Path(os.environ["SIGNOFF_DIR"]) / "flow" if os.environ.get("SIGNOFF_DIR") \
        else ROOT / "build" / "flow"
    parser.add_argument("--out", type=Path, default=default_out,
                        help="the flow's WORK_HOME, emptied first")
    parser.add_argument("--timeout", type=float, default=1800)
    args = parser.parse_args(argv)

    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) has no Makefile")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    work = args.out.resolve()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # stock flow, synthesis to the final database and parasitics
    # Yosys's abc can hang where TERM is unset and TMPDIR is long, so it gets /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    start = time.monotonic()
    run(make_command(home, work, "finish"), work / "make.log", args.timeout, env=environment)
    elapsed = time.monotonic() - start
    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = flow_variables(home, work, names)
    results = Path(variables["RESULTS_DIR"])
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"the flow wrote no {path}")
    violations = read_route_violations(Path(variables["REPORTS_DIR"]) / "5_route_drc.rpt",
                                       Path(variables["LOG_DIR"]) / "5_2_route.log")

    # one Liberty corner in each session
    slacks = {}
    for corner in CORNERS:
        libraries = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(libraries) != 1:
            raise FlowError(f"{corner.upper()}_LIB_FILES should name one file")
        report = work / f"timing_{corner}.rpt"
        script = work / f"timing_{corner}.tcl"
        script.write_text(timing_script(libraries[0], odb, spef, SDC, report))
        run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
            work / f"timing_{corner}.log", 600, cwd=work)
        slacks[corner] = read_slacks(report)

    print(f"# flow {elapsed:.0f} s, outputs in {work}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.3f}")
        print(f"hold_slack_{corner}_ns = {hold:.3f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
