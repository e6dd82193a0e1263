#!/usr/bin/env python3
"""Logic bench of the SWATH sample sequencer: testbench and reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "swath_seq.sv"
BENCH = ROOT / "tb" / "swath_seq_tb.sv"
TOOLS = ("iverilog", "vvp")

# figure, plusargs of its run
RUNS = (
    ("failures", []),
    ("x_after_reset", ["+reset_test"]),
)


class LogicError(Exception):
    pass


def figure(text, name):
    """The count printed as 'name = N', exactly once, in a run's output."""
    lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise LogicError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0].strip())
    if not match:
        raise LogicError(f"unreadable figure line: {lines[0].strip()!r}")
    return int(match.group(1))


def run(command, log, timeout):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{Path(command[0]).name} did not finish in {timeout} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--bench", type=Path, default=BENCH)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic"))
    parser.add_argument("--timeout", type=float, default=300)
    args = parser.parse_args(argv)

    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    for source in (args.rtl, args.bench):
        if not source.is_file():
            raise LogicError(f"{source} does not exist")
    args.out.mkdir(parents=True, exist_ok=True)

    # compile
    image = args.out / "swath_seq_tb.vvp"
    image.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "swath_seq_tb", "-o", str(image),
         str(args.rtl), str(args.bench)], args.out / "compile.log", args.timeout)

    # both runs, then the figures
    counts = {}
    for name, plusargs in RUNS:
        output = run(["vvp", "-n", str(image), *plusargs], args.out / f"{name}.log",
                     args.timeout)
        counts[name] = figure(output, name)
    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except LogicError as error:
        print(f"logic.py: {error}", file=sys.stderr)
        sys.exit(1)
