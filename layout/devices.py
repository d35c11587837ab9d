#!/usr/bin/env python3
# ==============================================================================
# devices.py   Drawing primitives shared by the layout scripts
# ==============================================================================
"""Layers, vias, taps, MOS rows, res_high_po strips and MIM capacitors.

Each cell's script (layout/CELL.py) places these by coordinates; nothing
here routes or chooses a position.
"""
import os

import klayout.db as db

# ==============================================================================
# Layers and rules
# ==============================================================================
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
METALS = ["li", "met1", "met2", "met3", "met4"]

GRID = 0.005
REGION = 0.36          # contacted source or drain between gates
TRACK = 0.5            # pitch of the tracks below a row and the buses above it
WIDTH = {"li": 0.17, "met1": 0.26, "met2": 0.26, "met3": 0.3, "met4": 0.3}


def snap(value):
    return round(value / GRID) * GRID


# ==============================================================================
# Drawing primitives
# ==============================================================================
class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYER.items()}
        self.label_index = {key: self.layout.layer(*value) for key, value in LABEL.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, x1, y1, x2, y2, width=None):
        """Straight wire with square ends of half its width."""
        half = (width or WIDTH[layer]) / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def path(self, layer, points, width=None):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wire(layer, x1, y1, x2, y2, width)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.label_index[layer]).insert(db.DText(text, snap(x), snap(y)))

    # vias ------------------------------------------------------------------
    def via(self, x, y, lower):
        """Cut and landing pads from one metal to the next."""
        if lower == "li":
            self.square("mcon", x, y, 0.17)
            self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
            self.box("met1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        elif lower == "met1":
            self.square("via1", x, y, 0.15)
            self.square("met1", x, y, 0.32)
            self.square("met2", x, y, 0.32)
        elif lower == "met2":
            self.square("via2", x, y, 0.2)
            self.square("met2", x, y, 0.37)
            self.square("met3", x, y, 0.4)
        elif lower == "met3":
            self.square("via3", x, y, 0.2)
            self.square("met3", x, y, 0.5)
            self.square("met4", x, y, 0.5)

    def stack(self, x, y, lower, upper):
        for layer in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(x, y, layer)

    # taps ------------------------------------------------------------------
    def tap_strip(self, x1, x2, y, well=False):
        """Substrate tap (or n-well tap) strip centred on y, with a met1 rail."""
        self.box("tap", x1, y - 0.205, x2, y + 0.205)
        self.box("nsdm" if well else "psdm", x1 - 0.13, y - 0.335, x2 + 0.13, y + 0.335)
        count = int((x2 - x1 - 0.12 - 0.17) / 0.34) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.34 / 2
        for k in range(count):
            self.square("licon", start + k * 0.34, y, 0.17)
        self.box("li", x1, y - 0.085, x2, y + 0.085)
        count = int((x2 - x1 - 0.12 - 0.17) / 0.36) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.36 / 2
        for k in range(count):
            self.square("mcon", start + k * 0.36, y, 0.17)
        self.box("met1", x1 - 0.03, y - 0.145, x2 + 0.03, y + 0.145)


# ==============================================================================
# MOS rows
# ==============================================================================
class Band:
    """Rows that share a diffusion top, bus heights, track slots and a rail.

    Gate nets are contacted on met1 buses above the diffusion, one height a
    bus; source and drain nets land on met2 tracks below it, one height a
    slot. Rows side by side in a band can be joined along any bus or track.
    """

    def __init__(self, canvas, kind, top, tallest, slots, buses):
        self.canvas, self.kind, self.top = canvas, kind, top
        self.pad_bottom = top + 0.25
        self.pad_top = self.pad_bottom + 0.33
        self.bus = [self.pad_top + 0.35 + k * TRACK for k in range(buses)]
        self.slot = [top - tallest - 0.45 - k * TRACK for k in range(slots)]
        self.rail = self.slot[-1] - TRACK - 0.2 if slots else top - tallest - 0.65

    def well(self, x1, x2):
        """n-well over the rows and the tap rail of a pfet band."""
        self.canvas.box("nwell", x1, self.rail - 0.4, x2, self.top + 0.3)

    def join_bus(self, index, x1, x2):
        self.canvas.box("met1", x1, self.bus[index] - 0.115, x2, self.bus[index] + 0.115)

    def join_track(self, index, x1, x2):
        self.canvas.wire("met2", x1, self.slot[index], x2, self.slot[index])

    def join_rail(self, x1, x2):
        self.canvas.box("met1", x1, self.rail - 0.3, x2, self.rail + 0.3)


class Row:
    """One diffusion row of fingers in a band.

    sequence alternates region and gate nets, starting and ending with a
    region. A gate named None is an end dummy, tied to the region beside it
    on the outside. buses and tracks give the bus and slot of each net; the
    rail net runs down to the tap rail instead of a track.
    """

    def __init__(self, band, x0, length, width, sequence, buses, tracks, rail):
        self.band, self.canvas = band, band.canvas
        self.x0, self.length, self.width = x0, length, width
        self.y0 = band.top - width
        self.sequence, self.rail = sequence, rail
        self.bus_index = {net: k for k, net in enumerate(buses) if net is not None}
        self.track_index = {net: k for k, net in enumerate(tracks) if net is not None}
        self.regions = sequence[0::2]
        self.gates = sequence[1::2]
        self.pitch = REGION + length
        self.x1 = x0 + len(self.gates) * self.pitch + REGION
        self.bus_x = {}
        self.draw()

    def region_x(self, index):
        return self.x0 + index * self.pitch + REGION / 2

    def gate_x(self, index):
        return self.x0 + REGION + index * self.pitch

    def draw(self):
        c, band, y0, w = self.canvas, self.band, self.y0, self.width
        c.box("diff", self.x0, y0, self.x1, y0 + w)
        implant = "psdm" if band.kind == "p" else "nsdm"
        c.box(implant, self.x0 - 0.125, y0 - 0.125, self.x1 + 0.125, y0 + w + 0.125)

        # source and drain contacts
        count = int((w - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        licon_start = y0 + w / 2 - (count - 1) * 0.17
        mcount = int((w - 0.12 - 0.17) / 0.36 + 1e-6) + 1
        mcon_start = y0 + w / 2 - (mcount - 1) * 0.18
        top_contact = max(licon_start + (count - 1) * 0.34, mcon_start + (mcount - 1) * 0.36) + 0.085
        bottom_contact = min(licon_start, mcon_start) - 0.085
        for index, net in enumerate(self.regions):
            x = self.region_x(index)
            for k in range(count):
                c.square("licon", x, licon_start + k * 0.34, 0.17)
            for k in range(mcount):
                c.square("mcon", x, mcon_start + k * 0.36, 0.17)
            c.box("li", x - 0.085, bottom_contact - 0.08, x + 0.085, top_contact + 0.08)
            if net == self.rail:
                low = band.rail
            else:
                low = band.slot[self.track_index[net]] - 0.16
                c.via(x, band.slot[self.track_index[net]], "met1")
            c.box("met1", x - 0.13, low, x + 0.13, max(top_contact + 0.06, low + 0.4))

        # tracks
        for net in self.track_index:
            if net not in self.regions:
                continue
            x1, x2, y = self.track_span(net)
            c.wire("met2", x1, y, x2, y)

        # gates and their pads
        for index in range(len(self.gates)):
            x = self.gate_x(index)
            c.box("poly", x, y0 - 0.13, x + self.length, band.pad_bottom)
        groups = []
        for index, net in enumerate(self.gates):
            if groups and net is not None and groups[-1][0] == net:
                groups[-1][2] = index
            else:
                groups.append([net, index, index])
        for net, first, last in groups:
            left = self.gate_x(first)
            right = self.gate_x(last) + self.length
            if right - left < 0.27:
                middle = (left + right) / 2
                left, right = middle - 0.135, middle + 0.135
            c.box("poly", left, band.pad_bottom, right, band.pad_top)
            count = int((right - left - 0.1 - 0.17) / 0.34 + 1e-6) + 1
            middle = (left + right) / 2
            xs = [middle + (k - (count - 1) / 2) * 0.34 for k in range(count)]
            ymid = (band.pad_bottom + band.pad_top) / 2
            for x in xs:
                c.square("licon", x, ymid, 0.17)
            c.box("li", xs[0] - 0.085, band.pad_bottom, xs[-1] + 0.085, band.pad_top)
            if net is None:
                outer = 0 if first == 0 else len(self.regions) - 1
                rx = self.region_x(outer)
                c.box("li", min(rx, middle) - 0.085, band.pad_bottom, max(rx, middle) + 0.085, band.pad_top)
                c.box("li", rx - 0.085, bottom_contact - 0.08, rx + 0.085, band.pad_top)
                continue
            by = band.bus[self.bus_index[net]]
            c.box("li", middle - 0.085, band.pad_top - 0.1, middle + 0.085, by + 0.085)
            c.square("mcon", middle, by, 0.17)
            self.bus_x.setdefault(net, []).append(middle)
        c.box("npc", self.x0 - 0.1, band.pad_bottom - 0.05, self.x1 + 0.1, band.pad_top + 0.1)
        for net in self.bus_x:
            x1, x2, y = self.bus_span(net)
            c.box("met1", x1, y - 0.115, x2, y + 0.115)

        # body tap
        c.tap_strip(self.x0, self.x1, band.rail, well=band.kind == "p")

    def bus_span(self, net):
        xs = self.bus_x[net]
        left, right = min(xs) - 0.145, max(xs) + 0.145
        if right - left < 0.4:
            left, right = (left + right) / 2 - 0.2, (left + right) / 2 + 0.2
        return left, right, self.band.bus[self.bus_index[net]]

    def track_span(self, net):
        xs = [self.region_x(i) for i, n in enumerate(self.regions) if n == net]
        return min(xs), max(xs), self.band.slot[self.track_index[net]]


# ==============================================================================
# Resistors and capacitors
# ==============================================================================
HEAD = 2.3


def resistor_row(canvas, x0, y0, width, lengths, pitch=None, align_top=False):
    """res_high_po strips side by side.

    Strips start level at y0, or end level when align_top is set. Returns the
    (x, y) of the met1 contact of the bottom and top head of each strip.
    """
    c = canvas
    pitch = pitch or width + 1.0
    tallest = max(lengths)
    heads = []
    for index, length in enumerate(lengths):
        x = x0 + index * pitch
        y = y0 + (tallest - length if align_top else 0.0)
        c.box("poly", x, y - HEAD, x + width, y + length + HEAD)
        c.box("polyres", x, y, x + width, y + length)
        points = []
        for ya in (y - 2.22, y + length + 0.06):
            c.box("licon", x + (width - 0.19) / 2, ya + 0.08, x + (width + 0.19) / 2, ya + 2.08)
            c.box("li", x + (width - 0.37) / 2, ya, x + (width + 0.37) / 2, ya + 2.16)
            c.square("mcon", x + width / 2, ya + 1.08, 0.17)
            c.box("met1", x + (width - 0.37) / 2, ya + 0.7, x + (width + 0.37) / 2, ya + 1.46)
            points.append((x + width / 2, ya + 1.08))
        heads.append(points)
    x1 = x0 + (len(lengths) - 1) * pitch + width
    low = min(y0 + (tallest - length if align_top else 0.0) for length in lengths)
    high = max(y0 + (tallest - length if align_top else 0.0) + length for length in lengths)
    margin = max(0.355, (1.4 - width) / 2)
    c.box("rpm", x0 - margin, low - 2.5, x1 + margin, high + 2.5)
    c.box("psdm", x0 - 0.11, low - 2.41, x1 + 0.11, high + 2.41)
    c.box("npc", x0 - 0.095, low - 2.395, x1 + 0.095, high + 2.395)
    return heads


def mim(canvas, x, y, side, via_y):
    """cap_mim_m3_1 with its lower left corner of capm at (x, y).

    The bottom plate met3 reaches 0.3 um past capm on every side. The top
    plate is contacted by one row of via3 at via_y under a met4 strap, not
    by a full array: Magic takes met4 over capm as coupling to the bottom
    plate, which a full plate would add to the ring node.
    """
    c = canvas
    c.box("met3", x - 0.3, y - 0.3, x + side + 0.3, y + side + 0.3)
    c.box("capm", x, y, x + side, y + side)
    count = int((side - 0.8 - 0.2) / 0.6) + 1
    span = (count - 1) * 0.6
    for i in range(count):
        c.square("via3", x + side / 2 - span / 2 + i * 0.6, via_y, 0.2)
    c.box("met4", x + side / 2 - span / 2 - 0.2, via_y - 0.25, x + side / 2 + span / 2 + 0.2, via_y + 0.25)


# ==============================================================================
# Bands and output
# ==============================================================================
def band_top(rail, tallest, slots):
    """Diffusion top of a band whose tap rail sits at rail."""
    return rail + 0.65 + slots * TRACK + tallest


def row_width(gates, length):
    return gates * (REGION + length) + REGION


def write_gds(canvas, argv, name):
    """Write the cell to argv[1], or to build/gds/NAME.gds."""
    out = argv[1] if len(argv) > 1 else f"build/gds/{name}.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    canvas.layout.write(out)
    return 0
