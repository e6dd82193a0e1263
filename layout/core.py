#!/usr/bin/env python3
"""Layout of swath_core, drawn flat with gdstk."""

import argparse
import math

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
    canvas.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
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

def mos(canvas, x, y, w, l, kind, gate="top"):
    """One finger with its gate at x, diffusion from y to y + w, source left and drain right.

    kind is nfet, nfet_lvt or pfet; the n-well of a pfet is drawn by the caller. Returns the
    met1 terminals s, g, d.
    """
    left, right = x - l / 2, x + l / 2
    canvas.box("diff", left - SD, y, right + SD, y + w)
    implant = "psdm" if kind == "pfet" else "nsdm"
    canvas.box(implant, left - SD - 0.125, y - 0.125, right + SD + 0.125, y + w + 0.125)
    if kind == "nfet_lvt":
        canvas.box("lvtn", left - SD - 0.125, y - 0.18, right + SD + 0.125, y + w + 0.18)

    # gate, with its contact 0.26 um clear of the diffusion
    if gate == "top":
        yc = y + w + 0.345
        canvas.box("poly", left, y - 0.13, right, yc)
    else:
        yc = y - 0.345
        canvas.box("poly", left, yc, right, y + w + 0.13)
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


def mos_width(l):
    """Diffusion length of one finger."""
    return l + 2 * SD


# taps and wells

def tap(canvas, x0, y0, x1, y1, kind):
    """A substrate (ptap) or well (ntap) tap strip with licon, li and met1 along its length."""
    canvas.box("tap", x0, y0, x1, y1)
    implant = "psdm" if kind == "ptap" else "nsdm"
    canvas.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    horizontal = (x1 - x0) >= (y1 - y0)
    if horizontal:
        yc = (y0 + y1) / 2
        contact_row(canvas, yc, x0 + 0.12, x1 - 0.12, 0.17, 0.34, "licon")
        canvas.box("li", x0 + 0.04, yc - 0.085, x1 - 0.04, yc + 0.085)
        contact_row(canvas, yc, x0 + 0.1, x1 - 0.1, 0.17, 0.36, "mcon")
        canvas.box("met1", x0 + 0.04, yc - 0.115, x1 - 0.04, yc + 0.115)
    else:
        xc = (x0 + x1) / 2
        contact_column(canvas, xc, y0 + 0.12, y1 - 0.12, 0.17, 0.34, "licon")
        canvas.box("li", xc - 0.085, y0 + 0.04, xc + 0.085, y1 - 0.04)
        contact_column(canvas, xc, y0 + 0.1, y1 - 0.1, 0.17, 0.36, "mcon")
        canvas.box("met1", xc - 0.115, y0 + 0.04, xc + 0.115, y1 - 0.04)


def contact_row(canvas, y, x0, x1, cut, pitch, layer):
    count = max(1, int((x1 - x0 - cut) // pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for index in range(count):
        xc = start + index * pitch
        canvas.box(layer, xc - cut / 2, y - cut / 2, xc + cut / 2, y + cut / 2)


def guard_ring(canvas, x0, y0, x1, y1, width=0.41):
    """p+ ring whose inner edge is the rectangle given, with li and met1 all round."""
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
    for side in sides:
        canvas.box("tap", *side)
    canvas.box("psdm", outer[0] - 0.125, outer[1] - 0.125, outer[2] + 0.125, y0 + 0.125)
    canvas.box("psdm", outer[0] - 0.125, y1 - 0.125, outer[2] + 0.125, outer[3] + 0.125)
    canvas.box("psdm", outer[0] - 0.125, y0, x0 + 0.125, y1)
    canvas.box("psdm", x1 - 0.125, y0, outer[2] + 0.125, y1)

    half = width / 2
    left, right, bottom, top = x0 - half, x1 + half, y0 - half, y1 + half
    for metal, size in (("li", 0.085), ("met1", 0.115)):
        canvas.box(metal, left - size, bottom - size, right + size, bottom + size)
        canvas.box(metal, left - size, top - size, right + size, top + size)
        canvas.box(metal, left - size, bottom, left + size, top)
        canvas.box(metal, right - size, bottom, right + size, top)
    for yc in (bottom, top):
        contact_row(canvas, yc, left - 0.085, right + 0.085, 0.17, 0.34, "licon")
        contact_row(canvas, yc, left - 0.085, right + 0.085, 0.17, 0.36, "mcon")
    for xc in (left, right):
        contact_column(canvas, xc, bottom + 0.34, top - 0.34, 0.17, 0.34, "licon")
        contact_column(canvas, xc, bottom + 0.36, top - 0.36, 0.17, 0.36, "mcon")


# MIM capacitor

def mim(canvas, x0, y0, w, l):
    """cap_mim_m3_1 with its capm corner at (x0, y0): met3 bottom plate, via3 and met4 on top.

    Returns the met3 and met4 plate rectangles.
    """
    canvas.box("capm", x0, y0, x0 + w, y0 + l)
    bottom = (x0 - 0.14, y0 - 0.14, x0 + w + 0.14, y0 + l + 0.14)
    canvas.box("met3", *bottom)
    inner = (x0 + 0.14, y0 + 0.14, x0 + w - 0.14, y0 + l - 0.14)
    columns = max(1, int((inner[2] - inner[0] - 0.2) // 0.8) + 1)
    rows = max(1, int((inner[3] - inner[1] - 0.2) // 0.8) + 1)
    pitch_x = (inner[2] - inner[0] - 0.2) / max(1, columns - 1)
    pitch_y = (inner[3] - inner[1] - 0.2) / max(1, rows - 1)
    for i in range(columns):
        for j in range(rows):
            xc = inner[0] + 0.1 + (i * pitch_x if columns > 1 else (inner[2] - inner[0] - 0.2) / 2)
            yc = inner[1] + 0.1 + (j * pitch_y if rows > 1 else (inner[3] - inner[1] - 0.2) / 2)
            canvas.box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)
    top = (x0, y0, x0 + w, y0 + l)
    canvas.box("met4", *top)
    return Terminal(*bottom), Terminal(*top)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout/swath_core.gds")
    args = parser.parse_args()


if __name__ == "__main__":
    main()
