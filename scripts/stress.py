#!/usr/bin/env python3
"""Device stress of the SWATH sampler: terminal voltages of every MOS device over a transient."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

HIERARCHY = {
    "swath": ["spice/swath.spice"],
    "swath_dnw": ["spice/swath_core_dnw.spice", "spice/swath_dnw.spice"],
}

# clock
PERIOD = 500e-9
HIGH = 200e-9
EDGE = 0.5e-9
CLOCK_DELAY = 100e-9
RAMP = 1e-6

# input
SINE_FREQUENCY = 968.75e3
COMMON_MODE = 0.75
AMPLITUDE = 0.5
SOURCE_RESISTANCE = 1e3
SINE_SAMPLE = 5e-9
SINE_PERIODS_BEFORE = 3
SINE_PERIODS_AFTER = 2

# time steps
FINE_STEP = 5e-12
FINE_BEFORE = 1e-9
FINE_AFTER = 4e-9
STEP_TOLERANCE = 1e-6
TMAX = 0.5e-9

# A channel end whose gate drive is below 0.3 V is not inverted even at ff and 125 C, where
# the threshold is lowest, so a device with both ends below it carries the whole gate-bulk
# voltage across its oxide.
OFF_DRIVE = 0.3

# Static figures come from the middle half of each clock phase, once the first full hold
# phase at the final supply has charged every bootstrap capacitor.
STATIC_START = RAMP + PERIOD

WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn"
GROUND = {"0", "gnd"}

# Bodies on these nodes sit on their rail; every other body is a well of its own.
RAILS = {"n": GROUND | {"vss"}, "p": {"vdd"}}


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def nodes(self):
        return (self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class Diode:
    name: str
    anode: str
    cathode: str


@dataclass(frozen=True)
class Worst:
    value: float
    device: str
    quantity: str
    time: float

    def describe(self):
        return (f"{self.device} {self.quantity.upper()} {self.value:.4f} V "
                f"at t = {self.time * 1e6:.6f} us")


# expanded listing

# Every card of the expanded listing follows its deck line number and a colon.
CARD = re.compile(r"\s*\d+\s*:\s*(\S.*)")
MODEL_BIN = re.compile(r"\.\d+$")
KIT_DEVICE = re.compile(r"\.[md]sky130_fd_pr__\w+$")


def device_name(card_name):
    """Instance path of a device, without the element letter and the kit cell's own device."""
    return KIT_DEVICE.sub("", re.sub(r"^[a-z]\.", "", card_name))


def read_listing(text, origin="listing"):
    """MOS devices and p-well diodes of a `listing e` file, every node resolved."""
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = CARD.fullmatch(line)
        if not match:
            raise StressError(f"{origin}:{number}: not a card of an expanded listing: "
                              f"'{line.strip()[:60]}'")
        cards.append((f"{origin}:{number}", match.group(1).lower().split()))

    models = {}
    for where, tokens in cards:
        if tokens[0] == ".model":
            if len(tokens) < 3:
                raise StressError(f"{where}: .model card without a type")
            models[tokens[1]] = tokens[2]
            models.setdefault(MODEL_BIN.sub("", tokens[1]), tokens[2])

    devices, diodes, seen = [], [], {}
    for where, tokens in cards:
        name = tokens[0]
        if name.startswith("x"):
            raise StressError(f"{where}: subcircuit call {name} in an expanded listing")
        if name[0] not in "md":
            continue
        count = 4 if name[0] == "m" else 2
        if len(tokens) < count + 2 or any("=" in token for token in tokens[1:count + 2]):
            raise StressError(f"{where}: {name} lacks its {count} nodes and model")
        path = device_name(name)
        if path in seen:
            raise StressError(f"{where}: {path} listed twice, first at {seen[path]}")
        seen[path] = where
        nodes, model = tokens[1:count + 1], tokens[count + 1]

        if name[0] == "m":
            kind = models.get(model)
            if kind not in ("nmos", "pmos"):
                raise StressError(f"{where}: {name} uses model {model}, which the listing "
                                  f"does not define as nmos or pmos")
            devices.append(Mos(path, kind[0], *nodes))
        elif name.endswith("d" + WELL_DIODE):
            diodes.append(Diode(path, *nodes))

    if not devices:
        raise StressError(f"{origin}: no MOS device in the listing")
    return devices, diodes


# stimulus

@dataclass
class Schedule:
    stop: float
    rising: np.ndarray
    falling: np.ndarray
    steps: list
    source: list


def make_schedule():
    """Clock edges, input steps and the positive input's corners."""
    frequency = SINE_FREQUENCY
    low, high = COMMON_MODE - AMPLITUDE, COMMON_MODE + AMPLITUDE

    # sine from t = 0 to a minimum
    minimum = (SINE_PERIODS_BEFORE + 3 / 4) / frequency
    times = np.append(np.arange(0.0, minimum, SINE_SAMPLE), minimum)
    source = [(t, COMMON_MODE + AMPLITUDE * math.sin(2 * math.pi * frequency * t))
              for t in times]
    source[-1] = (minimum, low)

    # steps up and down, each in the middle of a track phase
    first_rise = CLOCK_DELAY + math.ceil((minimum - CLOCK_DELAY) / PERIOD) * PERIOD
    step_up = first_rise + HIGH / 2
    step_down = step_up + PERIOD
    source += [(step_up, low), (step_up + EDGE, high),
               (step_down, high), (step_down + EDGE, low)]

    # sine again, from its minimum in the hold phase
    resume = step_down + PERIOD / 2
    length = SINE_PERIODS_AFTER / frequency
    times = np.append(np.arange(0.0, length, SINE_SAMPLE), length)
    source += [(resume + t, COMMON_MODE - AMPLITUDE * math.cos(2 * math.pi * frequency * t))
               for t in times]
    stop = resume + length

    last = stop - EDGE - FINE_AFTER
    rising = np.arange(CLOCK_DELAY, last, PERIOD)
    falling = rising + HIGH
    falling = falling[falling <= last]
    return Schedule(stop, rising, falling, [step_up, step_down], source)


def fine_windows(schedule):
    edges = np.sort(np.concatenate([schedule.rising, schedule.falling]))
    return [(edge - FINE_BEFORE, edge + EDGE + FINE_AFTER) for edge in edges]


def static_windows(schedule):
    """Middle half of every clock phase after start-up, less track phases with a step."""
    windows = []
    hold_length = PERIOD - HIGH
    for rise in schedule.rising:
        track = (rise + HIGH / 4, rise + 3 * HIGH / 4)
        hold = (rise + HIGH + hold_length / 4, rise + HIGH + 3 * hold_length / 4)
        if not any(rise <= step <= rise + HIGH for step in schedule.steps):
            windows.append(track)
        windows.append(hold)
    return [(start, end) for start, end in windows
            if start >= STATIC_START and end <= schedule.stop]


def window_mask(time, windows):
    mask = np.zeros(len(time), dtype=bool)
    for start, end in windows:
        mask |= (time >= start) & (time <= end)
    return mask


# deck

def pwl_text(points, per_line=6):
    pairs = [f"{t * 1e12:.3f}p {v:.6g}" for t, v in points]
    lines = [" ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line)]
    return "PWL(\n+ " + "\n+ ".join(lines) + " )"


def breakpoint_points(windows):
    """A dummy PWL with a corner every fine step in each window, so ngspice steps there."""
    points = [(0.0, 0.0)]
    level = 0.0
    for start, end in windows:
        count = int(math.ceil((end - start) / FINE_STEP - 1e-9))
        for k in range(count + 1):
            level = 1e-3 - level
            points.append((start + k * FINE_STEP, level))
    return points


def saved_nodes(devices, diodes):
    nodes = {node for device in devices for node in device.nodes}
    nodes |= {node for diode in diodes for node in (diode.anode, diode.cathode)}
    nodes |= {"clk", "vdd", "vinp", "vinn", "vhp", "vhn"}
    return sorted(nodes - GROUND)


def deck_text(includes, vdd, schedule, title, control):
    negative = [(t, 2 * COMMON_MODE - v) for t, v in schedule.source]
    text = [
        f"* {title}",
        *[f".include {include}" for include in includes],
        "",
        "* supplies and clock",
        f"Vdd vdd 0 PWL(0 0 {RAMP * 1e9:g}n {vdd})",
        "Vss vss 0 0",
        f"Vclk clk 0 PULSE(0 {vdd} {CLOCK_DELAY * 1e9:g}n {EDGE * 1e9:g}n {EDGE * 1e9:g}n "
        f"{(HIGH - EDGE) * 1e9:g}n {PERIOD * 1e9:g}n)",
        "",
        "* sources through the 1 kOhm source resistance",
        f"Vsp sourcep 0 {pwl_text(schedule.source)}",
        f"Vsn sourcen 0 {pwl_text(negative)}",
        f"Rsp sourcep vinp {SOURCE_RESISTANCE:g}",
        f"Rsn sourcen vinn {SOURCE_RESISTANCE:g}",
        "",
        "* sampler and comparator load",
        "Xdut clk vinp vinn vhp vhn vdd vss swath",
        "Xload vhp vhn vdd vss swath_cmp_load",
        "",
        "* forced time points near the clk edges",
        f"Vfine fine 0 {pwl_text(breakpoint_points(fine_windows(schedule)))}",
        "Rfine fine 0 1k",
        "",
        ".control",
        "set num_threads=1",
        *control,
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(text)


def listing_control(listing_name):
    # Redirected, the listing keeps every card whole up to 4 kB; on the terminal ngspice
    # cuts the long model cards mid-line with a warning.
    return [f"listing e > {listing_name}"]


def transient_control(raw_name, schedule, nodes):
    save_lines = [" ".join(f"v({node})" for node in nodes[i:i + 6])
                  for i in range(0, len(nodes), 6)]
    return ["set filetype=binary",
            *[f"save {line}" for line in save_lines],
            f"tran 0.1n {schedule.stop * 1e9:.3f}n 0 {TMAX * 1e9:g}n",
            f"write {raw_name}"]


# raw data

def read_raw(path):
    """Time and node voltages from an ngspice binary raw file of one real transient."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: not an ngspice binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()

    fields, names, in_variables = {}, [], False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 2:
                names.append(parts[1].lower())
            continue
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        else:
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: raw header lacks variable or point count")
    if "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: complex data, not a transient")
    if len(names) != count or not names or names[0] != "time":
        raise StressError(f"{path}: {len(names)} variables listed, header says {count}")

    body = data[marker + len(b"Binary:\n"):]
    expected = count * points * 8
    if len(body) < expected or points < 2:
        raise StressError(f"{path}: {len(body)} bytes of data, {expected} expected")
    table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise StressError(f"{path}: non-finite values")
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise StressError(f"{path}: time is not increasing")

    voltages = {}
    for index, name in enumerate(names[1:], start=1):
        match = re.fullmatch(r"v\((.*)\)", name)
        voltages[match.group(1) if match else name] = table[:, index]
    return time, voltages


def check_fine_steps(time, windows, step=FINE_STEP):
    """Largest step that touches any window; raise if one is longer than step."""
    largest = 0.0
    for start, end in windows:
        if start < time[0] or end > time[-1]:
            raise StressError(f"window {start * 1e9:.3f} to {end * 1e9:.3f} ns is outside "
                              f"the data")
        # Breakpoints land within rounding of the window ends, so allow a thousandth of a step.
        slack = step * 1e-3
        first = max(np.searchsorted(time, start + slack, side="right") - 1, 0)
        last = min(np.searchsorted(time, end - slack, side="left"), len(time) - 1)
        gaps = np.diff(time[first:last + 1])
        widest = float(gaps.max()) if len(gaps) else end - start
        if widest > step * (1 + STEP_TOLERANCE):
            where = time[first + int(np.argmax(gaps))] if len(gaps) else start
            raise StressError(f"time step of {widest * 1e12:.2f} ps at "
                              f"{where * 1e9:.4f} ns, within a clk edge window")
        largest = max(largest, widest)
    return largest


# reduction

def node_wave(voltages, node, length):
    if node in GROUND:
        return np.zeros(length)
    try:
        return voltages[node]
    except KeyError:
        raise StressError(f"node {node} is missing from the data")


def terminal_voltages(device, voltages, length):
    drain, gate, source, bulk = (node_wave(voltages, node, length) for node in device.nodes)
    return {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source,
            "vgb": gate - bulk}


def channel_off(kind, vgs, vgd):
    if kind == "n":
        return np.maximum(vgs, vgd) < OFF_DRIVE
    if kind == "p":
        return np.minimum(vgs, vgd) > -OFF_DRIVE
    raise StressError(f"unknown MOS type {kind}")


def largest(device, waves, time, mask=None, signed=False):
    """Worst of the absolute (or signed) waves, optionally over mask only; None if mask is empty."""
    if mask is not None and not mask.any():
        return None
    best = None
    for quantity, wave in waves.items():
        magnitude = wave if signed else np.abs(wave)
        if mask is not None:
            magnitude = np.where(mask, magnitude, -np.inf)
        index = int(np.argmax(magnitude))
        if best is None or magnitude[index] > best.value:
            best = Worst(float(magnitude[index]), device, quantity, float(time[index]))
    return best


def pick(candidates):
    worst = None
    for candidate in candidates:
        if candidate is not None and (worst is None or candidate.value > worst.value):
            worst = candidate
    return worst


def reduce_stress(devices, time, voltages, static_mask):
    """Peak, static and off-state gate-bulk worst cases, and every device's peak."""
    length = len(time)
    peaks, statics, gate_bulk = [], [], []
    for device in devices:
        waves = terminal_voltages(device, voltages, length)
        channel = {key: waves[key] for key in ("vgs", "vgd", "vds")}
        peaks.append(largest(device.name, channel, time))
        statics.append(largest(device.name, channel, time, static_mask))
        off = channel_off(device.kind, waves["vgs"], waves["vgd"])
        gate_bulk.append(largest(device.name, {"vgb": waves["vgb"]}, time, off))

    static = pick(statics)
    if static is None:
        raise StressError("no time point lies in a static window")
    off = pick(gate_bulk)
    if off is None:
        raise StressError("no device is ever off")
    ranked = sorted(peaks, key=lambda worst: worst.value, reverse=True)
    return {"peak": pick(peaks), "static": static, "gate_bulk_off": off, "ranked": ranked}


def wells(devices, diodes):
    """Bodies off their rail, each with its devices and p-well diodes."""
    found = {}
    for device in devices:
        if device.bulk not in RAILS[device.kind]:
            found.setdefault((device.kind, device.bulk), []).append(device)
    for diode in diodes:
        found.setdefault(("n", diode.anode), []).append(diode)
    return found


def forward_waves(kind, members, voltages, length):
    """Forward bias of every junction of one well, as (device, quantity, wave)."""
    waves = []
    for member in members:
        if isinstance(member, Diode):
            forward = (node_wave(voltages, member.anode, length)
                       - node_wave(voltages, member.cathode, length))
            waves.append((member.name, "pw-dnw", forward))
            continue
        body = node_wave(voltages, member.bulk, length)
        for end, node in (("d", member.drain), ("s", member.source)):
            diffusion = node_wave(voltages, node, length)
            if kind == "p":
                waves.append((member.name, f"v{end}b", diffusion - body))
            else:
                waves.append((member.name, f"vb{end}", body - diffusion))
    return waves


def junction_forward(devices, diodes, time, voltages, ramp_end=RAMP):
    """Largest forward bias of each well off the rails, in the supply ramp and after it."""
    length = len(time)
    phases = {"ramp": time <= ramp_end, "run": time > ramp_end}
    for phase, mask in phases.items():
        if not mask.any():
            raise StressError(f"no time point in the {phase} phase")

    result = {}
    for (kind, node), members in sorted(wells(devices, diodes).items(),
                                        key=lambda item: item[0][1]):
        junctions = forward_waves(kind, members, voltages, length)
        result[(kind, node)] = {
            phase: pick(largest(name, {quantity: wave}, time, mask, signed=True)
                        for name, quantity, wave in junctions)
            for phase, mask in phases.items()}
    return result


# run

def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise StressError(f"{name} is not set")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error.strerror}")


def run_ngspice(deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=deck.parent)
    for line in read_text(log).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered:
            raise StressError(f"ngspice: {line.strip()} (see {log})")
    if result.returncode != 0:
        raise StressError(f"ngspice exited with {result.returncode}, see {log}")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", choices=sorted(HIERARCHY), default="swath")
    parser.add_argument("--include", action="append", default=[], metavar="FILE",
                        help="more subcircuits for the deck, such as a stand-in cell")
    parser.add_argument("--top-count", type=int, default=5)
    args = parser.parse_args(argv)

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    try:
        vdd = float(environment("SIGNOFF_VDD"))
    except ValueError:
        raise StressError("SIGNOFF_VDD is not a number")
    corner = os.environ.get("SIGNOFF_CORNER", "")

    # devices from ngspice's own expansion of the deck
    library = [Path(netlist)] + [ROOT / name for name in HIERARCHY[args.top]]
    library += [Path(name).resolve() for name in args.include]
    includes = [header] + [str(path) for path in library]
    schedule = make_schedule()
    title = f"SWATH device stress, {args.top}, {corner or 'no corner'}"
    stem = f"stress_{args.top}"
    listing_deck = folder / f"{stem}_listing.sp"
    listing_path = folder / f"{stem}.listing"
    for stale in (listing_path, folder / f"{stem}.raw"):
        if stale.exists():
            stale.unlink()
    listing_deck.write_text(deck_text(includes, vdd, schedule, title,
                                      listing_control(listing_path.name)))
    run_ngspice(listing_deck, folder / f"{stem}_listing.log")
    devices, diodes = read_listing(read_text(listing_path), str(listing_path))
    nodes = saved_nodes(devices, diodes)

    # transient
    deck_path = folder / f"{stem}.sp"
    raw_path = folder / f"{stem}.raw"
    deck_path.write_text(deck_text(includes, vdd, schedule, title,
                                   transient_control(raw_path.name, schedule, nodes)))
    run_ngspice(deck_path, folder / f"{stem}.log")
    time, voltages = read_raw(raw_path)
    if time[-1] < schedule.stop * (1 - 1e-6):
        raise StressError(f"data end at {time[-1] * 1e6:.4f} us, before "
                          f"{schedule.stop * 1e6:.4f} us")
    missing = [node for node in nodes if node not in voltages]
    if missing:
        raise StressError(f"{len(missing)} nodes missing from the data, first {missing[0]}")
    finest = check_fine_steps(time, fine_windows(schedule))

    # reduction
    static_mask = window_mask(time, static_windows(schedule))
    result = reduce_stress(devices, time, voltages, static_mask)
    junctions = junction_forward(devices, diodes, time, voltages)

    peak, static = result["peak"], result["static"]
    print(f"# {len(devices)} MOS devices, {len(diodes)} p-well diodes, {len(junctions)} wells "
          f"off the rails, {len(time)} time points, steps near clk edges at most "
          f"{finest * 1e12:.2f} ps")
    print(f"# worst v: {peak.describe()}")
    print(f"# worst v static: {static.describe()} (vdd {vdd:g} V)")
    print(f"# worst vgb_off: {result['gate_bulk_off'].describe()}")
    print(f"# top {args.top_count} devices by peak:")
    for worst in result["ranked"][:args.top_count]:
        print(f"#   {worst.describe()}")

    figures = [("v_max", peak.value), ("v_static_max", static.value),
               ("v_peak_max", peak.value), ("vgb_off_max", result["gate_bulk_off"].value)]
    if junctions:
        print(f"# forward bias of each well, in the supply ramp (to {RAMP * 1e6:g} us) "
              f"and after it:")
        for (kind, node), worst in junctions.items():
            well = "n-well" if kind == "p" else "p-well"
            print(f"#   {well} {node}")
            print(f"#     ramp {worst['ramp'].describe()}")
            print(f"#     run  {worst['run'].describe()}")
        ramp = pick(worst["ramp"] for worst in junctions.values())
        run = pick(worst["run"] for worst in junctions.values())
        print(f"# worst jfwd: {pick([ramp, run]).describe()}")
        figures += [("jfwd_ramp_max", ramp.value), ("jfwd_run_max", run.value),
                    ("jfwd_max", max(ramp.value, run.value))]
    else:
        print("# every body is on its rail, so no jfwd figures")
    for name, value in figures:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except StressError as error:
        print(f"stress.py: {error}", file=sys.stderr)
        sys.exit(1)
