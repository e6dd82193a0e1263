#!/usr/bin/env python3
"""Layout of swath_core, drawn flat with gdstk."""

import argparse
import os

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "npc": (95, 20), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
GRID = 0.005

# source/drain length, as the kit's default ad = 0.29 w
SD = 0.29


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def label(self, layer, x, y, text):
        layer, texttype = TEXT[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer, texttype=texttype))


class Terminal:
    """A met1 rectangle of a device, the place where wires land."""

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.y0, self.x1, self.y1 = x0, y0, x1, y1

    @property
    def x(self):
        return (self.x0 + self.x1) / 2

    @property
    def y(self):
        return (self.y0 + self.y1) / 2


# contacts and vias

def contact_column(canvas, x, y0, y1, cut, pitch, layer):
    """Cuts of size cut, centred at x, spread evenly between y0 and y1."""
    count = max(1, int((y1 - y0 - cut) // pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        yc = start + index * pitch
        canvas.box(layer, x - cut / 2, yc - cut / 2, x + cut / 2, yc + cut / 2)


def li_to_met1(canvas, x, y0, y1):
    """mcon column on an li strip 0.17 wide, with its met1 strip."""
    contact_column(canvas, x, y0 + 0.06, y1 - 0.06, 0.17, 0.36, "mcon")
    canvas.box("met1", x - 0.115, y0, x + 0.115, y1)


def via1(canvas, x, y):
    canvas.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    canvas.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    canvas.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def via2(canvas, x, y):
    canvas.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    canvas.box("met3", x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via3(canvas, x, y):
    canvas.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    canvas.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)


def poly_contact(canvas, x, y):
    """Poly pad, licon, li and met1 centred at (x, y)."""
    canvas.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    canvas.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    return Terminal(x - 0.145, y - 0.145, x + 0.145, y + 0.145)


# transistors

def mos(canvas, x, y, w, l, kind):
    """One finger with its gate at x, diffusion from y to y + w, source left and drain right.

    kind is nfet, nfet_lvt or pfet; the n-well of a pfet is drawn by the caller. Returns the
    met1 terminals s, g (above the diffusion) and d.
    """
    left, right = x - l / 2, x + l / 2
    canvas.box("diff", left - SD, y, right + SD, y + w)
    implant = "psdm" if kind == "pfet" else "nsdm"
    canvas.box(implant, left - SD - 0.125, y - 0.125, right + SD + 0.125, y + w + 0.125)
    if kind == "nfet_lvt":
        canvas.box("lvtn", left - SD - 0.125, y - 0.18, right + SD + 0.125, y + w + 0.18)

    # gate, with its contact 0.26 um clear of the diffusion
    yc = y + w + 0.345
    canvas.box("poly", left, y - 0.13, right, yc)
    g = poly_contact(canvas, x, yc)
    if l > 0.27:
        canvas.box("poly", left, yc - 0.165, right, yc + 0.165)

    terminals = {"g": g}
    for name, xc in (("s", left - 0.055 - 0.085), ("d", right + 0.055 + 0.085)):
        contact_column(canvas, xc, y + 0.08, y + w - 0.08, 0.17, 0.34, "licon")
        canvas.box("li", xc - 0.085, y, xc + 0.085, y + w)
        li_to_met1(canvas, xc, y, y + w)
        terminals[name] = Terminal(xc - 0.115, y, xc + 0.115, y + w)
    return terminals


# taps and wells

def tap(canvas, x0, y0, x1, y1, kind):
    """A vertical substrate (ptap) or well (ntap) tap with licon, li and met1 along it."""
    canvas.box("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "ptap" else "nsdm"
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    xc = (x0 + x1) / 2
    contact_column(canvas, xc, y0 + 0.12, y1 - 0.12, 0.17, 0.34, "licon")
    canvas.box("li", xc - 0.085, y0, xc + 0.085, y1)
    li_to_met1(canvas, xc, y0, y1)
    return Terminal(xc - 0.115, y0, xc + 0.115, y1)


def contact_row(canvas, y, x0, x1, cut, pitch, layer):
    count = max(1, int((x1 - x0 - cut) // pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        xc = start + index * pitch
        canvas.box(layer, xc - cut / 2, y - cut / 2, xc + cut / 2, y + cut / 2)


def guard_ring(canvas, x0, y0, x1, y1, width=0.41):
    """p+ ring whose inner edge is the rectangle given, in li so that met1 can cross it.

    Returns the met1 terminal at its lower left corner.
    """
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    for side in [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]:
        canvas.box("tap", *side)
    canvas.box("psdm", outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    canvas.box("psdm", outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    canvas.box("psdm", outer[0] - 0.125, y0, x0 + 0.125, y1)
    canvas.box("psdm", x1 - 0.125, y0, outer[2] + 0.125, y1)

    half = width / 2
    left, right, bottom, top = x0 - half, x1 + half, y0 - half, y1 + half
    canvas.box("li", left - 0.085, bottom - 0.085, right + 0.085, bottom + 0.085)
    canvas.box("li", left - 0.085, top - 0.085, right + 0.085, top + 0.085)
    canvas.box("li", left - 0.085, bottom, left + 0.085, top)
    canvas.box("li", right - 0.085, bottom, right + 0.085, top)
    for yc in (bottom, top):
        contact_row(canvas, yc, left - 0.085, right + 0.085, 0.17, 0.34, "licon")
    for xc in (left, right):
        contact_column(canvas, xc, bottom + 0.34, top - 0.34, 0.17, 0.34, "licon")
    canvas.box("mcon", left - 0.085, bottom - 0.085, left + 0.085, bottom + 0.085)
    canvas.box("met1", left - 0.115, bottom - 0.21, left + 0.115, bottom + 0.21)
    return Terminal(left - 0.115, bottom - 0.21, left + 0.115, bottom + 0.21)


# MIM capacitor

def mim(canvas, x0, y0, w, l, margin=0.14):
    """cap_mim_m3_1 with its capm corner at (x0, y0): met3 plate, via3 array and met4.

    margin widens the plate on the left, for via2 to the bottom plate.
    """
    canvas.box("capm", x0, y0, x0 + w, y0 + l)
    canvas.box("met3", x0 - margin, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    canvas.box("met4", x0, y0, x0 + w, y0 + l)
    span_x, span_y = w - 0.48, l - 0.48
    columns = max(1, int(span_x // 0.8) + 1)
    rows = max(1, int(span_y // 0.8) + 1)
    for i in range(columns):
        for j in range(rows):
            xc = x0 + 0.24 + (span_x * i / (columns - 1) if columns > 1 else span_x / 2)
            yc = y0 + 0.24 + (span_y * j / (rows - 1) if rows > 1 else span_y / 2)
            canvas.box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)


# bootstrap devices: model, w, l, drain, gate, source (nfet bodies on vss, pfet bodies by well)
BOOT = {
    "Mlp": ("pfet", 0.42, 0.15, "latch", "fast", "top"),
    "Mfp": ("pfet", 0.42, 0.15, "fast", "latch", "top"),
    "Mtop": ("pfet", 0.42, 0.15, "drive", "latch", "top"),
    "Mres": ("pfet", 0.42, 2.6, "gate", "bottom", "drive"),
    "Mpre": ("pfet", 0.42, 0.15, "top", "fast", "precharge"),
    "Mpreh": ("pfet", 0.42, 0.15, "precharge", "hold_b", "vdd"),
    "Mln": ("nfet", 0.42, 0.5, "latch", "fast", "bottom"),
    "Mfn": ("nfet_lvt", 1, 0.15, "fast", "latch", "bottom"),
    "Moncas": ("nfet", 0.42, 0.15, "latch", "vdd", "latch_mid"),
    "Mon": ("nfet", 0.42, 0.15, "latch_mid", "track", "bottom"),
    "Mgb": ("nfet", 0.5, 0.15, "gate", "latch", "bottom"),
    "Minp": ("nfet", 0.42, 1, "vin", "fast", "bottom"),
    "Mbot": ("nfet", 0.42, 0.5, "bottom", "hold", "vss"),
    "Mfcas": ("nfet", 0.42, 0.15, "fast", "vdd", "fast_mid"),
    "Mfoff": ("nfet", 0.42, 0.15, "fast_mid", "hold", "vss"),
    "switch": ("nfet", 1.2, 0.15, "vh", "gate", "vin"),
}

# Rows from the bottom. Each row has its source and drain tracks below it and its gate tracks
# above it, nearest first. "<" puts a device's drain on the left, "|" starts another n-well, and
# ptap:NET or ntap:NET is a tap on NET.
ROWS = [
    ("n", ["switch<", "Mbot", "Mfoff", "ptap:vss", "Mon", "Mgb", "Minp", "Moncas", "Mfcas", "Mln",
           "Mfn", "ptap:vss"],
     ["latch", "latch_mid", "fast", "bottom", "track", "fast_mid", "gate", "vin", "vss"],
     ["gate", "vdd", "track_b", "latch", "hold", "fast", "track"]),
    ("p", ["ntap:precharge", "Mpreh", "|", "ntap:top", "Mres", "Mtop", "Mpre", "Mlp", "Mfp"],
     ["top", "latch", "drive", "fast", "precharge", "gate", "vdd"],
     ["latch", "bottom", "fast", "hold_b"]),
]

# Nets whose tracks run to the axis, and the spine lines there from the axis outwards. The lines
# enter at the bottom edge and stop at their last track, and vdd sits between track and track_b,
# because coupling and load on those two clocks upset the turn-off kicks at ss_cold.
AXIS_NETS = ["hold", "track", "vdd", "track_b", "hold_b"]
SPINE_PITCH = 0.9
RISERS = ["gate", "latch", "bottom", "fast", "track"]
# tracks that stop at their riser instead of running to the axis, to keep clock load down
LOCAL = [("n", "below", "track")]

PITCH = 0.42
GAP = 0.4
WELL_GAP = 1.63


def element_size(element):
    """Width and height above the row of one row element."""
    if element == "|":
        return WELL_GAP - GAP, 0
    if ":" in element:
        return 0.41, 0.5
    model, w, l, *_ = BOOT[element.rstrip("<")]
    if element.startswith("switch"):
        return l + 2 * SD + 1.62, w + 1.36
    return l + 2 * SD, w + 0.53


def draw_row(canvas, x, y, elements):
    """Places one row from (x, y) and returns its terminals as (net, terminal, side)."""
    terminals = []
    wells = [[]]
    previous = None
    for element in elements:
        width, height = element_size(element)
        if element == "|":
            wells.append([])
            x += width
            previous = None
            continue
        if ":" in element:
            kind, net = element.split(":")
            terminals.append((net, tap(canvas, x, y, x + width, y + height, kind), "below"))
            implant = "psdm" if kind == "ptap" else "nsdm"
            body = (x, x + width, height)
            in_well = kind == "ntap"
        else:
            name = element.rstrip("<")
            model, w, l, drain, gate, source = BOOT[name]
            left_net, right_net = (drain, source) if element.endswith("<") else (source, drain)
            x_diff = x + 0.81 if name == "switch" else x
            device = mos(canvas, x_diff + SD + l / 2, y, w, l, model)
            terminals += [(left_net, device["s"], "below"), (right_net, device["d"], "below"),
                          (gate, device["g"], "above")]
            implant = "psdm" if model == "pfet" else "nsdm"
            body = (x_diff, x_diff + l + 2 * SD, w)
            in_well = model == "pfet"
            if name == "switch":
                ring = guard_ring(canvas, x + 0.41, y - 0.4, x + width - 0.41, y + w + 0.95)
                terminals.append(("vss", ring, "below"))
                implant = "psdm"
                body = (x, x + width, height)
        if previous and previous[0] == implant:
            canvas.box(implant, previous[1] + 0.1, y - 0.125, body[0] - 0.1,
                       y + min(previous[2], body[2]) + 0.125)
        previous = (implant, body[1], body[2])
        if in_well:
            wells[-1].append((x, x + width, height))
        x += width + GAP
    for well in wells:
        if well:
            canvas.box("nwell", well[0][0] - 0.18, y - 0.18, well[-1][1] + 0.18,
                       y + max(part[2] for part in well) + 0.18)
    return terminals, x - GAP


def row_places(y_start):
    """Row heights and band positions: {row: (y, below tracks {net: y}, above tracks {net: y})}."""
    places = {}
    y_track = y_start - PITCH
    for name, elements, below, above in ROWS:
        # 0.2 um more between two bands, whose stubs come from opposite sides
        y = y_track + PITCH + 0.2 + 0.45 + (len(below) - 1) * PITCH
        below_y = {net: y - 0.45 - index * PITCH for index, net in enumerate(below)}
        top = y + max(element_size(element)[1] for element in elements)
        above_y = {net: top + 0.35 + index * PITCH for index, net in enumerate(above)}
        places[name] = (y, below_y, above_y)
        y_track = max(above_y.values())
    return places


# floorplan of the right half (p side), in um from the axis and the cell bottom
Y_TRACKS = 0.6
HOLD = (4.5, 0.5, 22.21)
BOOT_X = 27.45
RISER_PITCH = 0.5

# bootstrap capacitors: capm corner from the column's left edge, w, l, capm net, met3 net,
# and the rows of the tracks that their two plates reach. Cgb sits on the plate of Cb, yet its
# capm keeps 1.48 um from that of Cb, because the KLayout deck spaces bottom plates (capm grown
# by 0.14 um) 1.2 um apart even on one met3.
CAPS = {
    "Cb": (0, 12.68, 12, 12, "top", "bottom", ("p", "below"), ("p", "above")),
    "Cgb": (10.5, 9.7, 1.5, 1.5, "gate", "bottom", ("p", "below"), None),
    "Con": (0, 1.0, 2.5, 2.5, "fast", "track", ("n", "below"), ("n", "below")),
    "Coff": (0, 8.0, 2.5, 2.5, "latch", "track_b", ("n", "above"), ("n", "above")),
    "Cbg": (4.39, 0.5, 5, 5, "bottom", "vss", ("n", "below"), ("n", "below")),
}
# The top plate of Cbg leaves between Con and Coff at y = 4.3 um and turns down to its track in
# a second column of pads, 0.8 um left of the others.
CAP_TABS = {"Cbg": (4.3, -0.8)}


def stub(canvas, terminal, y, side):
    """met1 from a terminal to a track at y, with its via."""
    if side == "below":
        canvas.box("met1", terminal.x - 0.115, y - 0.16, terminal.x + 0.115, terminal.y1)
    else:
        canvas.box("met1", terminal.x - 0.115, terminal.y0, terminal.x + 0.115, y + 0.16)
    via1(canvas, terminal.x, y)


def track(canvas, x0, x1, y):
    canvas.box("met2", x0, y - 0.13, x1, y + 0.13)


def draw_half(canvas):
    """Spine, hold capacitor, switch, bootstrap and its capacitors of the p side."""
    places = row_places(Y_TRACKS)

    # rows and their stubs
    extents = {}
    ends = []
    for name, elements, _, _ in ROWS:
        y, below, above = places[name]
        terminals, end = draw_row(canvas, BOOT_X, y, elements)
        ends.append(end)
        for net, terminal, side in terminals:
            tracks = below if side == "below" else above
            if net not in tracks:
                continue
            stub(canvas, terminal, tracks[net], side)
            key = (name, side, net)
            low, high = extents.get(key, (terminal.x, terminal.x))
            extents[key] = (min(low, terminal.x), max(high, terminal.x))
        if name == "n":
            switch = {side: terminal for net, terminal, side in terminals if net == "vh"}
            vin = [terminal for net, terminal, _ in terminals if net == "vin"]

    # risers, pads and the capacitor column
    riser_x = {net: max(ends) + 0.6 + index * RISER_PITCH for index, net in enumerate(RISERS)}
    pad_x = riser_x[RISERS[-1]] + 1.6
    column_x = pad_x + 1.9

    def track_y(row, side, net):
        return places[row][1 if side == "below" else 2][net]

    reach = {}
    for name, (dx, y0, w, l, top_net, bottom_net, top_row, bottom_row) in CAPS.items():
        x0 = column_x + dx
        mim(canvas, x0, y0, w, l, margin=0.45)

        y_top = track_y(*top_row, top_net)
        y_tab, shift = CAP_TABS.get(name, (y_top, 0))
        x_pad = pad_x + shift
        canvas.box("met4", x_pad - 0.165, y_tab - 0.2, x0 + 0.5, y_tab + 0.2)
        canvas.box("met4", x_pad - 0.165, min(y_tab, y_top) - 0.165,
                   x_pad + 0.165, max(y_tab, y_top) + 0.165)
        via3(canvas, x_pad, y_top)
        via2(canvas, x_pad, y_top)
        reach[(*top_row, top_net)] = x_pad
        if bottom_row:
            y_bottom = track_y(*bottom_row, bottom_net)
            canvas.box("met3", x0 - 0.45, min(y0, y_bottom - 0.25), x0 - 0.05,
                       max(y0 + l, y_bottom + 0.25))
            via2(canvas, x0 - 0.25, y_bottom)
            reach[(*bottom_row, bottom_net)] = x0 - 0.25

    # the plate of Cgb joins that of Cb
    cb, cgb = CAPS["Cb"], CAPS["Cgb"]
    canvas.box("met3", column_x + cgb[0] - 0.14, cgb[1], column_x + cgb[0] + cgb[2] + 0.14, cb[1])

    # tracks: to the axis, to their risers and to the capacitors
    for name, _, below, above in ROWS:
        for side, nets in (("below", below), ("above", above)):
            for net in nets:
                y = track_y(name, side, net)
                low, high = extents.get((name, side, net), (None, None))
                points = [x for x in (low, high) if x is not None]
                if (net in AXIS_NETS or net == "vss") and (name, side, net) not in LOCAL:
                    points.append(0)
                if net in riser_x:
                    points.append(riser_x[net])
                    via1(canvas, riser_x[net], y)
                if (name, side, net) in reach:
                    points.append(reach[(name, side, net)])
                track(canvas, min(points) - 0.16, max(points) + 0.16, y)

    for net, x in riser_x.items():
        ys = [track_y(name, side, net) for name, _, below, above in ROWS
              for side, nets in (("below", below), ("above", above)) if net in nets]
        canvas.box("met1", x - 0.115, min(ys) - 0.16, x + 0.115, max(ys) + 0.16)

    # spine, with the tracks of its nets and the vss sheet above it
    height = CAPS["Cb"][1] + CAPS["Cb"][3] + 0.5
    for index, net in enumerate(AXIS_NETS):
        x = 0.45 + SPINE_PITCH * index
        ys = [track_y(name, side, net) for name, _, below, above in ROWS
              for side, nets in (("below", below), ("above", above))
              if net in nets and (name, side, net) not in LOCAL]
        canvas.box("met1", x - 0.15, 0, x + 0.15, max(ys) + 0.16)
        for y in ys:
            via1(canvas, x, y)
    for name, _, below, _ in ROWS:
        if "vss" in below:
            via2(canvas, 0, track_y(name, "below", "vss"))

    # hold capacitor, its plate running on to the axis as the vss sheet
    x0, y0, size = HOLD
    mim(canvas, x0, y0, size, size, margin=x0)

    # hold node: stacked vias on the switch drain and a met4 tab from the top plate
    drain = switch["below"]
    via1(canvas, drain.x, drain.y)
    via2(canvas, drain.x, drain.y)
    via3(canvas, drain.x, drain.y)
    canvas.box("met4", x0 + size - 0.5, drain.y - 0.2, drain.x + 0.165, drain.y + 0.2)

    return {
        "vin": (vin[0].x, track_y("n", "below", "vin")),
        "vh": (x0 + size / 2, y0 + size / 2),
        "height": height,
        "width": column_x + CAPS["Cb"][0] + CAPS["Cb"][2] + 0.5,
    }


def mirrored(cell):
    """The cell's polygons mirrored about the axis."""
    copies = []
    for polygon in cell.polygons:
        copy = polygon.copy()
        copy.mirror((0, 0), (0, 1))
        copies.append(copy)
    return copies


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/swath_core.gds")
    args = parser.parse_args()

    half = Canvas("half")
    places = draw_half(half)
    top = Canvas("swath_core")
    top.cell.add(*half.cell.polygons, *mirrored(half.cell))

    # ports
    for side, sign in (("p", 1), ("n", -1)):
        x, y = places["vin"]
        top.label("met2", sign * x, y, "vin" + side)
        x, y = places["vh"]
        top.label("met4", sign * x, y, "vh" + side)
    for index, net in enumerate(AXIS_NETS):
        top.label("met1", 0.45 + SPINE_PITCH * index, 0.3, net)
    top.label("met3", 0, places["height"] / 2, "vss")
    width = places["width"]
    top.box("boundary", -width, 0, width, places["height"])

    library = gdstk.Library()
    library.add(top.cell)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library.write_gds(args.out)
    print(f"{args.out}: {2 * width:.2f} x {places['height']:.2f} um")


if __name__ == "__main__":
    main()
