"""Quadrature divider layout"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
KIT_GDS = PDK / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
PYCELLS = PDK / "libs.tech/klayout/python"
CELL = "quadrature_divider"

# Layers: metal 6 is TopMetal1, via n joins metal n and n + 1
ACTIV, PSD, CONT = (1, 0), (14, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
SPACE = {1: 0.18, 2: 0.21, 3: 0.21, 4: 0.21, 5: 0.21, 6: 1.64}
WIDE_SPACE = {1: (0.3, 0.22), 2: (0.39, 0.24), 3: (0.39, 0.24), 4: (0.39, 0.24), 5: (0.39, 0.24)}

# Wires hold one via, a 2 by 2 array or a 3 by 3 array across. With the kit's average limits
# (metal 2 to 5 at 2 mA/um, 0.4 mA a via) they carry 0.56, 1.6 and 2.56 mA.
GRID = 0.005
W1, W2, W3 = 0.28, 0.8, 1.28
VIA_SIZE, VIA_SPACE, VIA_MARGIN = 0.19, 0.29, 0.04

# Grid: npn13G2 cells share their substrate rings at this pitch
TILE_X, TILE_Y = 5.8, 6.21
SLOT = 0.5

# Row centres
A = {n: -(n - 1) * TILE_Y for n in range(1, 10)}
DEGEN_TOP = {10: -54.82, 11: -63.64}
DEGEN_LENGTH = 7.0

# Columns left of the axis, outermost first for iqdiv and innermost first for div2.
# Each iqdiv latch is symmetric about LATCH_X.
CORE_X = [round(-(column + 0.5) * TILE_X, 3) for column in (3, 2, 1, 0)]
DIV_X = [round(-(column + 5) * TILE_X, 3) for column in range(4)]
LATCH_X = -2 * TILE_X

# Top band: coupling capacitors, bias and supply
CAP_Y = 24.5
RING_X, RING_BOTTOM, RING_TOP = 55.0, -73.21, CAP_Y + 20.5
CLOCK_X = 2.0
CROSSOVER_X = (0.6, 1.2)
VCC_X = -52.5
PORT_X = -53.9

# The I and Q channel above the latch row
CHANNEL = {"ip": 4.2, "in": 5.3, "qn": 6.4, "qp": 7.5}
CHANNEL_TOP = 8.0


# Net names of the right half, from those of the left
MIRROR = {
    "ip": "qp", "in": "qn", "qp": "in", "qn": "ip",
    "master_data": "slave_data", "master_hold": "slave_hold",
    "master_tail": "slave_tail", "slave_tail": "master_tail",
    "master_degen": "slave_degen", "slave_degen": "master_degen",
    "clock_p": "clock_n", "clock_n": "clock_p", "tankp": "tankn",
    "div_p": "dummy_p", "div_n": "dummy_n",
}


def mirrored(net):
    if net in MIRROR:
        return MIRROR[net]
    if net.startswith("fb_"):
        return "dm_" + net[3:]
    return net


@dataclass
class Pin:
    net: str
    x: float
    low: float
    high: float
    anchor: tuple
    width: float = W1
    pad: bool = False


def vias_across(width):
    return max(0, math.floor((width - 2 * VIA_MARGIN + VIA_SPACE) / (VIA_SIZE + VIA_SPACE) + 1e-6))


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.shapes = []
        self.cuts = {level: db.Region() for level in VIA}
        self.rows = {}
        self.tracks = {}
        self.segments = {}
        self.trunks = []
        kit = db.Layout()
        kit.read(str(KIT_GDS))
        self.npn_cell = self.layout.create_cell("npn13G2")
        self.npn_cell.copy_tree(kit.cell("npn13G2"))
        self.pcells = {}

    # Drawing primitives

    def box(self, layer, x0, y0, x1, y1, net=None, metal=None):
        # Snap outwards to the 5 nm drawing grid
        low = [math.floor(round(value / GRID, 6)) * GRID for value in (min(x0, x1), min(y0, y1))]
        high = [math.ceil(round(value / GRID, 6)) * GRID for value in (max(x0, x1), max(y0, y1))]
        shape = db.DBox(*low, *high)
        self.top.shapes(self.layout.layer(*layer)).insert(shape)
        if metal is not None:
            self.shapes.append((metal, shape, net))
        return shape

    def metal(self, level, x0, y0, x1, y1, net):
        return self.box(METAL[level], x0, y0, x1, y1, net, level)

    def via(self, level, x, y):
        size = 0.42 if level == 5 else VIA_SIZE
        shape = self.box(VIA[level], x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        self.cuts[level].insert(shape.to_itype(self.layout.dbu))

    def vias(self, level, x0, y0, x1, y1, needed=1):
        """As many vias as fit in the box, centred; fewer than needed is a fault of the plan."""
        across, up = vias_across(abs(x1 - x0)), vias_across(abs(y1 - y0))
        if across * up < needed:
            raise ValueError(f"via {level} at ({x0:.2f}, {y0:.2f}) holds {across * up} of {needed} vias")
        pitch = VIA_SIZE + VIA_SPACE
        for column in range(across):
            for row in range(up):
                self.via(level, (x0 + x1) / 2 + (column - (across - 1) / 2) * pitch,
                         (y0 + y1) / 2 + (row - (up - 1) / 2) * pitch)
        return across * up

    def stack(self, x, y, bottom, top, net, size=0.4):
        """Vias from metal bottom up to metal top at one point, with landing pads between."""
        half = size / 2
        for level in range(bottom, top):
            if level == 5:
                self.via(5, x, y)
            else:
                self.vias(level, x - half, y - half, x + half, y + half)
            if level + 1 < top:
                self.metal(level + 1, x - half, y - half, x + half, y + half, net)

    def label(self, level, x, y, net):
        text = db.DText(net, db.DTrans(db.DVector(x, y)))
        self.top.shapes(self.layout.layer(METAL[level][0], 25)).insert(text)

    # Devices

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def npn(self, x, y, collector, base, emitter, flip=False, strong=False):
        """An npn13G2 tile centred on (x, y), its pins brought out on metal 2.

        A strong device carries a latch's or a clock pair's current, so its collector strip is
        covered by a metal 1 plate 1.28 um tall with six vias, and its collector and emitter stubs
        are W2 wide.
        """
        sign = -1 if flip else 1
        ye = y - 0.225
        trans = db.DTrans(db.DTrans.M90 if flip else db.DTrans.R0, db.DVector(x, ye))
        self.top.insert(db.DCellInstArray(self.npn_cell.cell_index(), trans))

        # Register the cell's own pin metal
        self.metal(1, x - 0.975, ye + 1.02, x + 0.975, ye + 1.26, collector)
        self.metal(1, x - 0.925, ye - 1.25, x + 0.925, ye - 1.01, base)
        self.metal(2, x - 0.925, ye - 0.77, x + 0.925, ye + 0.785, emitter)

        # Extend collector and base sideways to their vias
        xc, xb = x - sign * 1.6, x + sign * 1.6
        top = ye + (2.3 if strong else 1.26)
        self.metal(1, x + sign * 0.975, ye + 1.02, x - sign * 2.05 if strong else x - sign * 1.8, top, collector)
        if strong:
            self.vias(1, xc - W2 / 2, ye + 1.02, xc + W2 / 2, top, needed=6)
        else:
            self.via(1, xc, ye + 1.14)
        self.metal(1, x + sign * 0.925, ye - 1.25, x + sign * 1.8, ye - 1.01, base)
        self.via(1, xb, ye - 1.13)
        low, high = y - 2.9, y + 2.9
        width = W2 if strong else W1
        return {
            "c": Pin(collector, xc, low, high, (ye + 1.02, top) if strong else (ye + 0.995, ye + 1.285), width),
            "b": Pin(base, xb, low, high, (ye - 1.275, ye - 0.985)),
            "e": Pin(emitter, x, low, high, (ye - 0.77, ye + 0.785), width, pad=True),
        }

    def resistor(self, model, width, length, x, y, first, second, horizontal=False, flip=False):
        """A kit resistor whose body starts at (x, y); first is the PCell's lower pad."""
        params = {"w": f"{width}u", "l": f"{length}u"}
        if model == "rppd":
            params["b"] = 0
        cell = self.pcell(model, params)
        pads = sorted((shape.dbox for shape in cell.shapes(self.layout.layer(8, 2)).each()), key=lambda b: b.bottom)
        if horizontal:
            local = db.DTrans(db.DTrans.R90, db.DVector(x + length, y))
        else:
            local = db.DTrans(db.DTrans.R0, db.DVector(x, y))
        trans = (db.DTrans(db.DTrans.M90, db.DVector(0, 0)) * local) if flip else local
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        boxes = [trans * pad for pad in pads]
        for box, net in zip(boxes, (first, second)):
            self.metal(1, box.left, box.bottom, box.right, box.top, net)
        return boxes

    def capacitor(self, size, x, y, top, bottom):
        """A kit cap_cmim with its MIM at (x, y); the top plate is TopMetal1, the bottom Metal5."""
        cell = self.pcell("cmim", {"w": f"{size}u", "l": f"{size}u"})
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        self.metal(5, x - 0.6, y - 0.6, x + size + 0.6, y + size + 0.6, bottom)
        self.metal(6, x + 0.09, y + 0.09, x + size - 0.09, y + size - 0.09, top)

    # Tracks and trunks

    def row(self, name, y, slots):
        self.rows[name] = (y, slots)

    def track(self, row, net):
        """Height and width of a net's metal 3 track in a row."""
        y, slots = self.rows[row]
        if net not in slots:
            raise KeyError(f"row {row} has no track for {net}")
        place, width = slots[net] if isinstance(slots[net], tuple) else (slots[net], W1)
        return (y + place * SLOT if isinstance(place, int) else place), width

    def track_y(self, row, net):
        return self.track(row, net)[0]

    def width_at(self, row, net, x):
        """Width of the track where a stub or trunk meets it, a wider segment included."""
        width = self.track(row, net)[1]
        for x0, x1, wide in self.segments.get((row, net), []):
            if x0 <= x <= x1:
                width = max(width, wide)
        return width

    def segment(self, row, net, x0, x1, width):
        self.segments.setdefault((row, net), []).append((min(x0, x1), max(x0, x1), width))

    def attach(self, row, net, x, half=W1 / 2):
        self.tracks.setdefault((row, net), []).append((x, half))

    def stub(self, row, pin, needed=1):
        """Metal 2 from a pin to its net's track in the row, and vias up to it."""
        target = self.track_y(row, pin.net)
        if not pin.low <= target <= pin.high:
            raise ValueError(f"track of {pin.net} in row {row} at {target} is outside the pin's reach")
        track = self.width_at(row, pin.net, pin.x)
        bottom, top = pin.anchor
        if pin.pad:
            start = min(max(target, bottom + 0.2), top - 0.2)
            bottom, top = start - 0.1, start + 0.1
        y0 = min(bottom, target - track / 2 - VIA_MARGIN)
        y1 = max(top, target + track / 2 + VIA_MARGIN)
        if y1 - y0 < 0.6:
            y0, y1 = (y0 + y1) / 2 - 0.3, (y0 + y1) / 2 + 0.3
        self.metal(2, pin.x - pin.width / 2, y0, pin.x + pin.width / 2, y1, pin.net)
        self.vias(2, pin.x - pin.width / 2, target - track / 2, pin.x + pin.width / 2, target + track / 2, needed)
        self.attach(row, pin.net, pin.x, pin.width / 2)

    def pad_stub(self, row, pad, net, position):
        """Via up from a resistor pad at a fraction of its width, then a metal 2 stub to the track."""
        x = pad.left + position * pad.width()
        y = pad.center().y
        self.via(1, x, y)
        self.stub(row, Pin(net, x, -1e9, 1e9, (y - 0.145, y + 0.145)))

    def trunk(self, net, x, rows, ends=(), width=W1, needed=1):
        self.trunks.append((net, x, rows, ends, width, needed))

    def finish_trunks(self):
        for net, x, rows, ends, width, needed in self.trunks:
            low = [y - 0.45 for y in ends]
            high = [y + 0.45 for y in ends]
            for row in rows:
                y = self.track_y(row, net)
                track = self.width_at(row, net, x)
                self.attach(row, net, x, width / 2)
                self.vias(3, x - width / 2, y - track / 2, x + width / 2, y + track / 2, needed)
                low.append(y - track / 2 - VIA_MARGIN)
                high.append(y + track / 2 + VIA_MARGIN)
            self.metal(4, x - width / 2, min(low), x + width / 2, max(high), net)

    def finish_tracks(self):
        for (row, net), points in self.tracks.items():
            y, width = self.track(row, net)
            x0 = min(x - half for x, half in points) - VIA_MARGIN
            x1 = max(x + half for x, half in points) + VIA_MARGIN
            self.metal(3, x0, y - width / 2, x1, y + width / 2, net)
        for (row, net), pieces in self.segments.items():
            y = self.track_y(row, net)
            for x0, x1, width in pieces:
                self.metal(3, x0 - W2 / 2 - VIA_MARGIN, y - width / 2, x1 + W2 / 2 + VIA_MARGIN, y + width / 2, net)

    # Checks

    def check(self):
        """Fail on two nets closer than the metal spacing, or a via off its metals, before DRC and LVS see them."""
        faults = []
        dbu = self.layout.dbu
        for level, cuts in self.cuts.items():
            for metal in (level, level + 1):
                covered = db.Region([shape.to_itype(dbu) for number, shape, _ in self.shapes if number == metal])
                stray = cuts - covered
                if not stray.is_empty():
                    faults.append(f"via {level}: {stray.count()} cuts off metal {metal}, first at "
                                  f"{stray.bbox().to_dtype(dbu)}")
        for level, space in SPACE.items():
            by_net = {}
            for metal, shape, net in self.shapes:
                if metal == level:
                    by_net.setdefault(net, db.Region()).insert(shape.to_itype(dbu))
            for region in by_net.values():
                region.merge()
            grown = {net: region.sized(round(space / 2 / dbu) - 1) for net, region in by_net.items()}
            wide = {}
            if level in WIDE_SPACE:
                limit, wide_space = WIDE_SPACE[level]
                opening = round(limit / 2 / dbu)
                wide = {net: region.sized(-opening).sized(opening).sized(round(wide_space / 2 / dbu) - 1)
                        for net, region in by_net.items()}
                wide_grown = {net: region.sized(round(wide_space / 2 / dbu) - 1) for net, region in by_net.items()}
            nets = sorted(grown)
            for index, net in enumerate(nets):
                for other in nets[index + 1:]:
                    touch = grown[net] & grown[other]
                    if wide:
                        touch += (wide[net] & wide_grown[other]) + (wide_grown[net] & wide[other])
                    if not touch.is_empty():
                        where = touch.bbox().to_dtype(dbu)
                        faults.append(f"metal {level}: {net} and {other} meet at {where}")
        return faults


# Track slots by row, left half; the right half takes the mirrored names unless a row names them.
# A slot is a number of half microns from the row centre, or a height, with a width where it is not W1.
TAIL_SLOTS = {"master_tail": 4, "slave_tail": 3, "vbn": 0, "master_degen": -3, "slave_degen": -4}
DIV_TAIL_SLOTS = {"fb_master_tail": 4, "fb_slave_tail": 3, "fb_master_degen": -3, "fb_slave_degen": -4}
SLOTS = {
    "A1": {**CHANNEL, "master_data": (-0.45, W2), "master_hold": (-1.5, W2),
           "fb_clock_p": -1, "fb_clock_n": -2},
    "A2": {"master_data": (A[2] + 1.21, W2), "master_hold": (A[2] + 0.16, W2),
           "master_tail": (A[2] - 1.59, W3),
           "div_p": 1, "div_n": 0, "fb_slave_p": -1, "fb_slave_n": -2, "fb_master_data": 3, "fb_master_hold": 2},
    "A3": {"master_data": (A[3] + 1.21, W2), "master_hold": (A[3] + 0.16, W2), "master_tail": (A[3] - 1.59, W3),
           "fb_slave_p": 4, "fb_slave_n": 3, "div_p": 2, "div_n": 1,
           "fb_slave_data": 0, "fb_slave_hold": -1},
    "A4": {**TAIL_SLOTS, "fb_master_data": 5, "fb_master_hold": 4, "fb_slave_hold": 3, "fb_slave_data": 2,
           "fb_clock_p": 1, "fb_clock_n": 0, "fb_master_tail": (A[4] - 1.0, W2), "fb_slave_tail": (A[4] - 2.1, W2)},
    "A5": {**TAIL_SLOTS, **DIV_TAIL_SLOTS},
    "A6": {**TAIL_SLOTS, **DIV_TAIL_SLOTS},
    "A7": {**TAIL_SLOTS, **DIV_TAIL_SLOTS, "fb_follow_collector_p": 2, "fb_follow_collector_n": 1,
           "fb_follow_degen_p": -1, "fb_follow_degen_n": -2},
    "A8": dict(TAIL_SLOTS),
    "A9": dict(TAIL_SLOTS),
}
# Clock lanes of rows A2 and A3 by side. They swap at the axis, so that the lane next to the
# collector tracks carries clock_n on the left and clock_p on the right, as the mirror needs. The
# upper lane sits at the edge of the pins' reach, to hold down the coupling between the clock nets.
CLOCK_ROWS = ["A2", "A3"]
CLOCK_LANES = {"left": ("clock_p", "clock_n"), "right": ("clock_n", "clock_p")}
CLOCK_LANE_TOP = 2.9
SIDED = {"vcc", "clock_p", "clock_n"}
DEGEN_SLOTS = {"master_degen": (-0.8, W2), "slave_degen": (-1.85, W2), "fb_master_degen": (-0.8, W2),
               "fb_slave_degen": (-1.85, W2), "fb_follow_degen_p": (-2.7, W1), "fb_follow_degen_n": (-2.7, W1)}

# Tail units: M and S alternate along a row, and the row patterns run P Q Q P P Q down the array
TAIL_ROWS = ["A4", "A5", "A6", "A7", "A8", "A9"]
TAIL_PATTERN = ["MSM", "SMS", "SMS", "MSM", "MSM", "SMS"]
UNIT = {"M": ("master_tail", "vbn", "master_degen"), "S": ("slave_tail", "vbn", "slave_degen")}
DIV_UNIT = {"M": ("fb_master_tail", "vbn", "fb_master_degen"), "S": ("fb_slave_tail", "vbn", "fb_slave_degen")}

# Degeneration resistors, outermost first: D dummy, M and S tails, F the follower's
DEGEN_ROWS = {10: ("DMSMSMSMSM", "DFMSMSMD"), 11: ("DSMSMSMSMS", "DFSMSMSD")}
DEGEN_NET = {"M": "master_degen", "S": "slave_degen"}
DIV_DEGEN_NET = {"M": "fb_master_degen", "S": "fb_slave_degen"}

# Metal 4 trunks of the left half, mirrored on the right: net, x, rows, width, vias where a row is met
TAILS = CLOCK_ROWS + TAIL_ROWS
TRUNKS = [
    ("master_data", LATCH_X, ["A1"] + CLOCK_ROWS, W2, 3),
    ("master_hold", -5.8, ["A1"] + CLOCK_ROWS, W2, 3),
    ("master_tail", -4.35, TAILS, W3, 1),
    ("master_degen", -7.25, TAIL_ROWS + ["A10", "A11"], W2, 1),
    ("master_degen", -13.05, TAIL_ROWS + ["A10", "A11"], W2, 1),
    ("fb_clock_p", -35.6, ["A1", "A4"], W1, 1),
    ("fb_clock_n", -36.4, ["A1", "A4"], W1, 1),
    ("fb_master_data", -37.2, ["A2", "A4"], W1, 1),
    ("fb_master_hold", -38.0, ["A2", "A4"], W1, 1),
    ("fb_slave_data", -38.8, ["A3", "A4"], W1, 1),
    ("fb_slave_hold", -39.6, ["A3", "A4"], W1, 1),
    ("fb_master_tail", -41.5, ["A4", "A5", "A6", "A7"], W2, 1),
    ("fb_slave_tail", -42.6, ["A4", "A5", "A6", "A7"], W2, 1),
    ("fb_master_degen", -44.2, ["A5", "A6", "A7", "A10", "A11"], W2, 1),
    ("fb_slave_degen", -45.3, ["A5", "A6", "A7", "A10", "A11"], W2, 1),
    ("fb_follow_degen_p", -26.6, ["A7", "A10"], W1, 1),
    ("fb_follow_degen_n", -47.6, ["A7", "A11"], W1, 1),
]

# Loads: iqdiv's rsil stacks lying along the row with their outputs at the latch's centre,
# and div2's rppd row above each divider
LOAD_ROWS = [(12.5, None), (14.5, "ip"), (16.5, "in"), (18.5, None)]
LOAD_STACK = {"ip": LATCH_X + 0.55, "in": LATCH_X - 0.55}
LOAD_LENGTH = 32.5
LOAD_SUPPLY_X = LATCH_X - 0.2 - LOAD_LENGTH - 0.8
DIV_LOADS = [(-25.5, None), (-27.5, "div_p"), (-29.5, "div_n"), (-31.5, "fb_slave_p"), (-33.5, "fb_slave_n"),
             (-35.5, None)]
DIV_LOAD_BOTTOM = 8.5


def build_rows(lay):
    for name, slots in SLOTS.items():
        both = dict(slots)
        for net, slot in slots.items():
            both.setdefault(mirrored(net), slot)
        lay.row(name, A[int(name[1:])], both)
    for number, top in DEGEN_TOP.items():
        slots = {net: (top + offset, width) for net, (offset, width) in DEGEN_SLOTS.items()}
        slots.update({mirrored(net): place for net, place in list(slots.items())})
        lay.row(f"A{number}", top, slots)
    for side in ("left", "right"):
        lay.row(f"A1 {side}", A[1], {"vcc": A[1] - 2.0})
        lay.row(f"L1 {side}", 16.0, {"vcc": (16.0, W3)})
        lay.row(f"L2 {side}", DIV_LOAD_BOTTOM + 2.33, {"vcc": (DIV_LOAD_BOTTOM + 2.33, W2)})
        upper, lower = CLOCK_LANES[side]
        for row in CLOCK_ROWS:
            y = A[int(row[1:])]
            lay.row(f"{row} {side}", y, {upper: y + CLOCK_LANE_TOP, lower: 4})
    lay.row("T", CAP_Y + 10.5, {"clock_bias": CAP_Y + 10.5, "bias_degen": CAP_Y + 11.5, "vcc": (CAP_Y + 19.0, 2.0)})


def half(lay, flip):
    """The left half, or its mirror image about the I/Q axis."""
    sign = -1 if flip else 1
    side = "right" if flip else "left"

    def net(name):
        return mirrored(name) if flip else name

    def across(fraction):
        return 1 - fraction if flip else fraction

    def npn(row, x, collector, base, emitter, turned=False, strong=False, needed=1):
        pins = lay.npn(sign * x, A[int(row[1:])], net(collector), net(base), net(emitter), flip != turned, strong)
        for name, pin in pins.items():
            if row == "A1":
                pin.high = CHANNEL_TOP
            lay.stub(f"{row} {side}" if pin.net in SIDED else row, pin, needed if name != "b" else 1)

    # Carry the load current of I and Q on wider segments from the load trunks to the collectors
    for name, far in [("ip", CORE_X[3] - 1.6), ("in", CORE_X[0] + 1.6)]:
        lay.segment("A1", net(name), sign * LOAD_STACK[name], sign * far, W2)

    # Latches of iqdiv: master on the left, slave by mirror. The n side of each latch is the
    # mirror image of the p side about LATCH_X, with the data pair between the hold pair.
    for x, nets, turned in zip(CORE_X, [("in", "ip", "master_hold"), ("in", "qn", "master_data"),
                                        ("ip", "qp", "master_data"), ("ip", "in", "master_hold")],
                               [True, True, False, False]):
        npn("A1", x, *nets, turned=turned, strong=True, needed=2)

    # Clock pair in two rows under its latch, four units a transistor. Row A2 follows the latch's
    # order (hold, data, data, hold) and row A3 the mirrored order, so that both transistors have
    # their centroid on LATCH_X and between the rows. The units are not turned, which keeps every
    # base on the axis side and the clock tracks short.
    pair = {"hold": ("master_hold", "clock_n"), "data": ("master_data", "clock_p")}
    for row, order in zip(CLOCK_ROWS, [("hold", "data", "data", "hold"), ("data", "hold", "hold", "data")]):
        for x, transistor in zip(CORE_X, order):
            npn(row, x, *pair[transistor], "master_tail", strong=True, needed=3)

    # Tail array, interdigitated across the axis
    for row, pattern in zip(TAIL_ROWS, TAIL_PATTERN):
        for x, kind in zip(CORE_X[1:], pattern):
            npn(row, x, *UNIT[kind])

    # Feedback divider: followers, latches, clock pairs, tails and sinks
    npn("A1", DIV_X[1], "vcc", "ip", "fb_clock_p")
    npn("A1", DIV_X[2], "vcc", "in", "fb_clock_n")
    for x, nets in zip(DIV_X, [("div_p", "fb_slave_p", "fb_master_data"), ("div_p", "div_n", "fb_master_hold"),
                               ("div_n", "div_p", "fb_master_hold"), ("div_n", "fb_slave_n", "fb_master_data")]):
        npn("A2", x, *nets)
    for x, nets in zip(DIV_X, [("fb_slave_p", "div_n", "fb_slave_data"), ("fb_slave_p", "fb_slave_n", "fb_slave_hold"),
                               ("fb_slave_n", "fb_slave_p", "fb_slave_hold"),
                               ("fb_slave_n", "div_p", "fb_slave_data")]):
        npn("A3", x, *nets)
    for x, nets in zip(DIV_X, [("fb_master_data", "fb_clock_p", "fb_master_tail"),
                               ("fb_master_hold", "fb_clock_n", "fb_master_tail"),
                               ("fb_slave_hold", "fb_clock_p", "fb_slave_tail"),
                               ("fb_slave_data", "fb_clock_n", "fb_slave_tail")]):
        npn("A4", x, *nets, strong=True)
    for row, pattern in [("A5", "MSMS"), ("A6", "SMSM")]:
        for x, kind in zip(DIV_X, pattern):
            npn(row, x, *DIV_UNIT[kind])
    npn("A7", DIV_X[0], "fb_follow_collector_p", "vbn", "fb_follow_degen_p")
    npn("A7", DIV_X[1], *DIV_UNIT["M"])
    npn("A7", DIV_X[2], *DIV_UNIT["S"])
    npn("A7", DIV_X[3], "fb_follow_collector_n", "vbn", "fb_follow_degen_n")

    # Degeneration rows: tops to their tracks, bottoms on a ground rail
    for number, (core, divider) in DEGEN_ROWS.items():
        top = DEGEN_TOP[number]
        groups = [(core, [-19.0 + 2 * index for index in range(10)], DEGEN_NET),
                  (divider, [-24.0 - 2 * index for index in range(8)][::-1], DIV_DEGEN_NET)]
        for pattern, centres, names in groups:
            for kind, centre in zip(pattern, centres):
                if kind == "D":
                    name = "gnd"
                elif kind == "F":
                    name = "fb_follow_degen_p" if number == 10 else "fb_follow_degen_n"
                else:
                    name = names[kind]
                bottom, upper = lay.resistor("rppd", 1, DEGEN_LENGTH, sign * centre - 0.5, top - DEGEN_LENGTH,
                                             "gnd", net(name))
                if kind == "D":
                    lay.metal(1, sign * centre - 0.15, bottom.bottom, sign * centre + 0.15, upper.top, "gnd")
                else:
                    lay.pad_stub(f"A{number}", upper, net(name), across(0.75))

    # Sink resistors of the followers, outside the divider columns
    for centre, clock, collector in [(-51.0, "fb_clock_p", "fb_follow_collector_p"),
                                     (-53.0, "fb_clock_n", "fb_follow_collector_n")]:
        bottom, upper = lay.resistor("rppd", 1, 15.1, sign * centre - 0.5, -33.38, net(collector), net(clock))
        lay.pad_stub("A7", bottom, net(collector), across(0.25))
        lay.pad_stub("A4", upper, net(clock), across(0.75))

    # div2 loads, with dummies at the ends of the row
    for centre, name in DIV_LOADS:
        left = sign * centre - 0.5
        bottom, upper = lay.resistor("rppd", 1, 2.05, left, DIV_LOAD_BOTTOM, net(name or "vcc"), "vcc")
        lay.pad_stub(f"L2 {side}", upper, "vcc", across(0.75))
        if name is None:
            lay.metal(1, sign * centre - 0.15, bottom.bottom, sign * centre + 0.15, upper.top, "vcc")
            continue
        x = left + across(0.25)
        lay.stack(x, bottom.center().y, 1, 4, net(name))
        lay.trunk(net(name), x, ["A2", "A3"], ends=[bottom.center().y])

    # iqdiv loads: outputs at the latch's centre, supply ends joined on a metal 2 strap
    strap = sign * (LOAD_SUPPLY_X - 0.4), sign * (LOAD_SUPPLY_X + 0.4)
    for y, name in LOAD_ROWS:
        inner, outer = lay.resistor("rsil", 1, LOAD_LENGTH, LATCH_X - 0.2 - LOAD_LENGTH, y, net(name or "vcc"),
                                    "vcc", horizontal=True, flip=flip)
        middle = y + 0.5
        lay.metal(1, sign * (LOAD_SUPPLY_X - 0.5), y + 0.02, outer.left if flip else outer.right, y + 0.98, "vcc")
        if name is None:
            lay.metal(1, inner.left, middle - 0.15, outer.right, middle + 0.15, "vcc")
            lay.via(1, sign * LOAD_SUPPLY_X, middle)
            continue
        lay.vias(1, strap[0], middle - 0.4, strap[1], middle + 0.4, needed=4)
        x = sign * LOAD_STACK[name]
        lay.metal(1, x - 0.45, y + 0.02, x + 0.45, y + 0.98, net(name))
        lay.metal(1, min(x, inner.center().x), y + 0.02, max(x, inner.center().x), y + 0.98, net(name))
        lay.stack(x, middle, 1, 4, net(name), size=W2)
        lay.trunk(net(name), x, ["A1"], ends=[middle], width=W2, needed=4)
    lay.metal(2, strap[0], LOAD_ROWS[0][0] + 0.02, strap[1], LOAD_ROWS[-1][0] + 0.98, "vcc")
    y, width = lay.track(f"L1 {side}", "vcc")
    lay.vias(2, strap[0], y - width / 2, strap[1], y + width / 2, needed=4)
    lay.attach(f"L1 {side}", "vcc", sign * LOAD_SUPPLY_X, 0.4)

    # Trunks, supply and ports of this half
    for name, x, rows, width, needed in TRUNKS:
        lay.trunk(net(name), sign * x, rows, width=width, needed=needed)
    lay.trunk("vcc", sign * VCC_X, ["T", f"L1 {side}", f"L2 {side}", f"A1 {side}"], width=2.0)
    for name in ["div_p", "div_n"]:
        lay.attach("A2", net(name), sign * PORT_X)
        lay.label(3, sign * PORT_X, lay.track_y("A2", net(name)), net(name))

    # Run I and Q over the same length, from the far follower to the far cross-coupled base,
    # so that the mirror image of each output's track is the other's
    outer, inner = DIV_X[2] + 1.6, -(CORE_X[1] - 1.6)
    for name in ["ip", "in"]:
        lay.attach("A1", net(name), sign * outer)
        lay.attach("A1", net(name), sign * inner)
        lay.label(3, sign * outer, lay.track_y("A1", net(name)), net(name))


def axis(lay):
    """Clock input, bias, supply rails and guard ring, on and about the axis."""

    # Coupling capacitors with the tank entering from the top
    for sign, clock, tank in [(-1, "clock_p", "tankp"), (1, "clock_n", "tankn")]:
        lay.capacitor(9, -12.5 if sign < 0 else 3.5, CAP_Y, clock, tank)
        lay.metal(5, sign * 9.0, CAP_Y + 9.6, sign * 7.0, RING_TOP + 1.0, tank)
        lay.label(5, sign * 8.0, RING_TOP + 0.5, tank)

        # Drop the top plate to metal 5 and run it down beside the axis
        drop = CAP_Y - 1.8
        lay.metal(6, sign * 5.23, CAP_Y - 2.5, sign * 3.59, CAP_Y + 0.2, clock)
        lay.via(5, sign * 4.41, drop)
        lay.metal(5, sign * 4.72, drop - 0.31, sign * 4.10, drop + 0.31, clock)
        lay.metal(5, sign * 14.7, drop - 0.2, sign * (CLOCK_X - 0.2), drop + 0.2, clock)
        lanes = [f"{row} {'left' if sign < 0 else 'right'}" for row in CLOCK_ROWS]
        low = lay.track_y(lanes[-1], clock)
        lay.metal(5, sign * (CLOCK_X + 0.2), low - 0.2, sign * (CLOCK_X - 0.2), drop + 0.2, clock)
        for row in lanes:
            lay.stack(sign * CLOCK_X, lay.track_y(row, clock), 3, 5, clock)
            lay.attach(row, clock, sign * CLOCK_X)

        # Feed the clock pairs' bias through rppd
        bottom, upper = lay.resistor("rppd", 0.5, 9.5, sign * 14.5 - 0.25, drop + 0.28, clock, "clock_bias")
        lay.stack(sign * 14.5, bottom.center().y, 1, 5, clock)
        lay.pad_stub("T", upper, "clock_bias", 0.5)

    # Swap the clock lanes at the axis in each row: clock_p jogs on metal 3 and clock_n bridges it on metal 4
    jog, bridge = CROSSOVER_X
    end = W1 / 2 + VIA_MARGIN
    for row in CLOCK_ROWS:
        left, right = f"{row} left", f"{row} right"
        upper, lower = lay.track_y(left, "clock_p"), lay.track_y(left, "clock_n")
        lay.attach(left, "clock_p", jog)
        lay.attach(right, "clock_p", jog)
        lay.metal(3, jog - W1 / 2, lower - W1 / 2, jog + W1 / 2, upper + W1 / 2, "clock_p")
        lay.attach(left, "clock_n", -jog)
        lay.attach(right, "clock_n", bridge)
        lay.via(3, -jog, lower)
        lay.via(3, bridge, upper)
        lay.metal(4, -jog - W1 / 2, lower - end, -jog + W1 / 2, upper + W1 / 2, "clock_n")
        lay.metal(4, -jog - W1 / 2, upper - W1 / 2, bridge + end, upper + W1 / 2, "clock_n")

    # Bias of the clock pairs: diode, degeneration, supply resistor and its capacitor
    for pin in lay.npn(-24.0, CAP_Y + 9.0, "clock_bias", "clock_bias", "bias_degen").values():
        lay.stub("T", pin)
    degen, ground = lay.resistor("rppd", 1, 21, -49.5, CAP_Y + 14.0, "bias_degen", "gnd", horizontal=True)
    lay.pad_stub("T", degen, "bias_degen", 0.5)
    lay.metal(1, -RING_X - 0.4, CAP_Y + 14.35, ground.right, CAP_Y + 14.65, "gnd")
    feed, supply = lay.resistor("rppd", 1, 43.5, -48.5, CAP_Y + 16.5, "clock_bias", "vcc", horizontal=True)
    lay.pad_stub("T", feed, "clock_bias", 0.5)
    lay.metal(1, VCC_X - 0.2, CAP_Y + 16.85, supply.right, CAP_Y + 17.15, "vcc")
    lay.stack(VCC_X, CAP_Y + 17.0, 1, 4, "vcc")
    lay.capacitor(12, -50.0, CAP_Y - 2.0, "clock_bias", "gnd")
    bias = lay.track_y("T", "clock_bias")
    lay.metal(6, -39.0, bias - 2.5, -35.5, bias + 0.9, "clock_bias")
    lay.via(5, -36.3, bias)
    lay.metal(5, -36.61, bias - 0.31, -35.99, bias + 0.31, "clock_bias")
    lay.stack(-36.3, bias, 3, 5, "clock_bias")
    lay.attach("T", "clock_bias", -36.3)
    lay.stack(-50.35, CAP_Y + 4.0, 1, 5, "gnd")
    lay.metal(1, -RING_X - 0.4, CAP_Y + 3.85, -50.2, CAP_Y + 4.15, "gnd")

    # Tail bias enters from the bottom on the axis
    lay.trunk("vbn", 0.0, TAIL_ROWS, ends=[RING_BOTTOM + 1.2])
    lay.label(4, 0.0, RING_BOTTOM + 1.2, "vbn")

    # Supply across the top
    lay.label(3, 0.0, lay.track_y("T", "vcc"), "vcc")

    # Ground rails under the degeneration rows, on metals 1 to 3 because each end carries
    # up to 1.5 mA of tail current to the ring
    for top in DEGEN_TOP.values():
        y0, y1 = top - DEGEN_LENGTH - 0.73, top - DEGEN_LENGTH - 0.13
        for level in (1, 2, 3):
            lay.metal(level, -RING_X - 0.5, y0, RING_X + 0.5, y1, "gnd")
        x = -RING_X + 1.0
        while x < RING_X - 1.2:
            lay.via(1, x, y0 + 0.13)
            lay.via(2, x + 0.24, y0 + 0.3)
            x += 0.96

    # Substrate guard ring, strapped on metals 2 and 3 at the sides and bottom where the ground
    # current leaves; the top is left on metal 1 under the supply track
    sides = [(-RING_X - 0.5, RING_BOTTOM - 0.5, -RING_X + 0.5, RING_TOP + 0.5),
             (RING_X - 0.5, RING_BOTTOM - 0.5, RING_X + 0.5, RING_TOP + 0.5),
             (-RING_X - 0.5, RING_BOTTOM - 0.5, RING_X + 0.5, RING_BOTTOM + 0.5),
             (-RING_X - 0.5, RING_TOP - 0.5, RING_X + 0.5, RING_TOP + 0.5)]
    for index, (x0, y0, x1, y1) in enumerate(sides):
        lay.box(ACTIV, x0, y0, x1, y1)
        lay.box(PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
        lay.metal(1, x0, y0, x1, y1, "gnd")
        if index < 3:
            lay.metal(2, x0, y0, x1, y1, "gnd")
            lay.metal(3, x0, y0, x1, y1, "gnd")
    for x in (-RING_X, RING_X):
        y = RING_BOTTOM - 0.3
        while y < RING_TOP + 0.2:
            lay.box(CONT, x - 0.08, y, x + 0.08, y + 0.16)
            y += 0.5
        y = RING_BOTTOM + 1.0
        while y < RING_TOP - 1.0:
            lay.vias(1, x - 0.5, y - 0.2, x + 0.5, y + 0.2)
            lay.vias(2, x - 0.5, y + 0.28, x + 0.5, y + 0.68)
            y += 0.96
    for y in (RING_BOTTOM, RING_TOP):
        x = -RING_X + 0.7
        while x < RING_X - 0.8:
            lay.box(CONT, x, y - 0.08, x + 0.16, y + 0.08)
            x += 0.5
    x = -RING_X + 1.0
    while x < RING_X - 1.0:
        lay.vias(1, x - 0.2, RING_BOTTOM - 0.5, x + 0.2, RING_BOTTOM + 0.5)
        lay.vias(2, x + 0.28, RING_BOTTOM - 0.5, x + 0.68, RING_BOTTOM + 0.5)
        x += 0.96
    lay.label(3, 20.0, RING_BOTTOM, "gnd")


def main():
    parser = argparse.ArgumentParser(description="Write the quadrature divider's GDS")
    parser.add_argument("output", type=Path)
    args = parser.parse_args()

    # Load the kit's PCell library
    sys.path[:0] = [str(PYCELLS), str(PYCELLS / "pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401

    # Place and wire
    lay = Layout()
    build_rows(lay)
    half(lay, flip=False)
    half(lay, flip=True)
    axis(lay)
    lay.finish_trunks()
    lay.finish_tracks()
    print(f"placed {len(list(lay.top.each_inst()))} instances and {len(lay.tracks)} tracks")

    # Check spacing between nets and vias on their metals, then write
    faults = lay.check()
    for fault in faults:
        print(fault)
    if faults:
        sys.exit(f"{len(faults)} layout faults, no GDS written")
    args.output.parent.mkdir(parents=True, exist_ok=True)
    lay.layout.write(str(args.output))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
