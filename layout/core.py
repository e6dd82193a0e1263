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

def fingers(canvas, x, y, w, lengths, kind):
    """Gates in a row on one diffusion from x, with a contacted source or drain between each two.

    kind is nfet, nfet_lvt or pfet; the n-well of a pfet is drawn by the caller. Returns the met1
    terminals of the diffusions (one more than the gates) and of the gates, above the diffusion.
    Every other gate contact sits higher, because two contacts side by side break the poly, li
    and npc spacing at the contacted pitch.
    """
    right = x + 2 * SD + sum(lengths) + 0.28 * (len(lengths) - 1)
    canvas.box("diff", x, y, right, y + w)
    implant = "psdm" if kind == "pfet" else "nsdm"
    canvas.box(implant, x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if kind == "nfet_lvt":
        canvas.box("lvtn", x - 0.125, y - 0.18, right + 0.125, y + w + 0.18)

    gates, centres = [], [x + SD - 0.14]
    left = x + SD
    for index, l in enumerate(lengths):
        yc = y + w + 0.345 + 0.66 * (index % 2)
        canvas.box("poly", left, y - 0.13, left + l, yc)
        gates.append(poly_contact(canvas, left + l / 2, yc))
        if l > 0.27:
            canvas.box("poly", left, yc - 0.165, left + l, yc + 0.165)
        centres.append(left + l + 0.14)
        left += l + 0.28

    diffusions = []
    for xc in centres:
        contact_column(canvas, xc, y + 0.08, y + w - 0.08, 0.17, 0.34, "licon")
        canvas.box("li", xc - 0.085, y, xc + 0.085, y + w)
        li_to_met1(canvas, xc, y, y + w)
        diffusions.append(Terminal(xc - 0.115, y, xc + 0.115, y + w))
    return diffusions, gates


def mos(canvas, x, y, w, l, kind):
    """One finger with its gate centred at x: met1 terminals s (left), g and d (right)."""
    (s, d), (g,) = fingers(canvas, x - l / 2 - SD, y, w, [l], kind)
    return {"s": s, "g": g, "d": d}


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
    # latch
    "Mlp": ("pfet", 1, 0.15, "latch", "fast", "top"),
    "Mln": ("nfet", 1, 0.15, "latch", "fast", "bottom"),
    "Mfp": ("pfet", 0.42, 0.5, "fast", "latch", "top"),
    "Mfn": ("nfet_lvt", 1, 0.15, "fast", "latch", "bottom"),

    # kick driver
    "Mkick_n": ("nfet", 3, 0.15, "kick", "track_b", "vss"),
    "Mkick_p": ("pfet", 3, 0.15, "kick", "track_b", "vdd"),
    "Mkup_n": ("nfet", 2.2, 0.15, "kick_up", "set_delay", "vss"),
    "Mkup_p": ("pfet", 6, 0.15, "kick_up", "kick", "vdd"),

    # set pulse
    "Mdelay_starve": ("pfet", 0.42, 6, "delay_mid", "vss", "vdd"),
    "Mdelay_p": ("pfet", 0.42, 0.15, "set_delay", "track_b", "delay_mid"),
    "Mdelay_n": ("nfet", 0.42, 0.15, "set_delay", "track_b", "vss"),
    "Mset_pa": ("pfet", 3, 0.15, "set_stack", "set_delay", "vdd"),
    "Mset_pb": ("pfet", 3, 0.15, "set", "track_b", "set_stack"),
    "Mset_na": ("nfet", 0.42, 0.15, "set", "track_b", "vss"),
    "Mset_nb": ("nfet", 0.42, 0.15, "set", "set_delay", "vss"),

    # latch set
    "Moncas": ("nfet", 3, 0.15, "latch", "vdd", "latch_mid"),
    "Mon": ("nfet", 3, 0.15, "latch_mid", "set", "bottom"),

    # gate driver and input
    "Mtop": ("pfet", 0.42, 0.15, "drive", "latch", "top"),
    "Mres_a": ("pfet", 0.42, 0.5, "drive_mid", "bottom", "drive"),
    "Mres_b": ("pfet", 0.42, 0.5, "gate", "bottom", "drive_mid"),
    "Mgb": ("nfet", 1, 0.15, "gate", "latch", "bottom"),
    "Minp": ("nfet", 1.5, 0.15, "vin", "fast", "bottom"),

    # precharge and hold
    "Mpre": ("pfet", 0.42, 0.15, "top", "fast", "precharge"),
    "Mpreh": ("pfet", 0.42, 0.15, "precharge", "pre_g", "vdd"),
    "Mpgp": ("pfet", 0.42, 0.15, "pre_g", "latch", "top"),
    "Mpgu": ("nfet", 0.42, 0.15, "vdd", "hold_b", "pre_up"),
    "Mpgucas": ("nfet", 0.42, 0.15, "pre_g", "vdd", "pre_up"),
    "Mpgcas": ("nfet", 0.42, 0.15, "pre_g", "vdd", "pre_mid"),
    "Mpgd": ("nfet", 0.42, 0.15, "pre_mid", "hold", "bottom"),
    "Mbot": ("nfet", 0.42, 1, "bottom", "hold", "vss"),
    "Mfcas": ("nfet", 0.42, 0.15, "fast", "vdd", "fast_mid"),
    "Mfoff": ("nfet", 0.42, 0.15, "fast_mid", "hold", "vss"),

    "switch": ("nfet_lvt", 1.2, 0.15, "vh", "gate", "vin"),
}

# Rows from the bottom: name, start from BOOT_X, elements, then the source and drain tracks below
# the row and the gate tracks above it, nearest first. "A+B" puts devices on one diffusion, and a
# name given twice is two fingers of half the width. "<" turns an element round, "|" starts
# another n-well, "^NET" leaves a gap for a riser of NET between the row's two bands, "^NET+" one
# that goes on to the band below the next row, and ptap:NET or ntap:NET is a tap.
ROWS = [
    ("l", 0,
     ["ptap:vss", "Mkick_n+Mkick_n", "Mkup_n", "^kick", "^set_delay", "Mdelay_n+Mset_na+Mset_nb", "^set+", "|", "ntap:vdd",
      "Mset_pa+Mset_pb+Mset_pb+Mset_pa+Mkick_p+Mkick_p+Mkup_p+Mkup_p+Mkup_p+Mkup_p", "Mdelay_p+Mdelay_starve"],
     ["set_delay", "delay_mid", "set", "vdd", "kick", "vss", "kick_up"],
     ["set_delay", "vss", "track_b", "kick"]),
    ("n", 0,
     ["switch<", "Minp<", "Mgb", "^gate+", "Mln", "^latch", "Mfn", "^fast", "^set",
      "Mon+Moncas+Moncas+Mon", "Mfcas+Mfoff+Mbot+Mpgd+Mpgcas+Mpgucas+Mpgu", "ptap:vss"],
     ["vin", "gate", "latch", "bottom", "fast", "pre_g", "vss", "vdd", "set"],
     ["gate", "latch", "set", "fast", "hold", "vdd", "hold_b"]),
    ("p", 6.5,
     ["ntap:top", "Mres_b+Mres_a+Mtop+Mpgp", "Mlp", "Mfp+Mpre+Mpreh"],
     ["pre_g", "top", "latch", "vdd", "fast", "gate"],
     ["kick_up", "latch", "bottom", "fast", "pre_g"]),
]

# Nets whose tracks run to the axis, and the spine lines there from the axis outwards. The lines
# enter at the bottom edge and stop at their last track.
AXIS_NETS = ["track", "vdd", "track_b", "hold", "hold_b"]
SPINE_PITCH = 0.9
# Risers beyond the rows, from the rows outwards, with the bands that they join. Every riser is
# just clear of the rows that it passes. fast comes first and latch and fast stay apart here and
# in every band, because load on fast and coupling to latch both weaken the kick at track start.
RISERS = {
    "kick_up": ["l.below", "p.above"],
    "fast": ["n.above", "p.below", "p.above"],
    "bottom": ["n.below", "p.above"],
    "latch": ["n.above", "p.below", "p.above"],
    "pre_g": ["n.below", "p.below", "p.above"],
}

PITCH = 0.42
GAP = 0.4
SLOT = 0.1
WELL_GAP = 1.63
NP_GAP = 0.65


def chain(element):
    """Model, finger width, gate lengths, diffusion nets and gate nets of one row element."""
    names = element.rstrip("<").split("+")
    models = {BOOT[name][0] for name in names}
    widths = {BOOT[name][1] / names.count(name) for name in names}
    assert len(models) == 1 and len(widths) == 1, element
    ends = [(BOOT[name][3], BOOT[name][5]) for name in names]
    if len(names) == 1:
        nets = [ends[0][1], ends[0][0]]
    else:
        shared = [net for net in ends[0] if net in ends[1]][0]
        nets = [ends[0][1] if shared == ends[0][0] else ends[0][0], shared]
        for drain, source in ends[1:]:
            assert nets[-1] in (drain, source), element
            nets.append(source if nets[-1] == drain else drain)
    gates = [BOOT[name][4] for name in names]
    lengths = [BOOT[name][2] for name in names]
    if element.endswith("<"):
        nets, gates, lengths = nets[::-1], gates[::-1], lengths[::-1]
    return models.pop(), widths.pop(), lengths, nets, gates


def element_size(element):
    """Width and height above the row of one row element."""
    if element == "|":
        return 0, 0
    if element.startswith("^"):
        return SLOT, 0
    if ":" in element:
        return 0.41, 0.5
    _, w, lengths, _, _ = chain(element)
    width = 2 * SD + sum(lengths) + 0.28 * (len(lengths) - 1)
    if element.startswith("switch"):
        return width + 1.62, w + 1.36
    return width, w + 0.53 + (0.66 if len(lengths) > 1 else 0)


def draw_row(canvas, x, y, elements, below):
    """Places one row from (x, y). Returns its terminals as (net, terminal, side), its riser
    slots as (net, whether it goes on to the next row, x) and its right end."""
    terminals, slots = [], []
    wells = [[]]
    previous = None
    in_well = False
    for element in elements:
        if element == "|":
            x += (WELL_GAP if in_well else NP_GAP) - GAP
            wells.append([])
            previous = None
            continue
        width, height = element_size(element)
        if element.startswith("^"):
            slots.append((element[1:].rstrip("+"), element.endswith("+"), x + width / 2))
            x += width + GAP
            continue
        if ":" in element:
            kind, net = element.split(":")
            terminals.append((net, tap(canvas, x, y, x + width, y + height, kind), "below"))
            implant = "psdm" if kind == "ptap" else "nsdm"
            body = (x, x + width, height)
            in_well = kind == "ntap"
        else:
            model, w, lengths, nets, gates = chain(element)
            switch = element.startswith("switch")
            x_diff = x + 0.81 if switch else x
            diffusions, contacts = fingers(canvas, x_diff, y, w, lengths, model)
            terminals += [(net, terminal, "below") for net, terminal in zip(nets, diffusions)]
            terminals += [(net, terminal, "above") for net, terminal in zip(gates, contacts)]

            # a second finger's inner node joins the first in met2 across the fingers
            for net in {net for net in nets if nets.count(net) > 1 and net not in below}:
                xs = [terminal.x for name, terminal in zip(nets, diffusions) if name == net]
                for xc in xs:
                    via1(canvas, xc, y + w / 2)
                canvas.box("met2", min(xs) - 0.16, y + w / 2 - 0.13, max(xs) + 0.16, y + w / 2 + 0.13)

            implant = "psdm" if model == "pfet" else "nsdm"
            body = (x_diff, diffusions[-1].x + 0.15, w)
            in_well = model == "pfet"
            if switch:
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
    return terminals, slots, x - GAP


def row_places(y_start):
    """Row heights and band positions: {row: (y, below tracks {net: y}, above tracks {net: y})}."""
    places = {}
    y_track = y_start - PITCH
    for name, _, elements, below, above in ROWS:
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
BOOT_X = 31.45
RISER_PITCH = 0.5

# Capacitors: "rows" places the capm corner from BOOT_X, "column" from the capacitor column
# beyond the risers. Then w, l, the capm net with the row and side of its track and the x of its
# pad from the capm corner, and the met3 net with the row and side of its track. The met4 tab to
# the pad runs level with the track where the plate allows. Every pad keeps 1.34 um from every
# capm, as Magic asks of unrelated met3, and two bottom plates keep 1.2 um apart in the KLayout
# deck even on one net.
CAPS = {
    "Cb": ("column", 0, 10.0, 18, 14, "top", ("p", "below"), -1.9, "bottom", ("p", "above")),
    "Cbg": ("column", 0, 0.5, 8, 8, "bottom", ("n", "below"), -1.9, "vss", ("l", "below")),
    "Cgb": ("rows", 1.15, 18.9, 3, 3, "gate", ("p", "below"), 4.9, "bottom", ("p", "above")),
    "Cdn": ("rows", 2.75, 3.5, 4, 4, "fast", ("n", "below"), 5.9, "kick", ("l", "below")),
    "Cup": ("rows", 8.15, 26.1, 6, 6, "latch", ("p", "above"), 7.9, "kick_up", ("p", "above")),
    "Cdelay_mid": ("rows", 12.55, 0.5, 2, 2, "delay_mid", ("l", "below"), -1.9, "vss",
                   ("l", "below")),
    "Cdelay": ("rows", 12.55, 4.1, 4, 4, "set_delay", ("l", "above"), -1.9, "vss",
               ("l", "above")),
}
# Cdn, Cdelay and Cdelay_mid sit over the kick driver and the set pulse devices, next to the
# nets that they load. Cup sits above the rows, clear of pre_g, which it lifted past 2 V when it
# lay over the PMOS row.


def stub(canvas, terminal, y, side):
    """met1 from a terminal to a track at y, with its via."""
    if side == "below":
        canvas.box("met1", terminal.x - 0.115, y - 0.16, terminal.x + 0.115, terminal.y1)
    else:
        canvas.box("met1", terminal.x - 0.115, terminal.y0, terminal.x + 0.115, y + 0.16)
    via1(canvas, terminal.x, y)


def track(canvas, x0, x1, y):
    canvas.box("met2", x0, y - 0.13, x1, y + 0.13)


def riser(canvas, x, ys):
    canvas.box("met1", x - 0.115, min(ys) - 0.16, x + 0.115, max(ys) + 0.16)
    for y in ys:
        via1(canvas, x, y)


def draw_half(canvas):
    """Spine, hold capacitor, switch, bootstrap and its capacitors of the p side."""
    places = row_places(Y_TRACKS)
    bands = [(name, side) for name, *_ in ROWS for side in ("below", "above")]

    def tracks(row, side):
        return places[row][1 if side == "below" else 2]

    extents = {}

    def reach(key, x):
        low, high = extents.get(key, (x, x))
        extents[key] = (min(low, x), max(high, x))

    # rows and their stubs
    ends = []
    slots = []
    stubs = {}
    for index, (name, start, elements, below, _) in enumerate(ROWS):
        y = places[name][0]
        terminals, row_slots, end = draw_row(canvas, BOOT_X + start, y, elements, below)
        ends.append(end)
        for net, terminal, side in terminals:
            if net not in tracks(name, side):
                continue
            stub(canvas, terminal, tracks(name, side)[net], side)
            reach((name, side, net), terminal.x)
            stubs.setdefault((name, side, net), []).append(terminal.x)
        slots += [(bands[2 * index:2 * index + (3 if onward else 2)], net, x)
                  for net, onward, x in row_slots]
        if name == "n":
            switch = {side: terminal for net, terminal, side in terminals if net == "vh"}
            vin = [terminal for net, terminal, _ in terminals if net == "vin"]

    # two gates side by side on one net land on one track, so their via pads are joined
    for (row, side, net), xs in stubs.items():
        xs.sort()
        y = tracks(row, side)[net]
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.6:
                canvas.box("met1", left, y - 0.13, right, y + 0.13)

    # risers in the rows and beyond them
    riser_x = {}
    risers = list(slots)
    x = 0
    names = [row for row, *_ in ROWS]
    for net, joined in RISERS.items():
        near = [tuple(band.split(".")) for band in joined]
        rows = [names.index(row) for row, _ in near]
        x = max(x + RISER_PITCH, max(ends[min(rows):max(rows) + 1]) + 0.6)
        riser_x[net] = x
        risers.append((near, net, x))
    for near, net, x in risers:
        keys = [(row, side, net) for row, side in near if net in tracks(row, side)]
        riser(canvas, x, [tracks(row, side)[net] for row, side, _ in keys])
        for key in keys:
            reach(key, x)

    # capacitors and their pads
    column_x = max(max(riser_x.values()) + 2.6, max(ends) + 2.5)
    right = 0
    for name, (anchor, dx, y0, w, l, top, top_band, pad, bottom, bottom_band) in CAPS.items():
        x0 = (column_x if anchor == "column" else BOOT_X) + dx
        mim(canvas, x0, y0, w, l, margin=0.45)
        right = max(right, x0 + w)

        y_top = tracks(*top_band)[top]
        y_tab = min(max(y_top, y0 + 0.5), y0 + l - 0.5)
        x_pad = x0 + pad
        x_edge = x0 + 0.5 if pad < 0 else x0 + w - 0.5
        canvas.box("met4", min(x_pad, x_edge) - 0.165, y_tab - 0.2, max(x_pad, x_edge) + 0.165,
                   y_tab + 0.2)
        canvas.box("met4", x_pad - 0.165, min(y_tab, y_top) - 0.165, x_pad + 0.165,
                   max(y_tab, y_top) + 0.165)
        via3(canvas, x_pad, y_top)
        via2(canvas, x_pad, y_top)
        reach((*top_band, top), x_pad)

        y_bottom = tracks(*bottom_band)[bottom]
        canvas.box("met3", x0 - 0.45, min(y0, y_bottom - 0.25), x0 - 0.05,
                   max(y0 + l, y_bottom + 0.25))
        via2(canvas, x0 - 0.25, y_bottom)
        reach((*bottom_band, bottom), x0 - 0.25)

    # tracks, to the axis for its nets and vss
    for row, side in bands:
        for net, y in tracks(row, side).items():
            assert (row, side, net) in extents, (row, side, net)
            low, high = extents[(row, side, net)]
            if net in AXIS_NETS or net == "vss":
                low = 0
            track(canvas, low - 0.16, high + 0.16, y)
            if net == "vss":
                via2(canvas, 0, y)

    # spine
    for index, net in enumerate(AXIS_NETS):
        x = 0.45 + SPINE_PITCH * index
        ys = [tracks(row, side)[net] for row, side in bands if net in tracks(row, side)]
        if not ys:
            # a clock that no device here takes is still a port, joined across the axis
            canvas.box("met1", 0, 0, x + 0.15, 1.0)
            continue
        canvas.box("met1", x - 0.15, 0, x + 0.15, max(ys) + 0.16)
        for y in ys:
            via1(canvas, x, y)

    # hold capacitor, its plate running on to the axis as the vss sheet
    x0, y0, size = HOLD
    mim(canvas, x0, y0, size, size, margin=x0)

    # hold node: stacked vias on the switch drain and a met4 tab from the top plate
    drain = switch["below"]
    via1(canvas, drain.x, drain.y)
    via2(canvas, drain.x, drain.y)
    via3(canvas, drain.x, drain.y)
    canvas.box("met4", x0 + size - 0.5, drain.y - 0.2, drain.x + 0.165, drain.y + 0.2)

    top_track = max(y for row, side in bands for y in tracks(row, side).values())
    return {
        "vin": (vin[0].x, tracks("n", "below")["vin"]),
        "vh": (x0 + size / 2, y0 + size / 2),
        "height": max(top_track + 0.5, max(cap[2] + cap[4] for cap in CAPS.values()) + 0.5),
        "width": right + 0.5,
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
