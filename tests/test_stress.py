"""Tests of the device-stress bench's listing reader, reducer and failure paths."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("stress", ROOT / "scripts" / "stress.py")
stress = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(stress)

Mos = stress.Mos


def listing_of(tmp_path, netlist, name="case"):
    """Devices of netlist as ngspice expands it, with the kit cells stood in for."""
    folder = tmp_path / name
    folder.mkdir()
    (folder / "netlist.spice").write_text(netlist)
    deck = folder / "listing.sp"
    deck.write_text("\n".join([
        "* stress listing case",
        f".include {CASES / 'stress_kit.spice'}",
        ".include netlist.spice",
        ".control",
        *stress.listing_control("case.listing"),
        "quit",
        ".endc",
        ".end", ""]))
    stress.run_ngspice(deck, folder / "listing.log")
    listing = folder / "case.listing"
    return stress.read_listing(listing.read_text(), str(listing))


def hierarchy(swapped=False):
    text = (CASES / "stress_hierarchy.spice").read_text()
    if swapped:
        left = "Xleft a inner vdd vdd vss stress_leaf\n"
        right = "Xright inner b a vdd vss stress_leaf\n"
        text = text.replace(left + right, right + left)
        assert text.index("Xright") < text.index("Xleft")
    return text


def waves(count=201, step=1e-9, **nodes):
    """Time axis and constant or array node voltages."""
    time = np.arange(count) * step
    voltages = {name: np.broadcast_to(np.asarray(value, dtype=float), (count,)).copy()
                for name, value in nodes.items()}
    return time, voltages


def spike(count, base, index, value):
    wave = np.full(count, float(base))
    wave[index] = value
    return wave


def everywhere(time):
    return np.ones(len(time), dtype=bool)


def write_raw(path, names, table, points=None, cut=0):
    points = len(table) if points is None else points
    lines = ["Title: * synthetic", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in
              enumerate(names)]
    body = np.asarray(table, dtype="<f8").tobytes()
    Path(path).write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body[:len(body) - cut])


# listing reader

def test_listing_of_two_levels(tmp_path):
    devices, diodes = listing_of(tmp_path, hierarchy())
    found = {device.name: device for device in devices}
    assert len(devices) == 6
    assert found["xtop.xleft.xm1"] == Mos("xtop.xleft.xm1", "n", "xtop.inner", "p", "0", "0")
    assert found["xtop.xleft.xm2"] == Mos("xtop.xleft.xm2", "p", "xtop.inner", "p",
                                          "supply", "supply")
    assert found["xtop.xleft.xm3"] == Mos("xtop.xleft.xm3", "n", "xtop.inner", "supply",
                                          "xtop.xleft.mid", "0")
    assert found["xtop.xright.xm1"] == Mos("xtop.xright.xm1", "n", "n", "xtop.inner", "0", "0")
    assert found["xtop.xright.xm3"] == Mos("xtop.xright.xm3", "n", "n", "p",
                                           "xtop.xright.mid", "0")
    assert [device.kind for device in devices].count("p") == 2
    assert diodes == [stress.Diode("xtop.xd1", "xtop.inner", "supply")]


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_listed_device_in_either_order(tmp_path, swapped):
    devices, _ = listing_of(tmp_path, hierarchy(swapped))
    names = [device.name for device in devices]
    assert (names.index("xtop.xright.xm1") < names.index("xtop.xleft.xm1")) == swapped

    # xright.xm3 sees 2.1 V from drain to source at t[60], xleft.xm3 2.0 V at t[30], every
    # other device 0.05 V or less
    count = 101
    time, voltages = waves(count, p=0.0, n=0.05, supply=0.0,
                           **{"xtop.inner": 0.0, "xtop.xleft.mid": spike(count, 0.0, 30, -2.0),
                              "xtop.xright.mid": spike(count, 0.0, 60, -2.05)})
    result = stress.reduce_stress(devices, time, voltages, everywhere(time))
    assert result["peak"].device == "xtop.xright.xm3"
    assert result["peak"].quantity == "vds"
    assert result["peak"].value == pytest.approx(2.1)
    assert result["peak"].time == pytest.approx(time[60])
    assert result["ranked"][1].device == "xtop.xleft.xm3"
    assert result["ranked"][1].value == pytest.approx(2.0)
    assert result["ranked"][1].time == pytest.approx(time[30])


def test_failed_ngspice_run_fails(tmp_path):
    with pytest.raises(stress.StressError, match="unknown subckt"):
        listing_of(tmp_path, (CASES / "stress_garbled.spice").read_text())


GOOD_LISTING = """\t* stress listing

    13 : m.xdut.xm1.msky130_fd_pr__nfet_01v8 a b 0 0 xdut.xm1:nshort_model w=    1.0e+00
    14 : .model xdut.xm1:nshort_model.1 nmos level=54
    35 : m.xdut.xm2.msky130_fd_pr__pfet_01v8 a b vdd xdut.well xdut.xm2:pshort_model l= 1.5e-01
    36 : .model xdut.xm2:pshort_model.7 pmos level=54
    42 : c.xdut.xc1.c1 a 0   8.0e-15
    48 : d.xdut.xd1.dsky130_fd_pr__model__parasitic__diode_pw2dn xdut.body vdd xdut.xd1:diodeint
    49 : .model xdut.xd1:diodeint d
   104 : .end
"""


def test_listing_with_model_bins():
    devices, diodes = stress.read_listing(GOOD_LISTING)
    assert devices == [Mos("xdut.xm1", "n", "a", "b", "0", "0"),
                       Mos("xdut.xm2", "p", "a", "b", "vdd", "xdut.well")]
    assert diodes == [stress.Diode("xdut.xd1", "xdut.body", "vdd")]


@pytest.mark.parametrize("old, new, message", [
    ("a b 0 0 xdut.xm1:nshort_model w=", "a b 0 w=", "lacks its 4 nodes"),
    ("a b vdd xdut.well xdut.xm2:pshort_model", "a b vdd xdut.well", "lacks its 4 nodes"),
    ("    36 : .model xdut.xm2:pshort_model.7 pmos", "    36 : .model xdut.xm2:pother.7 pmos",
     "does not define"),
    ("    14 : .model xdut.xm1:nshort_model.1 nmos", "    14 : .model xdut.xm1:nshort_model.1 d",
     "does not define"),
    ("    42 : c.xdut", "    42 c.xdut", "not a card"),
    ("    42 : c.xdut.xc1.c1", "    42 : xdut.xc1", "subcircuit call"),
    ("    35 : m.xdut.xm2", "    35 : m.xdut.xm1", "listed twice"),
])
def test_garbled_listing_fails(old, new, message):
    assert old in GOOD_LISTING
    with pytest.raises(stress.StressError, match=message):
        stress.read_listing(GOOD_LISTING.replace(old, new))


def test_listing_needs_devices():
    with pytest.raises(stress.StressError, match="no MOS"):
        stress.read_listing("\t* nothing\n\n     3 : r1 a 0 1k\n")


# reducer

def test_peak_finds_device_quantity_and_instant():
    count, index = 201, 137
    time, voltages = waves(count, d=1.8, g=spike(count, 0.9, index, 0.2), s=0.0, b=0.0)
    device = Mos("x.m", "n", "d", "g", "s", "b")
    result = stress.reduce_stress([device], time, voltages, everywhere(time))
    peak = result["peak"]
    assert peak.value == pytest.approx(1.8, abs=1e-12)
    assert peak.quantity == "vds"
    assert peak.time == pytest.approx(time[0])

    # raise the gate spike so that the gate-drain voltage leads, at the spike
    voltages["g"][index] = -0.3
    peak = stress.reduce_stress([device], time, voltages, everywhere(time))["peak"]
    assert (peak.quantity, peak.value) == ("vgd", pytest.approx(2.1, abs=1e-12))
    assert peak.time == pytest.approx(time[index])


def test_swapped_gate_and_drain_changes_the_quantity():
    time, voltages = waves(d=1.8, g=0.2, s=0.0, b=0.0)
    right = Mos("x.m", "n", "d", "g", "s", "b")
    swapped = Mos("x.m", "n", "g", "d", "s", "b")
    idle = Mos("x.idle", "n", "s", "s", "s", "b")
    mask = everywhere(time)
    assert stress.reduce_stress([right, idle], time, voltages, mask)["peak"].quantity == "vds"
    assert stress.reduce_stress([swapped, idle], time, voltages, mask)["peak"].quantity == "vgs"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_device_in_either_order(order):
    count = 101
    time, voltages = waves(count, g1=spike(count, 0.0, 20, 1.7), g2=spike(count, 0.0, 70, 1.9),
                           s=0.0)
    devices = [Mos("x.low", "n", "s", "g1", "s", "s"), Mos("x.high", "n", "s", "g2", "s", "s")]
    devices = [devices[i] for i in order]
    result = stress.reduce_stress(devices, time, voltages, everywhere(time))
    assert result["peak"].device == "x.high"
    assert result["peak"].value == pytest.approx(1.9)
    assert result["peak"].time == pytest.approx(time[70])
    assert [worst.device for worst in result["ranked"]] == ["x.high", "x.low"]


def test_static_ignores_peaks_outside_the_windows():
    count = 101
    time, voltages = waves(count, d=spike(count, 1.2, 50, 1.96), g=0.0, s=0.0, b=0.0)
    device = Mos("x.m", "n", "d", "g", "s", "b")
    mask = (time < 40e-9) | (time > 60e-9)
    result = stress.reduce_stress([device], time, voltages, mask)
    assert result["peak"].value == pytest.approx(1.96)
    assert result["static"].value == pytest.approx(1.2)


def test_gate_bulk_counts_only_while_off():
    # at t0 both devices are off with 1.9 V and 1.85 V from gate to bulk, at t1 both are
    # fully on with 1.95 V from gate to bulk
    time, voltages = waves(2, ng=[1.9, 1.95], nd=[1.9, 0.0], ns=[1.9, 0.0], nb=0.0,
                           pg=[0.1, 0.0], pd=[0.1, 1.95], ps=[0.1, 1.95], pb=1.95)
    nmos = Mos("x.n", "n", "nd", "ng", "ns", "nb")
    pmos = Mos("x.p", "p", "pd", "pg", "ps", "pb")
    for device, expected in ((nmos, 1.9), (pmos, 1.85)):
        off = stress.reduce_stress([device], time, voltages, everywhere(time))["gate_bulk_off"]
        assert off.value == pytest.approx(expected)
        assert off.time == time[0]

    # read as the other type, each device is off at t1 as well
    for device in (nmos, pmos):
        flipped = Mos(device.name, "p" if device.kind == "n" else "n", *device.nodes)
        off = stress.reduce_stress([flipped], time, voltages, everywhere(time))["gate_bulk_off"]
        assert off.value == pytest.approx(1.95)


def test_off_threshold_and_sign():
    vgs = np.array([0.29, 0.31, -1.0, -0.29, -0.31])
    vgd = np.array([0.29, -1.0, -1.0, -0.29, -0.31])
    assert list(stress.channel_off("n", vgs, vgd)) == [True, False, True, True, True]
    assert list(stress.channel_off("p", vgs, vgd)) == [True, False, False, True, False]


def test_missing_node_fails():
    time, voltages = waves(d=1.0, g=0.0, s=0.0)
    with pytest.raises(stress.StressError, match="node b is missing"):
        stress.reduce_stress([Mos("x.m", "n", "d", "g", "s", "b")], time, voltages,
                             everywhere(time))


def ramp_and_run(count=21, ramp_end=10):
    """Time axis whose first ramp_end + 1 points lie in the supply ramp."""
    time = np.arange(count) * 0.1e-6
    return time, time[ramp_end]


def test_switch_in_dnw_well():
    count = 21
    time, ramp_end = ramp_and_run(count)
    _, voltages = waves(count, body=spike(count, 0.0, 16, 0.5), vin=spike(count, 0.6, 16, 0.2),
                        vh=0.6, gate=0.0, vdd=1.8)
    switch = Mos("x.sw", "n", "vin", "gate", "vh", "body")
    other = Mos("x.other", "n", "vdd", "gate", "vh", "vss")
    well = stress.Diode("x.dpw", "body", "vdd")
    voltages["vss"] = np.zeros(count)
    result = stress.junction_forward([other, switch], [well], time, voltages, ramp_end)
    assert list(result) == [("n", "body")]
    run = result[("n", "body")]["run"]
    assert (run.device, run.quantity) == ("x.sw", "vbd")
    assert run.value == pytest.approx(0.3)
    assert run.time == pytest.approx(time[16])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_nwell_worst_in_ramp_and_run(order):
    # top-plate n-well with three PMOS: xmpre's source 0.45 V above the well in the ramp
    # (t[4]), xmlp's drain 0.25 V above it in operation (t[15]), xmtop never forward
    count = 21
    time, ramp_end = ramp_and_run(count)
    _, voltages = waves(count, top=1.0, pre=spike(count, 0.9, 4, 1.45),
                        latch=spike(count, 0.5, 15, 1.25), drive=0.8, fast=0.0, vdd=1.8)
    devices = [Mos("x.xmpre", "p", "top", "fast", "pre", "top"),
               Mos("x.xmlp", "p", "latch", "fast", "top", "top"),
               Mos("x.xmtop", "p", "drive", "latch", "top", "top")]
    devices = [devices[i] for i in order]
    worst = stress.junction_forward(devices, [], time, voltages, ramp_end)[("p", "top")]
    assert (worst["ramp"].device, worst["ramp"].quantity) == ("x.xmpre", "vsb")
    assert worst["ramp"].value == pytest.approx(0.45)
    assert worst["ramp"].time == pytest.approx(time[4])
    assert (worst["run"].device, worst["run"].quantity) == ("x.xmlp", "vdb")
    assert worst["run"].value == pytest.approx(0.25)
    assert worst["run"].time == pytest.approx(time[15])


def test_wells_on_rails_are_left_out():
    # both devices are 0.6 V forward-biased against a rail body, which is the rail's tap
    count = 21
    time, ramp_end = ramp_and_run(count)
    _, voltages = waves(count, vdd=1.8, vss=0.0, high=2.4, low=-0.6, gate=0.9)
    devices = [Mos("x.p", "p", "high", "gate", "vdd", "vdd"),
               Mos("x.n", "n", "low", "gate", "vss", "vss"),
               Mos("x.n0", "n", "low", "gate", "0", "0")]
    assert stress.junction_forward(devices, [], time, voltages, ramp_end) == {}


def test_reverse_bias_reads_negative():
    # an NMOS in its own p-well, 0.4 V below both diffusions: a sign slip would read +0.4 V
    count = 21
    time, ramp_end = ramp_and_run(count)
    _, voltages = waves(count, body=0.2, d=0.6, s=0.6, gate=1.0)
    device = Mos("x.n", "n", "d", "gate", "s", "body")
    worst = stress.junction_forward([device], [], time, voltages, ramp_end)[("n", "body")]
    assert worst["ramp"].value == pytest.approx(-0.4)
    assert worst["run"].value == pytest.approx(-0.4)

    # read as a PMOS in an n-well, the same voltages are 0.4 V forward
    flipped = Mos("x.n", "p", "d", "gate", "s", "body")
    worst = stress.junction_forward([flipped], [], time, voltages, ramp_end)[("p", "body")]
    assert worst["run"].value == pytest.approx(0.4)


def test_well_with_missing_node_fails():
    count = 21
    time, ramp_end = ramp_and_run(count)
    _, voltages = waves(count, top=1.0, fast=0.0)
    device = Mos("x.xmpre", "p", "top", "fast", "pre", "top")
    with pytest.raises(stress.StressError, match="node pre is missing"):
        stress.junction_forward([device], [], time, voltages, ramp_end)


def test_ramp_needs_time_points():
    time = np.arange(5) * 1e-6 + 2e-6
    with pytest.raises(stress.StressError, match="ramp"):
        stress.junction_forward([Mos("x.m", "p", "d", "g", "s", "w")], [], time,
                                {"d": time, "g": time, "s": time, "w": time})


# data checks

def test_fine_steps():
    time = np.concatenate([np.arange(0, 10e-9, 0.5e-9), 10e-9 + np.arange(0, 801) * 5e-12,
                           np.arange(14.5e-9, 20e-9, 0.5e-9)])
    assert stress.check_fine_steps(time, [(10e-9, 14e-9)]) == pytest.approx(5e-12)
    with pytest.raises(stress.StressError, match="time step"):
        stress.check_fine_steps(time, [(9e-9, 13e-9)])
    gapped = np.delete(time, 400)
    with pytest.raises(stress.StressError, match="10.00 ps"):
        stress.check_fine_steps(gapped, [(10e-9, 14e-9)])


def test_schedule_places_steps_in_track():
    schedule = stress.make_schedule()
    for step in schedule.steps:
        rise = schedule.rising[schedule.rising <= step].max()
        assert step - rise == pytest.approx(stress.HIGH / 2)
    windows = stress.static_windows(schedule)
    assert all(not (start <= step <= end) for start, end in windows for step in schedule.steps)
    times = [t for t, _ in schedule.source]
    assert np.all(np.diff(times) > 0)
    assert min(v for _, v in schedule.source) == pytest.approx(0.25)
    assert max(v for _, v in schedule.source) == pytest.approx(1.25)


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    table = np.column_stack([time, np.full(5, 1.8), np.linspace(0, 1, 5)])
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(vdd)", "v(xdut.xcore.xbp.top)"], table)
    read_time, voltages = stress.read_raw(path)
    assert np.array_equal(read_time, time)
    assert set(voltages) == {"vdd", "xdut.xcore.xbp.top"}
    assert voltages["xdut.xcore.xbp.top"][-1] == 1.0


def test_raw_cut_short_fails(tmp_path):
    table = np.column_stack([np.linspace(0, 1e-6, 5), np.zeros(5)])
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(vdd)"], table, cut=8)
    with pytest.raises(stress.StressError, match="bytes of data"):
        stress.read_raw(path)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(stress.StressError, match="cannot read"):
        stress.read_raw(tmp_path / "none.raw")


# whole script with a stand-in simulator

FAKE_NGSPICE = """#!{python}
import struct
import sys
from pathlib import Path

mode = {mode!r}
listing = {listing!r}
deck = Path(sys.argv[-1])
lines = deck.read_text().splitlines()
written = [line.split()[-1] for line in lines if line.startswith(("write ", "listing e >"))]
target = deck.parent / written[0]

if "listing e >" in deck.read_text():
    if mode == "fail_listing":
        print("Error: unknown subckt: xdut clk vinp vinn vhp vhn vdd vss swath")
        sys.exit(1)
    target.write_text(listing)
    sys.exit(0)

if mode == "fail_tran":
    print("Error: no such vector")
    sys.exit(0)
stop = next(float(line.split()[2][:-1]) * 1e-9 for line in lines if line.startswith("tran "))
end = stop / 2 if mode == "short" else stop
names = ["time", "v(vdd)"]
header = ["Title: x", "Flags: real", "No. Variables: 2", "No. Points: 2", "Variables:"]
header += ["\\t0\\ttime\\ttime", "\\t1\\tv(vdd)\\tvoltage"]
body = struct.pack("<4d", 0.0, 0.0, end, 1.0)
target.write_bytes(("\\n".join(header) + "\\nBinary:\\n").encode() + body)
"""


def run_with_fake_ngspice(tmp_path, mode, listing=GOOD_LISTING):
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(FAKE_NGSPICE.format(python=sys.executable, mode=mode, listing=listing))
    fake.chmod(0o755)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* models\n.param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(PATH=f"{folder}{os.pathsep}{environment.get('PATH', '')}",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(run_folder), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt")
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "stress.py")],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


@pytest.mark.parametrize("mode, message", [
    ("fail_listing", "unknown subckt"),
    ("fail_tran", "no such vector"),
    ("short", "data end"),
    ("missing", "nodes missing from the data, first a"),
])
def test_script_fails_with_simulator(tmp_path, mode, message):
    result = run_with_fake_ngspice(tmp_path, mode)
    assert result.returncode != 0
    assert message in result.stderr
    assert " = " not in result.stdout


def test_script_fails_on_garbled_listing(tmp_path):
    garbled = GOOD_LISTING.replace("a b 0 0 xdut.xm1:nshort_model", "a b 0")
    result = run_with_fake_ngspice(tmp_path, "missing", garbled)
    assert result.returncode != 0
    assert "lacks its 4 nodes" in result.stderr
    assert " = " not in result.stdout


def test_script_needs_environment():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "stress.py")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr
