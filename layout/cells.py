#!/usr/bin/env python3
"""Single devices from layout/core.py, each with its schematic, for DRC and LVS on their own."""

import argparse
import os

import gdstk

import core

MODELS = {"nfet": "nfet_01v8", "nfet_lvt": "nfet_01v8_lvt", "pfet": "pfet_01v8"}


def transistor(name, kind, w, l):
    canvas = core.Canvas(name)
    terminals = core.mos(canvas, 0, 0, w, l, kind)
    x0, x1 = -l / 2 - core.SD, l / 2 + core.SD
    body = core.tap(canvas, x0 - 0.81, 0, x0 - 0.4, 0.5, "ntap" if kind == "pfet" else "ptap")
    if kind == "pfet":
        canvas.box("nwell", x0 - 0.99, -0.18, x1 + 0.18, max(w, 0.5) + 0.18)
    for port in "sgd":
        terminal = terminals[port]
        canvas.label("met1", terminal.x, terminal.y, port)
    canvas.label("met1", body.x, body.y, "b")
    netlist = (f".subckt {name} d g s b\n"
               f"XM1 d g s b sky130_fd_pr__{MODELS[kind]} w={w} l={l}\n.ends\n")
    return canvas, netlist


def switch(name):
    canvas = core.Canvas(name)
    w, l = 1.2, 0.15
    terminals = core.mos(canvas, 0, 0, w, l, "nfet")
    x0, x1 = -l / 2 - core.SD - 0.4, l / 2 + core.SD + 0.4
    ring = core.guard_ring(canvas, x0, -0.4, x1, w + 0.95)
    for port in "sgd":
        terminal = terminals[port]
        canvas.label("met1", terminal.x, terminal.y, port)
    canvas.label("met1", ring.x, ring.y, "b")
    netlist = f".subckt {name} d g s b\nXM1 d g s b sky130_fd_pr__nfet_01v8 w={w} l={l}\n.ends\n"
    return canvas, netlist


def capacitor(name, w, l):
    canvas = core.Canvas(name)
    core.mim(canvas, 0, 0, w, l)
    canvas.label("met4", w / 2, l / 2, "top")
    canvas.label("met3", -0.07, l / 2, "bottom")
    netlist = (f".subckt {name} top bottom\n"
               f"XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w={w} l={l}\n.ends\n")
    return canvas, netlist


CELLS = {
    "t_nfet": lambda name: transistor(name, "nfet", 0.42, 0.15),
    "t_nfet_long": lambda name: transistor(name, "nfet", 0.42, 1),
    "t_nfet_lvt": lambda name: transistor(name, "nfet_lvt", 1, 0.15),
    "t_pfet": lambda name: transistor(name, "pfet", 0.42, 0.15),
    "t_pfet_long": lambda name: transistor(name, "pfet", 0.42, 2.6),
    "t_switch": switch,
    "t_mim_small": lambda name: capacitor(name, 1.5, 1.5),
    "t_mim_large": lambda name: capacitor(name, 12, 12),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/cells")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    for name, build in CELLS.items():
        canvas, netlist = build(name)
        library = gdstk.Library()
        library.add(canvas.cell)
        library.write_gds(os.path.join(args.out, name + ".gds"))
        with open(os.path.join(args.out, name + ".spice"), "w") as handle:
            handle.write(netlist)


if __name__ == "__main__":
    main()
