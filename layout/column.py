#!/usr/bin/env python3
# Ullvar column slice: 16 bitcells and the spare row's cell, precharge, read mux, write driver and boost.

import os
import sys

import klayout.db as db

# Devices (W, L in um), as in the schematics
PASS_GATE = (0.42, 0.15)
PULL_DOWN = (0.64, 0.15)
PULL_UP = (0.42, 0.20)
PRECHARGE = (0.42, 0.15)
EQUALIZER = (0.42, 0.15)
READ_MUX = (0.84, 0.15)
SELECT_P = (0.42, 0.18)
SELECT_N = (1.26, 0.15)
BUFFER_P = (0.42, 0.18)
BUFFER_N = (0.42, 0.15)
GATE_P = (1.26, 0.18)
GATE_N = (0.42, 0.15)
DRIVER = (1.5, 0.15)
NAND_P = (0.84, 0.15)
NAND_N = (1.26, 0.15)           # BOOST on top, and three fingers on WSEL_B below it
CLAMP_FINGER = (1.0, 0.15)      # eight in parallel make the 8 um clamp
PULSE_P = (1.26, 0.18)
PULSE_N = (0.42, 0.15)
KICK_P = (1.0, 0.18)            # drawn as two fingers, as is KICK_N
KICK_N = (3.0, 0.15)

# Boost capacitors: identical MIM units, kick units first, at one pitch
KICK_UNITS = 3
BALLAST_UNITS = 17
MIM_SIDE = 3.0
MIM_GAP = 1.5                   # capm to capm: 1.34 to a foreign plate plus its 0.14 enclosure
MIM_PITCH = MIM_SIDE + MIM_GAP
assert 1.0 <= MIM_SIDE <= 3.0, "one column of units fits the slice with its plate tabs"
MIM_BOTTOM = 2.1                # 1.5 above the NEG drop at the bottom edge

# word lines from the bottom up, the spare row last, next to the precharge
WORD_LINES = [f"WL{row}" for row in range(16)] + ["SWL"]
ROWS = len(WORD_LINES)

# Bitcell pitch and the rows of its devices
CELL_WIDTH = 5.07
CELL_HEIGHT = 1.36
MIDDLE = CELL_WIDTH / 2
WORD_Y = 0.215                  # pass gates
NODE_Y = 0.43                   # Q contacts
GATE_Y = 0.93                   # inverter gates; NODE_Y + GATE_Y = CELL_HEIGHT for the point symmetry
JOG_Y = 0.58                    # pass-gate width to pull-down width

# Vertical met2 tracks below the array, 0.34 apart around the middle. The outer two carry BL and BLB
# next to the array, the driver gates lower down, and the kick plate, WSEL and WSEL_B at the bottom.
# BOOST comes up from the bottom edge next to VDD, away from the bitline pairs' tracks.
TRACK = {name: MIDDLE + 0.34 * step for name, step in (
    ("bl", -5), ("sbl", -4), ("clamp", -2), ("neg", -1), ("vdd", 0),
    ("boost", 1), ("rsel_n", 2), ("wsel_n", 3), ("sblb", 4), ("blb", 5))}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20), "nsdm": (93, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}


class Pen:
    """Draws rectangles in um into one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, x, y, text):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def place(self, child, x=0.0, y=0.0, mirror=False, turn=False):
        rotation = db.DTrans.M0 if mirror else db.DTrans.R180 if turn else db.DTrans.R0
        self.cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    # contacts and vias

    def licon(self, x, y):
        self.square("licon", x, y, 0.085)

    def mcon(self, x, y, along="x"):
        """mcon on li, with met1 0.06 past it along one axis and 0.03 along the other."""
        self.square("mcon", x, y, 0.085)
        self.square("li", x, y, 0.085)
        wide, narrow = 0.145, 0.115
        if along == "x":
            self.box("met1", x - wide, y - narrow, x + wide, y + narrow)
        else:
            self.box("met1", x - narrow, y - wide, x + narrow, y + wide)

    def via1(self, x, y, along="y"):
        self.square("via1", x, y, 0.075)
        wide, narrow = 0.16, 0.13
        for layer in ("met1", "met2"):
            if along == "y":
                self.box(layer, x - narrow, y - wide, x + narrow, y + wide)
            else:
                self.box(layer, x - wide, y - narrow, x + wide, y + narrow)

    def to_met2(self, x, y):
        """li up to met2 at one spot: mcon and via1 stacked."""
        self.mcon(x, y, along="y")
        self.via1(x, y)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.square("met3", x, y, 0.165)

    def via3(self, x, y):
        self.square("via3", x, y, 0.1)
        self.box("met3", x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        self.square("met4", x, y, 0.165)

    def poly_contact(self, x, y, along="x", li_along="y"):
        """Poly pad with its licon, npc and li; the pad reaches 0.08 past the licon along one axis."""
        self.licon(x, y)
        if along == "x":
            self.box("poly", x - 0.165, y - 0.135, x + 0.165, y + 0.135)
        else:
            self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.square("npc", x, y, 0.185)
        if li_along == "y":
            self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        else:
            self.box("li", x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    def contact_row(self, x1, x2, y):
        """licons across a diffusion from x1 to x2 at y, under one li strip. Returns the li's ends."""
        count = int((x2 - x1 - 0.29) / 0.34 + 1e-9) + 1
        start = (x1 + x2) / 2 - (0.34 * count - 0.17) / 2 + 0.085
        for step in range(count):
            self.licon(start + 0.34 * step, y)
        left, right = start - 0.165, start + 0.34 * (count - 1) + 0.165
        self.box("li", left, y - 0.085, right, y + 0.085)
        return left, right

    def contact_column(self, x, y1, y2):
        """licons along a diffusion from y1 to y2 at x, under one li strip. Returns the li's ends."""
        count = int((y2 - y1 - 0.29) / 0.34 + 1e-9) + 1
        start = (y1 + y2) / 2 - (0.34 * count - 0.17) / 2 + 0.085
        for step in range(count):
            self.licon(x, start + 0.34 * step)
        bottom, top = start - 0.165, start + 0.34 * (count - 1) + 0.165
        self.box("li", x - 0.085, bottom, x + 0.085, top)
        return bottom, top


def rotated(shapes):
    """The bitcell's right half: its left half turned by 180 degrees about the cell centre."""
    return [(layer, CELL_WIDTH - x2, CELL_HEIGHT - y2, CELL_WIDTH - x1, CELL_HEIGHT - y1)
            for layer, x1, y1, x2, y2 in shapes]


def draw_bitcell(pen):
    """Thin 6T cell, point-symmetric. Contacts on the top and bottom edges are shared with the mirrored
    neighbours: BL, VDD (right) and VSS (right) at y = 0, VSS (left), VDD (left) and BLB at the top."""
    h, outer = CELL_HEIGHT, 0.625
    n_narrow = outer + PASS_GATE[0]
    n_wide = outer + PULL_DOWN[0]
    p_left = n_wide + 0.34 + 0.18
    p_right = p_left + PULL_UP[0]
    contact_x = outer + 0.21
    p_contact_x = (p_left + p_right) / 2
    half = [
        # diffusion
        ("diff", outer, -0.145, n_narrow, JOG_Y),
        ("diff", outer, JOG_Y, n_wide, h + 0.145),
        ("diff", p_left, NODE_Y - 0.145, p_right, h + 0.145),
        ("nsdm", 0.0, 0.0, n_wide + 0.165, h),
        ("psdm", p_left - 0.125, 0.0, p_right + 0.125, h),
        # word line gate and its contact on the outer side
        ("poly", 0.185, WORD_Y - 0.075, n_narrow + 0.13, WORD_Y + 0.075),
        ("poly", 0.185, WORD_Y + 0.075, 0.515, 0.585),
        ("licon", 0.265, 0.365, 0.435, 0.535),
        ("npc", 0.165, 0.265, 0.535, 0.635),
        ("li", 0.265, 0.285, 0.435, h / 2 + 0.085),
        ("mcon", 0.265, h / 2 - 0.085, 0.435, h / 2 + 0.085),
        # inverter gate (QB) across the pull-down and pull-up, to its contact in the middle
        ("poly", outer - 0.13, GATE_Y - 0.075, 1.45, GATE_Y + 0.075),
        ("poly", 1.45, GATE_Y - 0.1, MIDDLE, GATE_Y + 0.1),
        ("poly", MIDDLE - 0.165, GATE_Y - 0.135, MIDDLE + 0.165, GATE_Y + 0.135),
        ("licon", MIDDLE - 0.085, GATE_Y - 0.085, MIDDLE + 0.085, GATE_Y + 0.085),
        # diffusion contacts: BL, Q on both devices, VSS, VDD
        ("licon", contact_x - 0.085, -0.085, contact_x + 0.085, 0.085),
        ("licon", contact_x - 0.085, NODE_Y - 0.085, contact_x + 0.085, NODE_Y + 0.085),
        ("licon", contact_x - 0.085, h - 0.085, contact_x + 0.085, h + 0.085),
        ("licon", p_contact_x - 0.085, NODE_Y - 0.085, p_contact_x + 0.085, NODE_Y + 0.085),
        ("licon", p_contact_x - 0.085, h - 0.085, p_contact_x + 0.085, h + 0.085),
        # BL stack
        ("li", contact_x - 0.085, -0.17, contact_x + 0.085, 0.17),
        ("mcon", contact_x - 0.085, -0.085, contact_x + 0.085, 0.085),
        ("met1", contact_x - 0.16, -0.145, contact_x + 0.16, 0.145),
        ("via1", contact_x - 0.075, -0.075, contact_x + 0.075, 0.075),
        ("met2", contact_x - 0.13, 0.0, contact_x + 0.13, h),
        # Q: both drains to the contact of the other inverter's gate
        ("li", contact_x - 0.165, NODE_Y - 0.085, MIDDLE + 0.165, NODE_Y + 0.085),
        # VSS to the edge track
        ("li", 0.085, h - 0.085, contact_x + 0.165, h + 0.085),
        ("mcon", 0.085, h - 0.085, 0.255, h + 0.085),
        ("met1", 0.0, h - 0.145, 0.34, h + 0.145),
        ("via1", 0.095, h - 0.075, 0.245, h + 0.075),
        ("met2", 0.0, 0.0, 0.34, h),
        # VDD to the middle track
        ("li", p_contact_x - 0.165, h - 0.085, MIDDLE + 0.085, h + 0.085),
        ("mcon", MIDDLE - 0.085, h - 0.085, MIDDLE + 0.085, h + 0.085),
        ("met1", MIDDLE - 0.16, h - 0.145, MIDDLE + 0.16, h + 0.145),
        ("via1", MIDDLE - 0.075, h - 0.075, MIDDLE + 0.075, h + 0.075),
    ]
    for shape in half + rotated(half):
        pen.box(*shape)
    pen.box("npc", MIDDLE - 0.185, NODE_Y - 0.185, MIDDLE + 0.185, GATE_Y + 0.185)
    pen.box("nwell", p_left - 0.18, 0.0, CELL_WIDTH - p_left + 0.18, h)
    pen.box("met1", 0.0, h / 2 - 0.115, CELL_WIDTH, h / 2 + 0.115)
    pen.box("met2", MIDDLE - 0.13, 0.0, MIDDLE + 0.13, h)


def draw_tap_row(pen):
    """Substrate and well taps below row 0 (y < 0), with the implants that close the array's edge."""
    w = CELL_WIDTH
    # implants continue the array's columns past its edge, then turn over for the taps
    pen.box("nsdm", 0.0, -0.4, 1.43, 0.0)
    pen.box("nsdm", w - 1.43, -0.4, w, 0.0)
    pen.box("psdm", w - 2.33, -0.4, w - 1.66, 0.0)
    pen.box("psdm", 0.0, -1.06, 1.05, -0.4)
    pen.box("nsdm", 1.05, -1.06, w - 1.05, -0.4)
    pen.box("psdm", w - 1.05, -1.06, w, -0.4)
    pen.box("nwell", 1.605, -1.115, w - 1.605, 0.0)

    y = -0.73
    for x1, x2, strap in ((0.135, 0.925, 0.17), (w - 0.925, w - 0.135, w - 0.17)):
        pen.box("tap", x1, y - 0.205, x2, y + 0.205)
        left, right = pen.contact_row(x1, x2, y)
        pen.box("li", min(left, strap - 0.085), y - 0.085, max(right, strap + 0.085), y + 0.085)
        pen.to_met2(strap, y)
    pen.box("tap", 1.785, y - 0.205, w - 1.785, y + 0.205)
    pen.contact_row(1.785, w - 1.785, y)
    pen.mcon(MIDDLE, y)
    pen.via1(MIDDLE, y, along="x")

    for x1, x2 in ((0.0, 0.34), (0.705, 0.965), (MIDDLE - 0.13, MIDDLE + 0.13), (w - 0.965, w - 0.705), (w - 0.34, w)):
        pen.box("met2", x1, -1.2, x2, 0.0)


def draw_mim_unit(pen):
    """One MIM capacitor: capm on its own met3 plate, via3 array to the NEG met4 above."""
    side = MIM_SIDE
    pen.box("capm", 0.0, 0.0, side, side)
    pen.box("met3", -0.14, -0.14, side + 0.14, side + 0.14)
    count = int((side - 0.3 - 0.2) / 0.4 + 1e-9) + 1
    start = side / 2 - (0.4 * count - 0.2) / 2 + 0.1
    for i in range(count):
        for j in range(count):
            pen.square("via3", start + 0.4 * i, start + 0.4 * j, 0.1)
    edge = start - 0.1 - 0.065
    pen.box("met4", edge, edge, side - edge, side - edge)


# Logic below the array: NMOS on the left, PMOS on the right in one well
N_LEFT = 0.615
P_LEFT = 2.635
WELL_LEFT = P_LEFT - 0.18


class Band:
    """A row of logic with horizontal gates: an NMOS and a PMOS diffusion side by side, contact rows and
    gates alternating upwards from y0. rows gives for each contact row whether the NMOS and the PMOS
    have contacts there; lengths gives the NMOS and PMOS gate length of each gate between two rows. The
    PMOS diffusion starts at row p_from, so the gates below it are NMOS only."""

    def __init__(self, pen, y0, n_width, p_width, rows, lengths, p_from=0):
        self.pen, self.y0 = pen, y0
        self.n = (N_LEFT, N_LEFT + n_width)
        self.p = (P_LEFT, P_LEFT + p_width)
        self.rows, self.gates = [y0 + 0.145], []
        for n_length, p_length in lengths:
            half = max(n_length, p_length) / 2
            self.gates.append(self.rows[-1] + 0.14 + half)
            self.rows.append(self.gates[-1] + half + 0.14)
        self.top = self.rows[-1] + 0.145
        self.lengths = lengths
        pen.box("diff", self.n[0], y0, self.n[1], self.top)
        pen.box("diff", self.p[0], self.rows[p_from] - 0.145, self.p[1], self.top)
        self.li = {}
        for index, (n_contact, p_contact) in enumerate(rows):
            if n_contact:
                self.li["n", index] = pen.contact_row(*self.n, self.rows[index])
            if p_contact:
                self.li["p", index] = pen.contact_row(*self.p, self.rows[index])

    def gate(self, index, left=None, right=None):
        """Poly across both diffusions, NMOS length up to the well, PMOS length beyond."""
        n_length, p_length = self.lengths[index]
        y = self.gates[index]
        left = self.n[0] - 0.13 if left is None else left
        right = self.p[1] + 0.13 if right is None else right
        self.pen.box("poly", left, y - n_length / 2, WELL_LEFT - 0.15, y + n_length / 2)
        self.pen.box("poly", WELL_LEFT - 0.15, y - p_length / 2, right, y + p_length / 2)

    def li_row(self, index, x1, x2):
        """Widen contact row index's li to span x1..x2."""
        y = self.rows[index]
        self.pen.box("li", x1, y - 0.085, x2, y + 0.085)

    def to_vss(self, index):
        """NMOS contact row to the left VSS strap."""
        y = self.rows[index]
        self.li_row(index, 0.085, self.li["n", index][0] + 0.1)
        self.pen.to_met2(0.17, y)

    def to_vdd(self, index, via=True):
        """PMOS contact row to the VDD track in the middle."""
        y = self.rows[index]
        self.li_row(index, MIDDLE - 0.085, self.li["p", index][1])
        if via:
            self.pen.to_met2(MIDDLE, y)

    def join(self, n_index, p_index, x):
        """li from an NMOS contact row to a PMOS contact row, turning at x in the gap."""
        y1, y2 = self.rows[n_index], self.rows[p_index]
        self.li_row(n_index, self.li["n", n_index][0], x + 0.085)
        self.pen.box("li", x - 0.085, min(y1, y2) - 0.085, x + 0.085, max(y1, y2) + 0.085)
        self.li_row(p_index, x - 0.085, self.li["p", p_index][1])


def right_input(pen, y, track, pad, along="x"):
    """Gate contact at x = pad, fed in met1 from a vertical met2 track."""
    assert pad + 0.185 <= CELL_WIDTH - 0.135, "a gate contact leaves the slice: the PMOS is too wide"
    pen.poly_contact(pad, y)
    pen.mcon(pad, y, along=along)
    pen.via1(track, y)
    pen.box("met1", min(track, pad) - 0.145, y - 0.16, max(track, pad) + 0.145, y + 0.16)


def mim_middle(unit):
    return MIM_BOTTOM + unit * MIM_PITCH + MIM_SIDE / 2


def draw_logic(pen):
    """Tap row, kick inverter, pulse inverter, select inverter, WSEL_B buffer, NAND and the two NOR
    gates of the write driver. Returns the heights that the rest of the periphery needs."""
    w = CELL_WIDTH
    heights = {}

    # taps
    y = 0.955
    pen.box("tap", N_LEFT, y - 0.205, N_LEFT + 1.5, y + 0.205)
    right = pen.contact_row(N_LEFT, N_LEFT + 1.5, y)[1]
    pen.box("li", 0.085, y - 0.085, right, y + 0.085)
    pen.to_met2(0.17, y)
    pen.box("tap", P_LEFT, y - 0.205, P_LEFT + 1.5, y + 0.205)
    right = pen.contact_row(P_LEFT, P_LEFT + 1.5, y)[1]
    pen.box("li", MIDDLE - 0.085, y - 0.085, right, y + 0.085)
    pen.to_met2(MIDDLE, y)
    pen.box("psdm", N_LEFT - 0.125, 0.625, N_LEFT + 1.625, 1.285)
    pen.box("nsdm", P_LEFT - 0.125, 0.625, P_LEFT + 1.625, 1.285)

    # kick inverter: KICK in on the left, PLATE out in the middle row to the kick MIMs on the BL track
    # Both devices are split in two fingers, because the NMOS in one would run into the well.
    kick = Band(pen, 1.7, KICK_N[0] / 2, KICK_P[0] / 2, [(1, 1)] * 3, [(KICK_N[1], KICK_P[1])] * 2)
    kick.gate(0, left=0.175)
    kick.gate(1, left=0.175)
    pen.box("poly", 0.175, kick.gates[0], 0.505, kick.gates[1])
    pen.poly_contact(0.34, kick.gates[1])
    kick.li_row(1, kick.li["n", 1][0], kick.li["p", 1][1])
    pen.to_met2(TRACK["bl"], kick.rows[1])
    heights["plate"] = kick.rows[1]
    kick.to_vss(0)
    kick.to_vdd(0)
    # VSS of the top row through met1, which leaves the li on the left free for the input
    pen.mcon(kick.li["n", 2][0] + 0.25, kick.rows[2])
    pen.box("met1", 0.04, kick.rows[2] - 0.115, kick.li["n", 2][0] + 0.395, kick.rows[2] + 0.115)
    pen.via1(0.17, kick.rows[2])
    kick.to_vdd(2)

    # pulse inverter: CLAMP in on the right, KICK out on the left down to the kick inverter
    pulse = Band(pen, kick.top + 0.3, PULSE_N[0], PULSE_P[0], [(1, 1), (1, 1)], [(PULSE_N[1], PULSE_P[1])])
    pad = pulse.p[1] + 0.34
    pulse.gate(0, right=pad + 0.165)
    right_input(pen, pulse.gates[0], TRACK["clamp"], pad)
    pulse.li_row(0, 0.255, pulse.li["p", 0][1])
    pen.box("li", 0.255, kick.gates[1], 0.425, pulse.rows[0])
    pulse.to_vss(1)
    pulse.to_vdd(1, via=False)

    # select inverter: WSEL in on the right, WSEL_N out
    select = Band(pen, pulse.top + 0.4, SELECT_N[0], SELECT_P[0], [(1, 1), (1, 1)], [(SELECT_N[1], SELECT_P[1])])
    between = (pulse.rows[1] + select.rows[0]) / 2
    pen.box("li", MIDDLE - 0.085, pulse.rows[1], MIDDLE + 0.085, between)
    pen.to_met2(MIDDLE, between)
    pad = TRACK["wsel_n"] + 0.42
    select.gate(0, right=pad + 0.165)
    right_input(pen, select.gates[0], TRACK["blb"], pad, along="y")
    select.li_row(0, select.li["n", 0][0], TRACK["wsel_n"] + 0.085)
    pen.to_met2(TRACK["wsel_n"], select.rows[0])
    heights["wsel"] = select.gates[0]
    select.to_vss(1)
    select.to_vdd(1)

    # WSEL_B buffer: WSEL_N in on the right, WSEL_B out above it to the BLB track, which WSEL
    # has left at the select inverter
    buffer = Band(pen, select.top + 0.35, BUFFER_N[0], BUFFER_P[0], [(1, 1), (1, 1)], [(BUFFER_N[1], BUFFER_P[1])])
    pad = buffer.p[1] + 0.34
    buffer.gate(0, right=pad + 0.165)
    right_input(pen, buffer.gates[0], TRACK["wsel_n"], pad)
    buffer.to_vss(0)
    buffer.to_vdd(0)
    buffer.li_row(1, buffer.li["n", 1][0], buffer.li["p", 1][1])
    out_x = buffer.li["p", 1][1] - 0.085
    out_y = buffer.top + 0.2
    pen.box("li", out_x - 0.085, buffer.rows[1], out_x + 0.085, out_y + 0.085)
    pen.box("li", out_x - 0.085, out_y - 0.085, TRACK["blb"] + 0.085, out_y + 0.085)
    pen.to_met2(TRACK["blb"], out_y)
    heights["wsel_b_out"] = out_y

    # NAND: three WSEL_B fingers below (NMOS only), then WSEL_B and BOOST across both devices as
    # a plain NAND2. NMOS rows VSS, MID, VSS, MID, CLAMP; PMOS rows VDD, CLAMP, VDD from the third.
    nand = Band(pen, buffer.top + 0.4, NAND_N[0], NAND_P[0], [(1, 0), (1, 0), (1, 1), (1, 1), (1, 1)],
                [(NAND_N[1], NAND_P[1])] * 4, p_from=2)
    nand.to_vss(0)
    nand.to_vss(2)
    nand.to_vdd(2)
    for index in (0, 1):
        y = nand.gates[index]
        pen.box("poly", 0.175, y - NAND_N[1] / 2, nand.n[1] + 0.13, y + NAND_N[1] / 2)
    pad = nand.p[1] + 0.34
    nand.gate(2, left=0.175, right=pad + 0.165)
    pen.box("poly", 0.175, nand.gates[0], 0.505, nand.gates[2])
    right_input(pen, nand.gates[2], TRACK["blb"], pad)
    heights["wsel_b"] = nand.gates[2]
    # the two MID rows through met1, over the VSS row between them
    for index in (1, 3):
        pen.mcon(0.9, nand.rows[index], along="y")
    pen.box("met1", 0.785, nand.rows[1] - 0.145, 1.015, nand.rows[3] + 0.145)
    boost_pad = pad + 0.485
    nand.gate(3, right=boost_pad + 0.165)
    pen.poly_contact(boost_pad, nand.gates[3])
    pen.box("npc", pad - 0.185, nand.gates[2] - 0.185, boost_pad + 0.185, nand.gates[3] + 0.185)
    boost_y = nand.top + 0.305
    pen.box("li", boost_pad - 0.085, nand.gates[3], boost_pad + 0.085, boost_y + 0.085)
    pen.mcon(boost_pad, boost_y)
    pen.via1(TRACK["boost"], boost_y)
    # The strip stays inside the slice, because the neighbouring column takes the other BOOST line.
    pen.box("met1", TRACK["boost"], boost_y - 0.115, boost_pad, boost_y + 0.115)
    heights["boost"] = boost_y
    nand.join(4, 3, MIDDLE - 0.4)
    pen.to_met2(TRACK["clamp"], nand.rows[4])
    nand.to_vdd(4)

    # NOR gates: WSEL_N and the data in on the right, the driver gate out
    # the BLGATE via on the BL track must clear the via of the last kick plate
    middle_row = 0.145 + 0.28 + max(GATE_N[1], GATE_P[1])
    y0 = max(boost_y + 0.395, mim_middle(KICK_UNITS - 1) + 0.485 - middle_row)
    nors = []
    for data in ("WD", "WD_N"):
        nor = Band(pen, y0, GATE_N[0], GATE_P[0], [(1, 1), (1, 0), (1, 1)], [(GATE_N[1], GATE_P[1])] * 2)
        nor.to_vss(0)
        nor.to_vss(2)
        nor.to_vdd(0)
        pad = nor.p[1] + 0.34
        nor.gate(0, right=pad + 0.165)
        right_input(pen, nor.gates[0], TRACK["wsel_n"], pad)
        data_pad = pad + 0.45
        assert data_pad + 0.185 <= CELL_WIDTH - 0.135, "the data contact leaves the slice: the NOR PMOS is too wide"
        nor.gate(1, right=data_pad + 0.165)
        pen.poly_contact(data_pad, nor.gates[1])
        pen.box("npc", pad - 0.185, nor.gates[0] - 0.185, data_pad + 0.185, nor.gates[1] + 0.185)
        pen.mcon(data_pad, nor.gates[1], along="y")
        pen.box("met1", data_pad - 0.115, nor.gates[1] - 0.145, w, nor.gates[1] + 0.145)
        heights[data] = nor.gates[1]
        nor.join(1, 2, MIDDLE - 0.4)
        nors.append(nor)
        y0 = nor.top + 0.35
    bl_nor, blb_nor = nors
    bands = [kick, pulse, select, buffer, nand, bl_nor, blb_nor]
    pen.to_met2(TRACK["bl"], bl_nor.rows[1])
    heights["blgate"] = bl_nor.rows[1]
    blb_nor.li_row(2, blb_nor.li["p", 2][0], TRACK["blb"] + 0.085)
    pen.to_met2(TRACK["blb"], blb_nor.rows[2])
    heights["bbgate"] = blb_nor.rows[2]
    heights["wsel_n"] = blb_nor.gates[0]

    top = blb_nor.top
    pen.box("nsdm", N_LEFT - 0.125, kick.y0 - 0.125, N_LEFT + 1.625, top + 0.125)
    for band, above in zip(bands, bands[1:] + [None]):
        pen.box("psdm", P_LEFT - 0.125, band.y0 - 0.125, band.p[1] + 0.125, (above.y0 if above else band.top + 0.25) - 0.125)
    pen.box("nwell", WELL_LEFT, 0.57, w, top + 0.18)
    heights["top"] = top
    heights["pulse"] = pulse.gates[0]
    return heights


def draw_clamp(pen, yc):
    """NEG clamp as eight vertical fingers across the slice, NEG and VSS columns alternating from NEG in
    the middle. VSS columns join below the diffusion and go to the edge straps, NEG columns join above it,
    and the gates join in a poly bar above that. Returns the height of the gate contact."""
    w = CELL_WIDTH
    height = CLAMP_FINGER[0]
    columns = [MIDDLE + 0.43 * step for step in range(-4, 5)]
    gates = [x + 0.215 for x in columns[:-1]]
    pen.box("diff", columns[0] - 0.145, yc, columns[-1] + 0.145, yc + height)
    pen.box("nsdm", columns[0] - 0.27, yc - 0.125, columns[-1] + 0.27, yc + height + 0.125)
    bar = yc + height + 0.65
    for x in gates:
        pen.box("poly", x - 0.075, yc - 0.13, x + 0.075, bar)
    pen.box("poly", gates[0] - 0.075, bar - 0.075, gates[-1] + 0.075, bar + 0.075)
    contact = bar + 0.21
    pen.poly_contact(TRACK["clamp"], contact)
    pen.to_met2(TRACK["clamp"], contact)

    vss_y, neg_y = yc - 0.4, yc + height + 0.3
    for step, x in enumerate(columns):
        bottom, top = pen.contact_column(x, yc, yc + height)
        if step % 2:
            pen.box("li", x - 0.085, vss_y, x + 0.085, bottom)
        else:
            pen.box("li", x - 0.085, top, x + 0.085, neg_y)
    pen.box("li", 0.085, vss_y - 0.085, w - 0.085, vss_y + 0.085)
    for strap in (0.17, w - 0.17):
        pen.to_met2(strap, vss_y)
    pen.box("li", columns[0] - 0.085, neg_y - 0.085, columns[-1] + 0.085, neg_y + 0.085)
    pen.to_met2(TRACK["neg"], neg_y)
    return contact


def draw_driver(pen, ys):
    """Write drivers, vertical gates: BL, driver, NEG on each side."""
    w = CELL_WIDTH
    bl, driver, neg = 0.835, 1.05, 1.265
    half = [
        ("diff", bl - 0.145, ys, 1.39, ys + DRIVER[0]),
        ("poly", driver - 0.075, ys - 0.685, driver + 0.075, ys + DRIVER[0] + 0.13),
    ]
    for layer, x1, y1, x2, y2 in half:
        pen.box(layer, x1, y1, x2, y2)
        pen.box(layer, w - x2, y1, w - x1, y2)
    pen.box("nsdm", bl - 0.27, ys - 0.125, w - bl + 0.27, ys + DRIVER[0] + 0.125)
    for x in (bl, neg, w - neg, w - bl):
        pen.contact_column(x, ys, ys + DRIVER[0])

    # gate contacts below the diffusion
    for x, track in ((driver, TRACK["bl"]), (w - driver, TRACK["blb"])):
        y = ys - 0.55
        pen.poly_contact(x, y)
        pen.mcon(x, y)
        pen.via1(track, y)
        pen.box("met1", min(x, track) - 0.145, y - 0.16, max(x, track) + 0.145, y + 0.16)

    # NEG: both driver sources joined, down to its track
    y = ys + 1.285
    pen.box("li", neg - 0.085, y - 0.085, w - neg + 0.085, y + 0.085)
    pen.mcon(TRACK["neg"], y)
    pen.via1(TRACK["neg"], y)

    # BL and BLB from their tracks
    for x in (bl, w - bl):
        pen.to_met2(x, ys + 1.2)


def draw_mux(pen, yr, top):
    """Read mux PMOS pair, vertical gates: BL, RSEL_N, SBL and its mirror image."""
    w = CELL_WIDTH
    for x1, x2 in ((0.69, 1.41), (w - 1.41, w - 0.69)):
        pen.box("diff", x1, yr, x2, yr + READ_MUX[0])
    for x in (1.05, w - 1.05):
        pen.box("poly", x - 0.075, yr - 0.28, x + 0.075, yr + READ_MUX[0] + 0.13)
    pen.box("poly", 0.975, yr - 0.28, w - 0.975, yr - 0.13)
    y = yr - 0.415
    pen.poly_contact(TRACK["rsel_n"], y)
    pen.to_met2(TRACK["rsel_n"], y)
    for x in (0.835, 1.265, w - 1.265, w - 0.835):
        pen.contact_column(x, yr, yr + READ_MUX[0])
        pen.to_met2(x, yr + READ_MUX[0] / 2)
    for x, track in ((1.265, TRACK["sbl"]), (w - 1.265, TRACK["sblb"])):
        pen.box("met2", track - 0.07, 0.0, track + 0.07, yr + READ_MUX[0] / 2)
    pen.box("psdm", 0.565, yr - 0.125, w - 0.565, yr + READ_MUX[0] + 0.125)
    pen.box("nwell", 0.51, yr - 0.18, w - 0.51, top)


def draw_precharge(pen, y0):
    """Precharge pair and equalizer above the array, gates joined by one poly bar to PRE_N."""
    w = CELL_WIDTH
    y1 = y0 + 0.83
    pen.box("diff", MIDDLE - 0.36, y0, MIDDLE + 0.36, y0 + EQUALIZER[0])
    pen.box("diff", MIDDLE - 0.575, y1, MIDDLE + 0.575, y1 + PRECHARGE[0])
    pen.box("poly", MIDDLE - 0.075, y0 - 0.13, MIDDLE + 0.075, y0 + 0.7)
    for x in (MIDDLE - 0.215, MIDDLE + 0.215):
        pen.box("poly", x - 0.075, y0 + 0.55, x + 0.075, y1 + PRECHARGE[0] + 0.13)
    pad = MIDDLE + 0.915
    pen.box("poly", MIDDLE - 0.29, y0 + 0.55, pad, y0 + 0.7)
    pen.poly_contact(pad, y0 + 0.625)
    pen.mcon(pad, y0 + 0.625)
    pen.box("met1", 0.0, y0 + 0.51, w, y0 + 0.74)

    y = y0 + 0.21
    for sign in (-1, 1):
        low = MIDDLE + sign * 0.215
        high = MIDDLE + sign * 0.43
        pen.licon(low, y)
        pen.box("li", low - 0.085, y - 0.165, low + 0.085, y + 0.165)
        pen.contact_column(high, y1, y1 + PRECHARGE[0])
        pen.box("li", min(low, high) - 0.085, y - 0.085, max(low, high) + 0.085, y + 0.165)
        pen.box("li", high - 0.085, y - 0.085, high + 0.085, y1 + 0.2)
        track = 0.835 if sign < 0 else w - 0.835
        pen.mcon(high - sign * 0.085, y)
        pen.via1(track, y, along="x")
        pen.box("met1", min(track, low), y - 0.115, max(track, low), y + 0.115)
        pen.box("met2", track - 0.13, y0 - 1.25, track + 0.13, y + 0.16)
    pen.contact_column(MIDDLE, y1, y1 + PRECHARGE[0])
    pen.to_met2(MIDDLE, y1 + PRECHARGE[0] / 2)
    pen.box("met2", MIDDLE - 0.13, y0 - 1.25, MIDDLE + 0.13, y1 + PRECHARGE[0] / 2 + 0.16)
    pen.box("psdm", MIDDLE - 0.7, y0 - 0.125, MIDDLE + 0.7, y1 + PRECHARGE[0] + 0.125)
    pen.box("nwell", 1.605, y0 - 1.25, w - 1.605, y1 + PRECHARGE[0] + 0.18)
    return y0 + 0.625


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("column")
    bitcell = layout.create_cell("bitcell")
    tap_row = layout.create_cell("tap_row")
    mim_unit = layout.create_cell("mim_unit")
    draw_bitcell(Pen(layout, bitcell))
    draw_tap_row(Pen(layout, tap_row))
    draw_mim_unit(Pen(layout, mim_unit))
    pen = Pen(layout, top)
    w = CELL_WIDTH

    heights = draw_logic(pen)
    clamp_y = heights["top"] + 0.75
    clamp_gate = draw_clamp(pen, clamp_y)
    driver_y = clamp_y + CLAMP_FINGER[0] + 1.65
    mux_y = driver_y + DRIVER[0] + 0.8
    array_bottom = mux_y + 2.45
    array_top = array_bottom + ROWS * CELL_HEIGHT
    draw_driver(pen, driver_y)
    draw_mux(pen, mux_y, array_bottom - 1.115)

    for row in range(ROWS):
        if row % 2:
            pen.place(bitcell, 0.0, array_bottom + (row + 1) * CELL_HEIGHT, mirror=True)
        else:
            pen.place(bitcell, 0.0, array_bottom + row * CELL_HEIGHT)
    pen.place(tap_row, 0.0, array_bottom)
    # The top tap row must face the last row's upper edge. A mirrored row shows the cell's lower
    # edge there, and an unmirrored one its upper edge, which is the lower edge turned by 180 degrees.
    if ROWS % 2:
        pen.place(tap_row, w, array_top, turn=True)
    else:
        pen.place(tap_row, 0.0, array_top, mirror=True)
    pre_n_y = draw_precharge(pen, array_top + 1.25)
    mim_top = MIM_BOTTOM + (KICK_UNITS + BALLAST_UNITS - 1) * MIM_PITCH + MIM_SIDE
    top = round(max(mim_top + 0.14, pre_n_y + 1.3) + 0.3, 2)

    # tracks below the array
    pen.box("met2", 0.705, driver_y + 1.04, 0.965, array_bottom - 1.2)
    pen.box("met2", w - 0.965, driver_y + 1.04, w - 0.705, array_bottom - 1.2)
    pen.box("met2", MIDDLE - 0.07, 0.955, MIDDLE + 0.07, array_bottom - 1.2)
    pen.box("met2", TRACK["bl"] - 0.07, heights["plate"], TRACK["bl"] + 0.07, mim_middle(KICK_UNITS - 1))
    pen.box("met2", TRACK["bl"] - 0.07, heights["blgate"], TRACK["bl"] + 0.07, driver_y - 0.55)
    pen.box("met2", TRACK["blb"] - 0.07, 0.0, TRACK["blb"] + 0.07, heights["wsel"])
    pen.box("met2", TRACK["blb"] - 0.07, heights["bbgate"], TRACK["blb"] + 0.07, driver_y - 0.55)
    pen.box("met2", TRACK["wsel_n"] - 0.07, heights["wsel"] - 0.23, TRACK["wsel_n"] + 0.07, heights["wsel_n"])
    pen.box("met2", TRACK["clamp"] - 0.07, heights["pulse"], TRACK["clamp"] + 0.07, clamp_gate)
    pen.box("met2", TRACK["blb"] - 0.07, heights["wsel_b_out"], TRACK["blb"] + 0.07, heights["wsel_b"])
    pen.box("met2", TRACK["rsel_n"] - 0.07, 0.0, TRACK["rsel_n"] + 0.07, mux_y - 0.45)
    pen.box("met2", TRACK["boost"] - 0.07, 0.0, TRACK["boost"] + 0.07, heights["boost"])
    pen.box("met2", TRACK["neg"] - 0.07, 0.35, TRACK["neg"] + 0.07, driver_y + 1.285)
    for x1, x2 in ((0.0, 0.34), (w - 0.34, w)):
        pen.box("met2", x1, 0.0, x2, array_bottom - 1.2)
        pen.box("met2", x1, array_top + 1.2, x2, top)

    # boost capacitors over the array, NEG on met4 down to the bottom edge
    mim_x = MIDDLE - MIM_SIDE / 2
    for unit in range(KICK_UNITS + BALLAST_UNITS):
        middle = mim_middle(unit)
        pen.place(mim_unit, mim_x, middle - MIM_SIDE / 2)
        # A kick plate keeps 0.6 from the edge, so that it stays 1.2 from the mirrored column's.
        # The ballast plates reach both edges for their VSS vias and merge with the neighbours'.
        if unit < KICK_UNITS:
            pen.box("met3", 0.615, middle - 0.25, mim_x, middle + 0.25)
            pen.via2(0.78, middle)
        else:
            pen.box("met3", 0.0, middle - 0.25, mim_x, middle + 0.25)
            pen.box("met3", mim_x + MIM_SIDE, middle - 0.25, w, middle + 0.25)
            pen.via2(0.17, middle)
            pen.via2(w - 0.17, middle)
    pen.box("met4", mim_x - 0.015, 0.1, mim_x + MIM_SIDE + 0.015, mim_top - 0.15)
    pen.box("met3", 1.9, 0.1, 2.8, 0.6)
    pen.via2(TRACK["neg"], 0.35)
    pen.via3(2.6, 0.35)

    # VSS straps joined at the top
    pen.box("met1", 0.0, top - 0.26, w, top)
    pen.via1(0.17, top - 0.13, along="x")
    pen.via1(w - 0.17, top - 0.13, along="x")

    # pins
    for row, name in enumerate(WORD_LINES):
        pen.label("met1", 0.1, array_bottom + row * CELL_HEIGHT + CELL_HEIGHT / 2, name)
    pen.label("met1", 0.1, pre_n_y, "PRE_N")
    pen.label("met1", w - 0.1, heights["WD"], "WD")
    pen.label("met1", w - 0.1, heights["WD_N"], "WD_N")
    pen.label("met2", TRACK["rsel_n"], 0.1, "RSEL_N")
    pen.label("met2", TRACK["boost"], 0.1, "BOOST")
    pen.label("met2", TRACK["blb"], 0.1, "WSEL")
    pen.label("met2", TRACK["sbl"], 0.1, "SBL")
    pen.label("met2", TRACK["sblb"], 0.1, "SBLB")
    pen.label("met2", 0.835, array_bottom + 3.0, "BL")
    pen.label("met2", w - 0.835, array_bottom + 3.0, "BLB")
    pen.label("met4", MIDDLE, 0.35, "NEG")
    pen.label("met2", MIDDLE, array_bottom + 3.0, "VDD")
    pen.label("met2", 0.17, array_bottom + 3.0, "VSS")

    os.makedirs(os.path.dirname(path), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/column.gds")
