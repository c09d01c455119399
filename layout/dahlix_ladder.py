#!/usr/bin/env python3
# ##############################################################################
# dahlix_ladder.py  draws the current ladder for SKY130
# ##############################################################################
import argparse
import math
import os
from collections import defaultdict
from dataclasses import dataclass

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "dahlix_ladder"

# ==============================================================================
# layers and rules
# ==============================================================================

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)

GRID = 0.005
CUT = 0.17               # licon and mcon
VIA_SIZE = 0.15
PITCH = 0.46             # met2 verticals and met1 tracks
END = 0.29               # diffusion from a gate edge to the far side of its contact

UNIT_W = 0.42
UNIT_L = 18
ROW_PITCH = 0.69         # unit diffusion 0.42 and 0.27 apart
BAND_GAP = 1.12          # diffusion to diffusion where the gate bands meet, room for two contact rows
COLUMNS = 4
BOOST_ROWS = 16          # in each of two bands, above and below the vgp band

FINGER_MAX = 3.4
AVDD_VERTICALS = (1, 2, 3)  # grid indices left of x = 0, from the rails to their tracks
AVSS_VERTICALS = (4, 5, 6)
DECAP_L = 10             # devices this long are decaps, drawn in one finger beside the array
ROW_SPACE = 0.4
SOURCE_ROOM = 0.65       # source bar left of the diffusion, room for one vertical
GATE_ROOM = 0.75         # gate stub right of its contact, room for one vertical


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def grid_x(index):
    return snap(index * PITCH)


def grid_index(x, upward=True):
    return math.ceil(x / PITCH - 1e-9) if upward else math.floor(x / PITCH + 1e-9)


# ==============================================================================
# drawing
# ==============================================================================

class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y, layer=MET1_LABEL):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))

    def contact(self, x, y):
        """licon and mcon stacked at one point, with the li drawn by the caller"""
        self.square(LICON, x, y, CUT)
        self.square(MCON, x, y, CUT)

    def via(self, x, y):
        self.square(VIA, x, y, VIA_SIZE)


# ==============================================================================
# schematic
# ==============================================================================

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    w: float
    l: float


def read_schematic(path):
    devices = []
    with open(path) as handle:
        for line in handle:
            if not line.lower().startswith("x"):
                continue
            fields = line.split("$")[0].split()
            name, drain, gate, source, _, model = fields[:6]
            size = dict(field.split("=") for field in fields[6:])
            kind = "pfet" if "pfet" in model else "nfet"
            devices.append(Device(name, drain, gate, source, kind, float(size["w"]), float(size["l"])))
    return devices


def is_unit(device):
    return device.kind == "pfet" and math.isclose(device.w, UNIT_W) and math.isclose(device.l, UNIT_L)


# ==============================================================================
# unit placement
# ==============================================================================

def spread(groups, positions):
    """Assign positions (sorted) to groups so that each takes an even sample of them."""
    total = sum(count for _, count in groups)
    taken = defaultdict(int)
    order = []
    for index in range(len(positions)):
        name = max(groups, key=lambda group: (group[1] * (index + 1) / total - taken[group[0]], group[1]))[0]
        taken[name] += 1
        order.append(name)
    return order


def balance(order, weights):
    """Swap positions between groups while that brings each group's mean weight closer to the whole's."""
    mean = sum(weights) / len(weights)

    def error(assignment):
        sums, counts = defaultdict(float), defaultdict(int)
        for name, weight in zip(assignment, weights):
            sums[name] += weight
            counts[name] += 1
        return sum((sums[name] - counts[name] * mean) ** 2 for name in sums)

    best = error(order)
    improved = True
    while improved:
        improved = False
        for first in range(len(order)):
            for second in range(first + 1, len(order)):
                if order[first] == order[second]:
                    continue
                order[first], order[second] = order[second], order[first]
                trial = error(order)
                if trial < best - 1e-9:
                    best, improved = trial, True
                else:
                    order[first], order[second] = order[second], order[first]
    return order


def place_units(counts, rows):
    """{(column, row): drain net} for the vgp band of COLUMNS x rows slots.

    Placement pattern: every group (bits 7 to 2 and the master) is placed in quads
    (column c, row r), (C-1-c, r), (c, R-1-r) and (C-1-c, R-1-r), mirrored about both
    axes through the array centre, so its linear gradients and its xy term cancel
    exactly. Half of each group's quads lie in the inner two columns and half in the
    outer two, so the quadratic term along x is the same for every group. The quads'
    distances from the centre row are spread evenly over each group and then swapped
    until the groups' mean square distances agree (bits 7 to 4 and the master within
    1.5 %), so the quadratic term along y is nearly the same for every group too.
    Bit 2 has one quad, in the outer columns. The centre quad holds bit 1 on one
    diagonal, and bit 0 with the spare slot on the other, so bits 1 and 0 keep their
    centroid at the centre but see no quadratic term.
    """
    half = rows // 2
    quads = {name: count // 4 for name, count in counts.items() if count >= 4}
    inner = [(name, quads[name] // 2) for name in quads if quads[name] // 2]
    outer = [(name, quads[name] - quads[name] // 2) for name in quads]
    inner_rows = list(range(1, half))
    outer_rows = list(range(half))
    if sum(c for _, c in inner) != len(inner_rows) or sum(c for _, c in outer) != len(outer_rows):
        raise SystemExit("the unit counts do not fill the vgp band")

    slots = {}
    for columns, steps, groups in (((1, 2), inner_rows, inner), ((0, 3), outer_rows, outer)):
        weights = [(step + 0.5) ** 2 for step in steps]
        order = balance(spread(groups, steps), weights)
        for step, name in zip(steps, order):
            for column in columns:
                for row in (half - 1 - step, half + step):
                    slots[(column, row)] = name
    slots[(1, half - 1)] = slots[(2, half)] = "drain1"
    slots[(1, half)] = "drain0"
    slots[(2, half - 1)] = "spare"
    return slots


# ==============================================================================
# transistors of the rows below the array
# ==============================================================================

@dataclass
class Pin:
    net: str
    x0: float
    x1: float
    y: float


def fingers(device):
    if device.l >= DECAP_L:
        return 1, device.w
    count = max(1, math.ceil(device.w / FINGER_MAX - 1e-9))
    return count, snap(device.w / count)


def device_width(device):
    count, _ = fingers(device)
    length = 2 * END + count * device.l + (count - 1) * END
    return snap(SOURCE_ROOM + length + 0.33 + GATE_ROOM)


def draw_mos(drawing, device, left, top):
    """One device, fingers side by side, source bar below, drain bar on top and gate stub at
    the right. Returns its pins and its lowest and highest y."""
    count, width = fingers(device)
    length = 2 * END + count * device.l + (count - 1) * END
    right = snap(left + device_width(device))
    xd = snap(left + SOURCE_ROOM)
    yd = snap(top - 0.925 - width)
    implant = PSDM if device.kind == "pfet" else NSDM
    drawing.box(DIFF, xd, yd, xd + length, yd + width)
    drawing.box(implant, xd - 0.125, yd - 0.125, xd + length + 0.125, yd + width + 0.125)

    cuts = max(1, int((width - 0.08 - CUT) / 0.36 + 1e-9) + 1)
    block = CUT + (cuts - 1) * 0.36
    first = yd + (width - block) / 2 + CUT / 2
    centres = [snap(first + 0.36 * n) for n in range(cuts)]
    source_right = xd
    for column in range(count + 1):
        x = xd + END / 2 + column * (device.l + END)
        for y in centres:
            drawing.contact(x, y)
        drawing.box(LI, x - 0.085, centres[0] - 0.165, x + 0.085, centres[-1] + 0.165)
        if column % 2 == 0:
            drawing.box(MET1, x - 0.13, yd - 0.6, x + 0.13, centres[-1] + 0.145)
            source_right = x + 0.13
        else:
            drawing.box(MET1, x - 0.13, centres[0] - 0.145, x + 0.13, yd + width + 0.925)

    # gates and their bar
    gates = [xd + END + n * (device.l + END) for n in range(count)]
    bar0, bar1 = gates[0], gates[-1] + device.l
    if bar1 - bar0 < 0.33:
        middle = (bar0 + bar1) / 2
        bar0, bar1 = middle - 0.165, middle + 0.165
    for x in gates:
        drawing.box(POLY, x, yd - 0.13, x + device.l, yd + width + 0.47)
    drawing.box(POLY, bar0, yd + width + 0.2, bar1, yd + width + 0.47)
    contact_y = yd + width + 0.335
    span = bar1 - bar0 - 0.33
    steps = int(span / 0.34 + 1e-9)
    poly_cuts = [bar0 + 0.165 + span / 2 - steps * 0.17 + 0.34 * n for n in range(steps + 1)]
    for x in poly_cuts:
        drawing.square(LICON, x, contact_y, CUT)
    drawing.box(NPC, poly_cuts[0] - 0.185, contact_y - 0.185, poly_cuts[-1] + 0.185, contact_y + 0.185)
    gate_x = snap(xd + length + 0.33)
    drawing.box(LI, bar0, contact_y - 0.085, gate_x + 0.085, contact_y + 0.085)
    drawing.square(MCON, gate_x, contact_y, CUT)
    drawing.box(MET1, gate_x - 0.145, contact_y - 0.13, right, contact_y + 0.13)

    drawing.box(MET1, left, yd - 0.6, source_right, yd - 0.34)
    drawing.box(MET1, left, yd + width + 0.665, right, yd + width + 0.925)
    pins = [Pin(device.source, left, source_right, yd - 0.47),
            Pin(device.gate, gate_x - 0.145, right, contact_y),
            Pin(device.drain, left, right, yd + width + 0.795)]
    return pins, yd - 0.6, yd + width + 0.925


def pack(extent, top):
    """Left-edge channel assignment: {net: track y} and the track count."""
    ends, tracks = [], {}
    for net in sorted(extent, key=lambda net: (extent[net][0], net)):
        low, high = extent[net]
        for index, end in enumerate(ends):
            if low - end >= 0.6:
                break
        else:
            index = len(ends)
            ends.append(None)
        ends[index] = high
        tracks[net] = snap(top - 0.3 - index * PITCH)
    return tracks, len(ends)


# ==============================================================================
# layout
# ==============================================================================

class Ladder:
    def __init__(self, devices):
        self.drawing = Drawing(CELL)
        self.devices = devices
        self.lines = defaultdict(list)      # array lines: (net, x) -> [y of each via]
        self.taken = defaultdict(list)      # grid index -> [(y0, y1)]

    # --------------------------------------------------------------------------
    # verticals
    # --------------------------------------------------------------------------

    def free(self, index, y0, y1):
        return all(y1 + 0.3 < low or y0 - 0.3 > high for low, high in self.taken[index])

    def claim(self, index, y0, y1):
        self.taken[index].append((min(y0, y1), max(y0, y1)))

    # --------------------------------------------------------------------------
    # unit array
    # --------------------------------------------------------------------------

    def array(self):
        d = self.drawing
        units = [device for device in self.devices if is_unit(device)]
        counts = defaultdict(int)
        for device in units:
            if device.gate == "vgp":
                counts[device.drain] += 1
        boost = sum(1 for device in units if device.gate == "boost_gate")
        vgp_rows = math.ceil((sum(counts.values()) + 1) / COLUMNS)
        if boost != 2 * BOOST_ROWS * COLUMNS:
            raise SystemExit(f"{boost} boost units do not fill two bands of {BOOST_ROWS} rows")
        slots = place_units(counts, vgp_rows)

        # bands, bottom to top: dummy row, boost, vgp, boost, dummy row
        bands = [("avdd", 1), ("boost_gate", BOOST_ROWS), ("vgp", vgp_rows), ("boost_gate", BOOST_ROWS), ("avdd", 1)]
        rows, y = [], 0.0
        for number, (gate, count) in enumerate(bands):
            for _ in range(count):
                rows.append((snap(y), gate, number))
                y += ROW_PITCH
            y += BAND_GAP - (ROW_PITCH - UNIT_W)
        self.rows = rows
        bottom, top = rows[0][0], rows[-1][0] + UNIT_W

        def net_of(column, row):
            y, gate, band = rows[row]
            if gate == "avdd":
                return "avdd"
            if gate == "boost_gate":
                return "boost_drain"
            first = next(n for n, r in enumerate(rows) if r[2] == band)
            return slots[(column, row - first)]

        # columns: a dummy column, COLUMNS unit columns with their channels, a dummy column, a last strap
        order = ["vgp", "boost_gate", "boost_drain", "master_drain"] + [f"drain{bit}" for bit in range(7, -1, -1)]
        x0 = 1.0
        for column in range(COLUMNS + 3):
            real = 1 <= column <= COLUMNS
            last = column == COLUMNS + 2
            self.strap(x0, bottom, top)
            if last:
                x0 += 0.29
                break
            xs = x0 + 0.56
            gate0, gate1 = xs + END, xs + END + UNIT_L
            xd = gate1 + END / 2
            d.box(PSDM, xs - 0.125, bottom - 0.125, gate1 + END + 0.125, top + 0.125)

            # channel lines of this column
            lines = {}
            if real:
                nets = {net_of(column - 1, r) for r in range(len(rows))} | {"vgp", "boost_gate"}
                nets.discard("avdd")
                nets.discard("spare")
                index = grid_index(gate1 + END + 0.35)
                for net in order:
                    if net in nets:
                        lines[net] = grid_x(index)
                        index += 1
                next_x0 = snap(grid_x(index - 1) + 0.45)
            else:
                next_x0 = snap(gate1 + END + 0.6)

            # units, row by row
            for row, (y, gate, band) in enumerate(rows):
                net = net_of(column - 1, row) if real else "avdd"
                yc = y + UNIT_W / 2
                d.box(DIFF, xs, y, gate1 + END, y + UNIT_W)
                d.square(LICON, xs + END / 2, yc, CUT)
                d.square(LICON, xd, yc, CUT)
                d.box(LI, xd - 0.165, yc - 0.085, xd + 0.165, yc + 0.085)
                d.square(MCON, xd, yc, CUT)
                if net == "spare":
                    # The spare slot is a unit with source, drain and gate all on vgp, so it draws
                    # no current and the array stays regular around bit 0.
                    d.box(LI, xs + END / 2 - 0.165, yc - 0.085, xd + 0.165, yc + 0.085)
                    d.box(LI, x0 + 0.145 - 0.165, yc - 0.085, x0 + 0.145 + 0.165, yc + 0.085)
                    net = "vgp"
                else:
                    d.box(LI, x0 + 0.145 - 0.165, yc - 0.085, xs + END / 2 + 0.165, yc + 0.085)
                    d.square(MCON, xs + END / 2, yc, CUT)
                end = next_x0 + 0.3 if net == "avdd" else lines[net] + 0.16
                d.box(MET1, xd - 0.145, yc - 0.13, end, yc + 0.13)
                if net != "avdd":
                    d.via(lines[net], yc)
                    self.touch(net, lines[net], yc)

            # gate bands
            if real:
                for number in range(len(bands)):
                    members = [r for r in rows if r[2] == number]
                    low, high = members[0][0], members[-1][0] + UNIT_W
                    gate = members[0][1]
                    below = number > 0
                    above = number < len(bands) - 1
                    d.box(POLY, gate0, low - (0.455 if below else 0.13), gate1, high + (0.455 if above else 0.13))
                    for side, present in ((-1, below), (1, above)):
                        if present:
                            yc = (low - 0.32) if side < 0 else (high + 0.32)
                            self.gate_strip(x0, gate0, gate1, yc, side, gate, lines)
            else:
                d.box(POLY, gate0, bottom - 0.455, gate1, top + 0.455)
                for yc, side in ((bottom - 0.32, -1), (top + 0.32, 1)):
                    self.gate_strip(x0, gate0, gate1, yc, side, "avdd", lines)
            x0 = next_x0

        self.array_right = x0
        self.bottom, self.top = bottom, top
        d.box(MET1, 0.0, top + 0.7, x0 + 0.3, top + 1.3)
        d.box(NWELL, -0.5, -2.0, x0 + 1.0, top + 1.6)

    def strap(self, x0, bottom, top):
        """n-well tap and avdd strap on the source side of a column"""
        d = self.drawing
        d.box(TAP, x0, bottom, x0 + 0.29, top)
        d.box(NSDM, x0 - 0.125, bottom - 0.125, x0 + 0.415, top + 0.125)
        for y, _, _ in self.rows:
            yc = y + UNIT_W / 2
            d.square(LICON, x0 + 0.145, yc, CUT)
            d.square(MCON, x0 + 0.145, yc, CUT)
            d.box(LI, x0 + 0.145 - 0.165, yc - 0.085, x0 + 0.145 + 0.165, yc + 0.085)
        d.box(MET1, x0 - 0.03, -1.5, x0 + 0.85, top + 1.3)

    def gate_strip(self, x0, gate0, gate1, yc, side, net, lines):
        """poly contacts along a band's end, on the side away from its units"""
        d = self.drawing
        cuts = [gate0 + 0.4 + step for step in range(int(gate1 - gate0 - 0.8) + 1)]
        for x in cuts:
            d.square(LICON, x, yc, CUT)
            d.square(MCON, x, yc, CUT)
        d.box(LI, cuts[0] - 0.165, yc - 0.085, cuts[-1] + 0.165, yc + 0.085)
        # npc reaches towards the other band's contacts, so the two in one gap merge
        d.box(NPC, cuts[0] - 0.185, yc - 0.185 + min(side, 0) * 0.12, cuts[-1] + 0.185, yc + 0.185 + max(side, 0) * 0.12)
        if net == "avdd":
            d.box(MET1, x0 - 0.03, yc - 0.13, cuts[-1] + 0.145, yc + 0.13)
        else:
            d.box(MET1, cuts[0] - 0.145, yc - 0.13, lines[net] + 0.16, yc + 0.13)
            d.via(lines[net], yc)
            self.touch(net, lines[net], yc)

    def touch(self, net, x, y):
        self.lines[(net, x)].append(y)

    # --------------------------------------------------------------------------
    # rows of devices and the track channel
    # --------------------------------------------------------------------------

    def rows_and_channel(self):
        d = self.drawing
        periphery = [device for device in self.devices if not is_unit(device)]
        upper = [device for device in periphery if device.kind == "pfet"]
        lower = [device for device in periphery if device.kind == "nfet"]

        # array lines reach down through the upper row into the channel, so reserve them first
        reserved = {grid_index(x) for _, x in self.lines}
        upper_placed = []

        # decaps beside the array, their verticals passing the upper row's end
        x = side_right = snap(self.array_right + 1.0)
        for device in [device for device in upper if device.l >= DECAP_L]:
            top = snap(1.525 + device.w)
            choice = self.choose(device, x, top, lambda index, pin: index not in reserved)
            pins, low, high = draw_mos(d, device, x, top)
            reserved.update(choice)
            upper_placed.append((pins, choice))
            d.box(NWELL, self.array_right - 1.0, -2.0, x + device_width(device) + 0.5, high + 0.5)
            x = side_right = snap(x + device_width(device) + ROW_SPACE)
        upper = [device for device in upper if device.l < DECAP_L]

        upper_top = -1.9
        upper_bottom, x = upper_top, 1.0
        for device in upper:
            while True:
                choice = self.choose(device, x, upper_top, lambda index, pin: index not in reserved)
                if choice:
                    break
                x = snap(x + PITCH)
            pins, low, _ = draw_mos(d, device, x, upper_top)
            upper_placed.append((pins, choice))
            upper_bottom = min(upper_bottom, low)
            x = snap(x + device_width(device) + ROW_SPACE)
        upper_right = x

        # channel and lower row
        # Nets whose spans lie apart share a track. A lower device that finds no free
        # vertical for a pin moves one pitch right, and the channel is packed again.
        spans = defaultdict(list)
        for net, x in self.lines:
            spans[net].append(x)
        for pins, choice in upper_placed:
            for pin, index in zip(pins, choice):
                spans[pin.net].append(grid_x(index))
        spans["avdd"] += [-grid_x(index) for index in AVDD_VERTICALS]
        spans["avss"] += [-grid_x(index) for index in AVSS_VERTICALS]
        track_top = snap(upper_bottom - 0.6)
        shifts = [0.0] * len(lower)
        while True:
            lefts, x = [], 1.0
            for device, shift in zip(lower, shifts):
                x = snap(x + shift)
                lefts.append(x)
                x = snap(x + device_width(device) + ROW_SPACE)
            lower_right = x
            extent = {net: [min(xs), max(xs)] for net, xs in spans.items()}
            for device, left in zip(lower, lefts):
                for net in (device.drain, device.gate, device.source):
                    low, high = extent.get(net, [left, left])
                    extent[net] = [min(low, left), max(high, left + device_width(device))]
            tracks, count = pack(extent, track_top)
            self.taken = defaultdict(list)
            for (net, x), points in self.lines.items():
                self.claim(grid_index(x), tracks[net], max(points))
            for pins, choice in upper_placed:
                for pin, index in zip(pins, choice):
                    self.claim(index, tracks[pin.net], pin.y)
            lower_top = snap(track_top - 1.2 - count * PITCH)
            choices = []
            for number, (device, left) in enumerate(zip(lower, lefts)):
                choice = self.choose(device, left, lower_top,
                                     lambda index, pin: self.free(index, pin.y, tracks[pin.net]))
                if not choice:
                    shifts[number] += PITCH
                    break
                choices.append(choice)
            else:
                break

        # verticals
        ends = defaultdict(list)
        for (net, x), points in self.lines.items():
            self.vertical(x, tracks[net], max(points))
            ends[net].append(x)
        for pins, choice in upper_placed:
            for pin, index in zip(pins, choice):
                self.vertical(grid_x(index), tracks[pin.net], pin.y)
                ends[pin.net].append(grid_x(index))
        for index in AVDD_VERTICALS:
            self.vertical(-grid_x(index), tracks["avdd"], -1.2)
            ends["avdd"].append(-grid_x(index))
        lower_bottom = lower_top
        for device, left, choice in zip(lower, lefts, choices):
            pins, low, _ = draw_mos(d, device, left, lower_top)
            for pin, index in zip(pins, choice):
                self.vertical(grid_x(index), tracks[pin.net], pin.y)
                ends[pin.net].append(grid_x(index))
            lower_bottom = min(lower_bottom, low)

        right = max(upper_right, lower_right, self.array_right, side_right) + 0.5
        left = -3.5

        # avss rail and substrate taps below the lower row
        rail = snap(lower_bottom - 0.9)
        d.box(TAP, left, rail - 0.145, right, rail + 0.145)
        d.box(PSDM, left - 0.125, rail - 0.27, right + 0.125, rail + 0.27)
        taps = [left + 0.3 + 0.5 * n for n in range(int((right - left - 0.6) / 0.5) + 1)]
        for xt in taps:
            d.contact(xt, rail)
        d.box(LI, taps[0] - 0.165, rail - 0.085, taps[-1] + 0.165, rail + 0.085)
        d.box(MET1, left, rail - 0.3, right, rail + 0.3)
        for index in AVSS_VERTICALS:
            self.vertical(-grid_x(index), tracks["avss"], rail)
            ends["avss"].append(-grid_x(index))

        # n-well taps under the array, on the avdd rail
        d.box(TAP, left, -1.345, right, -1.055)
        d.box(NSDM, left - 0.125, -1.47, right + 0.125, -0.93)
        taps = [left + 0.3 + 0.5 * n for n in range(int((right - left - 0.6) / 0.5) + 1)]
        for xt in taps:
            d.contact(xt, -1.2)
        d.box(LI, taps[0] - 0.165, -1.285, taps[-1] + 0.165, -1.115)
        d.box(MET1, left, -1.5, right, -0.9)
        d.box(NWELL, left - 0.5, upper_bottom - 0.5, right + 0.5, -0.5)

        # tracks
        for net, y in tracks.items():
            xs = ends[net]
            d.box(MET1, min(xs) - 0.2, y - 0.13, max(xs) + 0.2, y + 0.13)
        for port in ("avdd", "avss", "isum", "vgp", "ib_lcas", "pd", "boost") + tuple(f"b{bit}" for bit in range(8)):
            d.label(port, min(ends[port]) - 0.1, tracks[port])
        self.width = right - left
        self.height = self.top + 1.6 - (rail - 0.3)

    def choose(self, device, left, top, allowed):
        """Grid indices for the source, gate and drain verticals of a device placed at left."""
        pins, _, _ = draw_mos(Drawing("probe"), device, left, top)
        choice = []
        for pin, pick in zip(pins, (min, max, lambda found: found[len(found) // 2])):
            first = grid_index(pin.x0 + 0.16)
            last = grid_index(pin.x1 - 0.16, upward=False)
            found = [index for index in range(first, last + 1) if index not in choice and allowed(index, pin)]
            if not found:
                return None
            choice.append(pick(found))
        return choice

    def vertical(self, x, y_track, y_pin):
        d = self.drawing
        d.box(MET2, x - 0.13, min(y_track, y_pin) - 0.16, x + 0.13, max(y_track, y_pin) + 0.16)
        d.via(x, y_track)
        d.via(x, y_pin)


def main():
    parser = argparse.ArgumentParser(description="draw the dahlix_ladder layout")
    parser.add_argument("--schematic", default=os.path.join(ROOT, "cells", f"{CELL}.spice"))
    parser.add_argument("--output", default=os.path.join(ROOT, "build", "gds", f"{CELL}.gds"))
    args = parser.parse_args()

    ladder = Ladder(read_schematic(args.schematic))
    ladder.array()
    ladder.rows_and_channel()
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(ladder.drawing.cell)
    os.makedirs(os.path.dirname(args.output), exist_ok=True)
    library.write_gds(args.output)
    print(f"{args.output}: {ladder.width:.1f} x {ladder.height:.1f} um")


if __name__ == "__main__":
    main()
