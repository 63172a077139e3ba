#!/usr/bin/env python3
"""Draw corbit_core with gdstk: python3 layout/corbit_core.py build/gds/corbit_core.gds"""

import math
import os
import sys
from pathlib import Path

import gdstk

import checks

GRID = 0.005

# GDS layer and datatype, from the kit's Magic GDS style
LAYER = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "polyres": (66, 13),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "boundary": (235, 4),
}

# text layer of each conducting layer, for port labels
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut spacing, enclosure below, enclosure above
# Enclosures are the larger of each rule's two values on every side, so that
# the "two adjacent edges" rules hold whichever way a cut array is turned.
CUT = {
    "licon": (0.17, 0.17, 0.08, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.09),
}
STACK = ["li", "met1", "met2", "met3", "met4"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3"}


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    """Axis-aligned box on a named layer, corners snapped to the 5 nm grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
    return (x0, y0, x1, y1)


def label(cell, layer, text, x, y):
    number, texttype = LABEL[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=texttype))


def cuts(cell, kind, x0, y0, x1, y1):
    """Fill a box with as many cuts as fit, centred; the box is the cut area, not the metal."""
    size, space, _, _ = CUT[kind]
    count_x = max(1, int((x1 - x0 - size) // (size + space) + 1 + 1e-9))
    count_y = max(1, int((y1 - y0 - size) // (size + space) + 1 + 1e-9))
    pitch = size + space
    # snap the array's corner once, so that every space is exactly the pitch
    start_x = GRID * math.ceil(((x0 + x1) / 2 - ((count_x - 1) * pitch + size) / 2) / GRID - 1e-6)
    start_y = GRID * math.ceil(((y0 + y1) / 2 - ((count_y - 1) * pitch + size) / 2) / GRID - 1e-6)
    for i in range(count_x):
        for j in range(count_y):
            left = snap(start_x + i * pitch)
            bottom = snap(start_y + j * pitch)
            rect(cell, kind, left, bottom, left + size, bottom + size)


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Join two metal layers over a box, with every layer between them drawn over the box.

    The box must be at least one cut plus both enclosures on each side.
    """
    lower, upper = STACK.index(bottom), STACK.index(top)
    for index in range(lower, upper + 1):
        rect(cell, STACK[index], x0, y0, x1, y1)
    for index in range(lower, upper):
        kind = CUT_ABOVE[STACK[index]]
        size, _, below, above = CUT[kind]
        margin = max(below, above)
        cuts(cell, kind, x0 + margin, y0 + margin, x1 - margin, y1 - margin)


# MOS blocks

# contacted source or drain strip between two gates
STRIP = 0.29
# edge of a pfet's diffusion to its poly contacts, set by psdm around the
# diffusion (0.125) and psdm to a poly contact (0.11)
GATE_CONTACT = 0.235
# diffusion to diffusion across a shared gate bar
BAR_GAP = 2 * GATE_CONTACT + 0.17
# tap rings
RING = 0.5
RING_TO_DIFF = 0.34
IMPLANT = 0.125


def via(cell, x0, y0, x1, y1):
    via_stack(cell, "met1", "met2", x0, y0, x1, y1)
    return (x0, y0, x1, y1)


def strip(cell, x0, y0, x1, y1, metal=True):
    """Contacts on a source or drain strip of diffusion, with li and met1 along it."""
    middle = (x0 + x1) / 2
    cuts(cell, "licon", x0, y0 + 0.08, x1, y1 - 0.08)
    rect(cell, "li", middle - 0.085, y0, middle + 0.085, y1)
    if metal:
        cuts(cell, "mcon", middle - 0.085, y0 + 0.06, middle + 0.085, y1 - 0.06)
        rect(cell, "met1", x0, y0, x1, y1)


def gate_bar(cell, x0, x1, y, metal=None):
    """Poly bar along x with its contact row from y to y + 0.17, strapped in li and in met1 over metal=(x0, x1)."""
    rect(cell, "poly", x0, y - 0.05, x1, y + 0.22)
    rect(cell, "npc", x0, y - 0.1, x1, y + 0.27)
    cuts(cell, "licon", x0 + 0.1, y, x1 - 0.1, y + 0.17)
    rect(cell, "li", x0 + 0.02, y, x1 - 0.02, y + 0.17)
    if metal:
        mx0, mx1 = metal
        cuts(cell, "mcon", max(mx0, x0) + 0.06, y, min(mx1, x1) - 0.06, y + 0.17)
        rect(cell, "met1", mx0, y - 0.03, mx1, y + 0.2)


def tap_strip(cell, kind, x0, y0, x1, y1, contacts):
    """A straight tap with li over it, its implant IMPLANT past every edge (nsd.5a, psd.5a,
    whether or not an end butts a ring), and a row of licon cuts in the box contacts."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "li", x0, y0, x1, y1)
    rect(cell, "nsdm" if kind == "n" else "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    cuts(cell, "licon", *contacts)


def ring(cell, kind, x0, y0, x1, y1, metal=(), width=RING):
    """Tap ring whose outer edge is the box, with li all round and met1 on the named sides."""
    implant = "nsdm" if kind == "n" else "psdm"
    sides = {
        "bottom": (x0, y0, x1, y0 + width),
        "top": (x0, y1 - width, x1, y1),
        "left": (x0, y0, x0 + width, y1),
        "right": (x1 - width, y0, x1, y1),
    }
    for side, (sx0, sy0, sx1, sy1) in sides.items():
        rect(cell, "tap", sx0, sy0, sx1, sy1)
        rect(cell, "li", sx0, sy0, sx1, sy1)
        if side in metal:
            rect(cell, "met1", sx0, sy0, sx1, sy1)
    rect(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + width + IMPLANT)
    rect(cell, implant, x0 - IMPLANT, y1 - width - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    rect(cell, implant, x0 - IMPLANT, y0 - IMPLANT, x0 + width + IMPLANT, y1 + IMPLANT)
    rect(cell, implant, x1 - width - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)

    # cuts on the centre line, the corners left to the horizontal sides
    inset = (width - 0.17) / 2
    rows = {
        "bottom": (x0 + inset, y0 + inset, x1 - inset, y0 + width - inset),
        "top": (x0 + inset, y1 - width + inset, x1 - inset, y1 - inset),
        "left": (x0 + inset, y0 + width + 0.2, x0 + width - inset, y1 - width - 0.2),
        "right": (x1 - width + inset, y0 + width + 0.2, x1 - inset, y1 - width - 0.2),
    }
    for side, box in rows.items():
        cuts(cell, "licon", *box)
        if side in metal:
            cuts(cell, "mcon", *box)


def segment(cell, kind, x, y, width, items):
    """One stretch of diffusion: items alternate strip nets and gate lengths, left to right.

    Returns the strips as (net, x0, x1), the gates as (x0, x1) and the right edge.
    """
    strips, gates = [], []
    left = x
    for item in items:
        if isinstance(item, str):
            strip(cell, x, y, x + STRIP, y + width)
            strips.append((item, x, x + STRIP))
            x += STRIP
        else:
            gates.append((x, x + item))
            x += item
    rect(cell, "diff", left, y, x, y + width)
    implant = "psdm" if kind == "p" else "nsdm"
    rect(cell, implant, left - IMPLANT, y - IMPLANT, x + IMPLANT, y + width + IMPLANT)
    return strips, gates, x


def pad(cell, pads, net, x0, y0, x1, y1, landing=None):
    """Met2 landing pad, with vias down to met1 over the landing box if given."""
    rect(cell, "met2", x0, y0, x1, y1)
    if landing:
        lx0, ly0, lx1, ly1 = landing
        via(cell, max(x0, lx0), max(y0, ly0), min(x1, lx1), min(y1, ly1))
    pads.setdefault(net, []).append((x0, y0, x1, y1))


class Wiring:
    """Met2 tracks and met1 trunks by net: a via goes wherever a trunk crosses a track of
    its own net, and an mcon wherever it crosses a gate bar of its own net."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks, self.trunks, self.bars = [], [], []

    def track(self, net, x0, x1, y0, y1):
        rect(self.cell, "met2", x0, y0, x1, y1)
        self.tracks.append((net, min(x0, x1), max(x0, x1), y0, y1))

    def trunk(self, net, x, y0, y1, width=0.4):
        rect(self.cell, "met1", x - width / 2, y0, x + width / 2, y1)
        self.trunks.append((net, x - width / 2, x + width / 2, min(y0, y1), max(y0, y1)))

    def bar(self, net, x0, x1, y):
        """A gate bar's li contact row from y to y + 0.17."""
        self.bars.append((net, x0, x1, y))

    def tie(self, strips, net, y0, y1):
        """Vias from every strip of a net up to a track over it."""
        for name, sx0, sx1 in strips:
            if name == net:
                via(self.cell, sx0 - 0.015, y0, sx1 + 0.015, y1)

    def finish(self):
        for net, tx0, tx1, ty0, ty1 in self.trunks:
            for name, x0, x1, y0, y1 in self.tracks:
                if name == net and x0 <= tx0 and tx1 <= x1 and ty0 <= y0 and y1 <= ty1:
                    via(self.cell, tx0, y0, tx1, y1)
            for name, x0, x1, y in self.bars:
                if name == net and x0 <= tx0 and tx1 <= x1 and ty0 <= y and y + 0.17 <= ty1:
                    cuts(self.cell, "mcon", tx0 + 0.03, y, tx1 - 0.03, y + 0.17)


def draw_powerdown(library):
    """PD inverter making pdb, the pgate pull-up and the VREF clamp."""
    cell = gdstk.Cell("corbit_core_powerdown")
    library.add(cell)
    pads = {}
    width, height = 7.6, 8.4
    rect(cell, "boundary", 0, 0, width, height)

    # substrate ring
    ring(cell, "p", 0.45, 0.45, width - 0.45, height - 0.45, metal=("bottom",))

    # xpdn and xcvr share the VSS strip and a PD bar on top
    yn = 1.29
    bar_n = yn + 0.42 + GATE_CONTACT
    strips, gates, _ = segment(cell, "n", 2.52, yn, 0.42, ["pdb", 0.15, "VSS", 1.0, "vref"])
    (_, *n_pdb), (_, *n_vss), (_, *n_vref) = strips
    for gx0, gx1 in gates:
        rect(cell, "poly", gx0, yn - 0.13, gx1, bar_n + 0.22)
    gate_bar(cell, gates[0][0] - 0.09, gates[1][1], bar_n, metal=(n_pdb[1] + 0.155, gates[1][1] - 0.04))
    rect(cell, "li", n_vss[0] + 0.06, 0.95, n_vss[1] - 0.06, yn)

    # n-well, ntap ring and the pfets xpdp and xcpg, gates contacted on top
    ring_bottom = 2.35
    yp = ring_bottom + RING + RING_TO_DIFF
    rect(cell, "nwell", 1.5, ring_bottom - 0.18, width - 1.5, 6.48)
    ring(cell, "n", 1.68, ring_bottom, width - 1.68, 6.3, metal=("top",))
    bar_p = yp + 0.84 + GATE_CONTACT
    strips, gates, _ = segment(cell, "p", 2.52, yp, 0.84, ["pdb", 0.15, "VDD"])
    (_, *p_pdb), (_, *p_vdd) = strips
    (gx0, gx1), = gates
    rect(cell, "poly", gx0, yp - 0.13, gx1, bar_p + 0.22)
    gate_bar(cell, gx0 - 0.09, 3.85, bar_p, metal=(p_pdb[1] + 0.155, 3.81))
    rect(cell, "li", p_vdd[0] + 0.06, ring_bottom + RING, p_vdd[1] - 0.06, yp)

    bar_c = yp + 2.0 + GATE_CONTACT
    strips, gates, _ = segment(cell, "p", 4.0, yp, 2.0, ["VDD", 0.5, "pgate"])
    (_, *c_vdd), (_, *c_pgate) = strips
    (gx0, gx1), = gates
    rect(cell, "poly", gx0, yp - 0.13, gx1, bar_c + 0.22)
    gate_bar(cell, gx0, gx1, bar_c, metal=(gx0 + 0.04, gx1 - 0.04))
    rect(cell, "li", c_vdd[0] + 0.06, ring_bottom + RING, c_vdd[1] - 0.06, yp)

    # pdb: both drains up the left, then over to the xcpg gate
    rect(cell, "met1", n_pdb[0], yn, n_pdb[1], bar_c + 0.2)
    rect(cell, "met1", n_pdb[0], bar_c - 0.03, gx1 - 0.04, bar_c + 0.2)

    # PD between the islands
    rect(cell, "met1", 3.45, bar_n - 0.03, 3.75, bar_p + 0.2)

    # vref round the right of the n-well
    rect(cell, "met1", n_vref[0], yn, 6.6, yn + 0.42)
    rect(cell, "met1", 6.3, yn + 0.01, 6.6, 4.4)

    # pads
    pad(cell, pads, "PD", 3.0, 3.6, 4.2, 4.8, landing=(3.45, 3.6, 3.75, 4.4))
    pad(cell, pads, "pgate", 4.5, 3.6, 5.7, 4.8, landing=(c_pgate[0] - 0.015, 3.6, c_pgate[1] + 0.015, 4.8))
    pad(cell, pads, "vref", 6.0, 3.6, 7.2, 4.8, landing=(6.3, 3.6, 6.6, 4.4))
    for x0 in (0.3, 4.3):
        pad(cell, pads, "VDD", x0, height - 3.3, x0 + 3.0, height - 0.3, landing=(1.68, 5.8, width - 1.68, 6.3))
        pad(cell, pads, "VSS", x0, 0.3, x0 + 3.0, 3.3, landing=(0.45, 0.45, width - 0.45, 0.95))
    return cell, pads


# Mirror pairs of each row: three devices, three pairs a row each, on one of the
# triples (0, 4, 8), (1, 5, 6) and (2, 3, 7). The six rows give each device each
# triple twice, so PM0, PM1 and PM2 hold every place equally often and share their
# first and second moments in x and in y.
TRIPLES = [(0, 4, 8), (1, 5, 6), (2, 3, 7)]
MIRROR_ROWS = [dict(zip(("va", "vb", "vref"), (TRIPLES[a], TRIPLES[b], TRIPLES[c])))
               for a, b, c in ((0, 1, 2), (1, 2, 0), (2, 0, 1), (2, 1, 0), (0, 2, 1), (1, 0, 2))]
MIRROR_DEVICES = {"va": "PM0", "vb": "PM1", "vref": "PM2"}


def draw_mirrors(library):
    """PM0 to PM2 in six rows of 8.335 um fingers, with PM3 beside the four middle rows."""
    cell = gdstk.Cell("corbit_core_mirrors")
    library.add(cell)
    pads = {}

    # 36 fingers of 8.335 make 300.06 um, within LVS's 1 % of the schematic's 300
    finger, length = 8.335, 6.0
    pitch = length + STRIP
    pairs = 9
    columns = 2 * pairs + 2
    sense_rows = (1, 2, 3, 4)
    sense_finger = 7.5

    # Every p-diffusion must lie within 15 um of an n-tap, so ntap strips run
    # across the gaps above rows 1 and 3, and the poly stops at them: rows 0
    # and 1, rows 2 and 3 and rows 4 and 5 each have their own stripes and pgate bar.
    tap_gap = 0.34 + RING + 0.19 + 0.17 + GATE_CONTACT
    x0, y0 = 3.4, 3.3
    row_y = [y0]
    for gap in (BAR_GAP, tap_gap, BAR_GAP, tap_gap, BAR_GAP):
        row_y.append(row_y[-1] + finger + gap)
    top = row_y[-1] + finger
    taps = [row_y[1] + finger + 0.34, row_y[3] + finger + 0.34]

    # PM3 is an island of its own after each middle row, shorter than the row
    island_x = x0 + columns * pitch + STRIP + 0.27
    sense_gate = island_x + STRIP
    sense_strip = sense_gate + length
    column_x = sense_strip + 1.4
    ring_right = column_x + 3.9
    width = ring_right + RING + 0.18 + 1.5
    height = top + 2.88
    rect(cell, "boundary", 0, 0, width, height)

    def strip_x(index):
        return x0 + index * pitch

    def gate_x(index):
        return x0 + index * pitch + STRIP

    # wells, rings and the ntap strips
    ring(cell, "p", 0.45, 0.45, width - 0.45, height - 0.45, metal=("bottom", "top"))
    rect(cell, "nwell", 1.5, 1.5, width - 1.5, height - 1.5)
    ring_top = top + 0.7
    ring(cell, "n", 1.68, 1.68, ring_right + RING, ring_top + RING, metal=("bottom", "top", "left", "right"))
    for ty in taps:
        tap_strip(cell, "n", 1.68, ty, ring_right + RING, ty + RING,
                  (2.18 + 0.2, ty + 0.165, ring_right - 0.2, ty + 0.335))

    # rows: outer VDD strip, dummy, nine drain-sharing pairs, dummy, VDD strip, then PM3 on the middle rows
    tracks = {"VDD": 0.3, "va": 2.35, "vb": 4.4, "vref": 6.45}
    places = {device: [] for device in MIRROR_DEVICES.values()}
    for row, assignment in enumerate(MIRROR_ROWS):
        y = row_y[row]
        owner = {pair: net for net, spots in assignment.items() for pair in spots}
        items = ["VDD", length, "VDD"]
        for pair in range(pairs):
            items += [length, owner[pair], length, "VDD"]
            for gate in (1 + 2 * pair, 2 + 2 * pair):
                places[MIRROR_DEVICES[owner[pair]]].append((gate_x(gate) + length / 2, y + finger / 2))
        items += [length, "VDD"]
        strips, _, row_end = segment(cell, "p", x0, y, finger, items)
        if row in sense_rows:
            strips += segment(cell, "p", island_x, y, sense_finger, ["VDD", length, "isense"])[0]
            rect(cell, "psdm", row_end, y - IMPLANT, island_x, y + sense_finger + IMPLANT)
        for net, sx0, sx1 in strips:
            if net in tracks:
                ty = y + tracks[net]
                via(cell, sx0 - 0.015, ty, sx1 + 0.015, ty + 1.0)

        # met2 tracks, VDD from ring to ring, the drains out to their columns on the right
        for net, offset in tracks.items():
            ty = y + offset
            if net == "VDD":
                rect(cell, "met2", 1.68, ty, ring_right + RING, ty + 1.0)
                via(cell, 1.68, ty, 1.68 + RING, ty + 1.0)
                via(cell, ring_right, ty, ring_right + RING, ty + 1.0)
            else:
                column = column_x + 1.5 * ["va", "vb", "vref"].index(net)
                rect(cell, "met2", strip_x(2), ty, column + 0.6, ty + 1.0)
                via(cell, column, ty, column + 0.6, ty + 1.0)

    # Stripes of each group, the pgate bar where each group has it, and the
    # dummies' VDD contact on the nearest ring or ntap strip
    pgate_x = 2.5
    groups = [
        ((0, 1), row_y[0] + finger + GATE_CONTACT, (row_y[0] - GATE_CONTACT - 0.17, 1.68 + RING)),
        ((2, 3), row_y[2] + finger + GATE_CONTACT, (row_y[2] - GATE_CONTACT - 0.17, taps[0] + RING)),
        ((4, 5), row_y[4] + finger + GATE_CONTACT, (row_y[4] - GATE_CONTACT - 0.17, taps[1] + RING)),
    ]
    for members, contact, (dummy_contact, dummy_edge) in groups:
        low, high = row_y[members[0]], row_y[members[-1]] + finger
        for column in range(columns):
            gx = gate_x(column)
            if column in (0, columns - 1):
                rect(cell, "poly", gx, min(low - 0.13, dummy_contact), gx + length, max(high + 0.13, dummy_contact))
                gate_bar(cell, gx, gx + length, dummy_contact)
                li_low, li_high = sorted((dummy_contact + 0.085, dummy_edge))
                rect(cell, "li", gx + 2.5, li_low, gx + length - 2.5, li_high)
            else:
                rect(cell, "poly", gx, min(low - 0.13, contact), gx + length, max(high + 0.13, contact + 0.17))
        strap_end = gate_x(columns - 1) - 0.04
        sense = [row for row in members if row in sense_rows]
        if sense:
            strap_end = sense_gate + length - 0.5
            sense_low, sense_high = row_y[sense[0]], row_y[sense[-1]] + sense_finger
            rect(cell, "poly", sense_gate, min(sense_low - 0.13, contact), sense_gate + length,
                 max(sense_high + 0.13, contact + 0.17))
            gate_bar(cell, sense_gate, sense_gate + length, contact, metal=(sense_gate, strap_end))
        gate_bar(cell, gate_x(1), gate_x(columns - 1) - STRIP, contact, metal=(pgate_x, strap_end))
    rect(cell, "met1", pgate_x, groups[0][1] - 0.03, pgate_x + 0.6, top + 0.4)

    # PM3 drain runs up its strip to the top
    sx = sense_strip
    rect(cell, "met1", sx, row_y[sense_rows[0]], sx + STRIP, top + 0.4)

    # pads: signals along the top, supplies on both rings
    pad_y = top - 0.6
    pad(cell, pads, "pgate", pgate_x - 0.3, pad_y, pgate_x + 0.9, pad_y + 1.2,
        landing=(pgate_x, pad_y, pgate_x + 0.6, top + 0.4))
    middle = sx + STRIP / 2
    pad(cell, pads, "isense", middle - 0.6, pad_y, middle + 0.6, pad_y + 1.2,
        landing=(middle - 0.16, pad_y, middle + 0.16, top + 0.4))
    for index, net in enumerate(["va", "vb", "vref"]):
        column = column_x + 1.5 * index
        rect(cell, "met1", column, y0, column + 0.6, top + 0.4)
        pad(cell, pads, net, column - 0.3, pad_y, column + 0.9, pad_y + 1.2,
            landing=(column, pad_y, column + 0.6, top + 0.4))
    for share in (0.25, 0.65):
        px = round(width * share, 1)
        pad(cell, pads, "VDD", px, 0.45, px + 3.0, 3.45, landing=(1.68, 1.68, ring_right + RING, 1.68 + RING))
        pad(cell, pads, "VDD", px, pad_y, px + 3.0, pad_y + 3.0, landing=(1.68, ring_top, ring_right + RING, ring_top + RING))
        px += 7.0
        pad(cell, pads, "VSS", px, 0.3, px + 3.0, 3.3, landing=(0.45, 0.45, width - 0.45, 0.95))
        pad(cell, pads, "VSS", px, height - 3.3, px + 3.0, height - 0.3,
            landing=(0.45, height - 0.95, width - 0.45, height - 0.45))
    return cell, pads, places


def draw_curvature_mirror(library):
    """PM4, the half-branch copy for D3: nine rows of two 8.335 um fingers in an n-well of their own."""
    cell = gdstk.Cell("corbit_core_pm4")
    library.add(cell)
    pads = {}
    # PM4 has the fingers of PM0 to PM2, so that its width per finger, and with it
    # the ratio of the currents, is theirs: 18 of 8.335 um make 150.03 um.
    finger, length, rows, row_gap = 8.335, 6.0, 9, 0.6
    well = 1.0
    ring_x0 = well + 0.18
    x0 = ring_x0 + RING + RING_TO_DIFF
    y0 = x0
    for row in range(rows):
        y = y0 + row * (finger + row_gap)
        strips, gates, x1 = segment(cell, "p", x0, y, finger, ["VDD", length, "vd3", length, "VDD"])
        # outer sources to the ring in li
        rect(cell, "li", ring_x0 + RING - 0.1, y + 1.0, strips[0][1] + 0.2, y + 2.0)
        rect(cell, "li", strips[2][2] - 0.2, y + 1.0, x1 + RING_TO_DIFF + 0.1, y + 2.0)
    top = y + finger
    rect(cell, "psdm", x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, top + IMPLANT)
    contact = top + GATE_CONTACT
    ring_right = x1 + RING_TO_DIFF + RING
    ring_top = contact + 0.22 + 0.6 + RING
    width = ring_right + 0.18 + well
    height = ring_top + 0.18 + well
    rect(cell, "boundary", 0, 0, width, height)
    rect(cell, "nwell", well, well, width - well, height - well)
    ring(cell, "n", ring_x0, ring_x0, ring_right, ring_top, metal=("top",))

    # both stripes run through every row to one bar, strapped in met1
    for gx0, gx1 in gates:
        rect(cell, "poly", gx0, y0 - 0.13, gx1, contact + 0.22)
    gate_bar(cell, gates[0][0], gates[-1][1], contact, metal=(gates[0][0] + 0.04, gates[-1][1] - 0.04))

    # the drains joined in met1 down their column, then up in met2 over the bar
    _, drain0, drain1 = strips[1]
    rect(cell, "met1", drain0, y0, drain1, top)
    via(cell, drain0 - 0.015, top - 1.2, drain1 + 0.015, top - 0.2)
    middle = (drain0 + drain1) / 2
    pad(cell, pads, "vd3", middle - 0.6, height - 1.5, middle + 0.6, height - 0.3)
    rect(cell, "met2", middle - 0.16, top - 1.2, middle + 0.16, height - 1.5)
    left = gates[0][0] + 1.0
    rect(cell, "met1", left, contact - 0.03, left + 0.6, ring_top - RING - 0.2)
    pad(cell, pads, "pgate", left - 0.3, contact - 0.03, left + 0.9, contact + 1.17,
        landing=(left, contact - 0.03, left + 0.6, contact + 0.57))
    right = gates[-1][1] - 3.0
    pad(cell, pads, "VDD", right - 0.5, ring_top - RING, right + 1.5, height - 0.3,
        landing=(right - 0.5, ring_top - RING, right + 1.5, ring_top))
    return cell, pads


def draw_amp(library):
    """Folded-cascode error amplifier: fold sources and pfet cascodes on top, the lvt pair in
    its own p-well in the middle, the nfet mirror with its cascodes and the tail below."""
    cell = gdstk.Cell("corbit_core_amp")
    library.add(cell)
    pads = {}
    wires = Wiring(cell)

    long_gate = 20.0
    pitch = long_gate + STRIP
    centre = 68.8
    width = 135.5
    # Dummies at the row ends of the pair and the nfet mirror are short, so that
    # six long gates fit a pair row and the tail's two fingers fit beside the mirror.
    short = 0.5
    mirror_dummy = 2.0

    # x of the three sections, each centred; the mirror keeps its long gates
    # where they were with full-length dummies
    pair_width = 6 * long_gate + 2 * short + 9 * STRIP
    x_pair = centre - pair_width / 2
    x_fold = centre - (6 * long_gate + 12 * STRIP + 4 + 4 * 0.27) / 2
    x_mirror = centre - (6 * long_gate + 10 * STRIP + 2 + 0.27) / 2 + long_gate - mirror_dummy

    # y of every row and gap, bottom up; the pair has four rows of 16.665 um fingers
    mirror_y = 5.6
    mirror_row = 2.0
    mirror_top = mirror_y + 2 * mirror_row + BAR_GAP
    well_bottom = 10.6
    pair_y = 13.3
    pair_row = 16.665
    # ptap strips (tail) between all four rows keep the n-diffusion within 15 um of a p-tap
    tap_gap = 2 * RING_TO_DIFF + RING
    # p+ taps keep 0.235 um from poly contacts, as a p-diffusion would
    middle_gap = 2 * (GATE_CONTACT + 0.17 + GATE_CONTACT) + RING
    pair_rows_y = [pair_y]
    for gap in (tap_gap, middle_gap, tap_gap):
        pair_rows_y.append(pair_rows_y[-1] + pair_row + gap)
    pair_top = pair_rows_y[-1] + pair_row
    fold_row = 10.0
    fold_y = pair_top + 2.7
    fold_top = fold_y + 2 * (2 * fold_row + BAR_GAP) + RING_TO_DIFF + RING + 0.19 + 0.17 + GATE_CONTACT
    height = fold_top + 3.1
    rect(cell, "boundary", 0, 0, width, height)

    # Windows over the long gates where trunks can cross every section: x from
    # the first amplifier's pair, whose long gates the fold and the mirror follow.
    first_pair = centre - (6 * long_gate + 7 * STRIP) / 2

    def lane(column, offset):
        if column < 3:
            return first_pair + STRIP + column * pitch + offset
        return first_pair + STRIP + column * pitch + (first_pair - x_fold) + offset

    # substrate ring
    ring(cell, "p", 0.45, 0.45, width - 0.45, height - 0.45)

    # nfet mirror: two rows of 2 um fingers, a and b crossed, xna and xnb at the break
    mirror_rows = [
        (["VSS", mirror_dummy, "VSS", 20, "ma1", 20, "na", 1, "diode"],
         ["out", 1, "nb", 20, "mb1", 20, "VSS", mirror_dummy, "VSS"]),
        (["VSS", mirror_dummy, "VSS", 20, "mb1", 20, "nb", 1, "out"],
         ["diode", 1, "na", 20, "ma1", 20, "VSS", mirror_dummy, "VSS"]),
    ]
    mirror_strips = []
    for index, (left, right) in enumerate(mirror_rows):
        y = mirror_y + index * (mirror_row + BAR_GAP)
        strips_left, gates_left, x = segment(cell, "n", x_mirror, y, mirror_row, left)
        strips_right, gates_right, _ = segment(cell, "n", x + 0.27, y, mirror_row, right)
        rect(cell, "nsdm", x, y - IMPLANT, x + 0.27, y + mirror_row + IMPLANT)
        mirror_strips.append(strips_left + strips_right)
    mirror_gates = gates_left + gates_right
    low, high = mirror_y, mirror_top
    bar_y = mirror_y + mirror_row + GATE_CONTACT
    below = mirror_y - GATE_CONTACT - 0.17
    for index, (gx0, gx1) in enumerate(mirror_gates):
        if index in (0, 7):
            rect(cell, "poly", gx0, below - 0.05, gx1, high + 0.13)
            gate_bar(cell, gx0, gx1, below)
        elif index in (3, 4):
            rect(cell, "poly", gx0, below - 0.05, gx1, high + 0.13)
        else:
            rect(cell, "poly", gx0, low - 0.13, gx1, high + 0.13)
    gate_bar(cell, mirror_gates[1][0], mirror_gates[2][1], bar_y)
    gate_bar(cell, mirror_gates[5][0], mirror_gates[6][1], bar_y)
    rect(cell, "li", mirror_gates[2][1] - 0.1, bar_y, mirror_gates[5][0] + 0.1, bar_y + 0.17)
    wires.bar("diode", mirror_gates[1][0], mirror_gates[6][1], bar_y)
    gate_bar(cell, mirror_gates[3][0], mirror_gates[4][1], below)

    # mirror VSS: the outer strips join through the gap and run down to the ring in li
    for name, sx0, sx1 in mirror_strips[0]:
        if name == "VSS":
            rect(cell, "met1", sx0, mirror_y, sx1, mirror_top)
            rect(cell, "li", sx0 + 0.06, 0.95, sx1 - 0.06, mirror_y)
    for index in (0, 7):
        gx0, gx1 = mirror_gates[index]
        rect(cell, "li", gx0 - 0.23, below, gx1 + 0.23, below + 0.17)

    # tail source, two fingers left of the mirror
    x_tail = x_mirror - 0.27 - 3 * STRIP - 8.0
    tail_y = mirror_top - 5.0
    strips_tail, gates_tail, _ = segment(cell, "n", x_tail, tail_y, 5.0, ["VSS", 4.0, "tail", 4.0, "VSS"])
    tail_bar = tail_y - GATE_CONTACT - 0.17
    for gx0, gx1 in gates_tail:
        rect(cell, "poly", gx0, tail_bar - 0.05, gx1, mirror_top + 0.13)
    rect(cell, "nsdm", x_tail, tail_y - IMPLANT, x_mirror, mirror_top + IMPLANT)
    gx0, gx1 = gates_tail[0][0], gates_tail[-1][1]
    gate_bar(cell, gx0, gx1, tail_bar, metal=(gx0 + 0.04, gx1 - 0.04))
    vbn_x = (gx0 + gx1) / 2
    rect(cell, "met1", vbn_x - 0.2, 1.2, vbn_x + 0.2, tail_bar)
    rect(cell, "li", 0.95, tail_y + 2.0, x_tail + STRIP - 0.06, tail_y + 3.0)
    rect(cell, "li", strips_tail[2][1] + 0.06, tail_y + 2.0, x_mirror + STRIP - 0.06, tail_y + 3.0)
    tail_strip = strips_tail[1]
    rect(cell, "met1", tail_strip[1], mirror_top, tail_strip[2], mirror_top + 0.56)
    rect(cell, "met1", tail_strip[1], mirror_top + 0.16, lane(0, 8) + 0.2, mirror_top + 0.56)

    # Input pair in an isolated p-well: n-well ring on VDD over the deep n-well
    # edge, ptap ring on tail. The ring's top side is p+, so it keeps 0.235 um
    # from the upper row's gate contacts, as a pfet's diffusion would.
    hole = (x_pair - 0.97, 12.03, x_pair + pair_width + 0.97, pair_top + 1.28)
    rect(cell, "dnwell", hole[0] - 1.03, hole[1] - 1.03, hole[2] + 1.03, hole[3] + 1.03)
    rect(cell, "nwell", hole[0] - 1.43, well_bottom, hole[0], hole[3])
    rect(cell, "nwell", hole[2], well_bottom, hole[2] + 1.43, hole[3])
    rect(cell, "nwell", hole[0] - 1.43, well_bottom, hole[2] + 1.43, hole[1])
    ntap_x = (hole[0] - 0.98, hole[2] + 0.48)
    for x in ntap_x:
        tap_strip(cell, "n", x, 11.0, x + RING, hole[3] + 0.77, (x + 0.165, 11.7, x + 0.335, hole[3] + 0.1))
    tap_strip(cell, "n", ntap_x[0], 11.0, ntap_x[1] + RING, 11.5,
              (ntap_x[0] + 0.165, 11.165, ntap_x[1] + 0.335, 11.335))
    tail_ring = (hole[0] + 0.13, hole[1] + 0.13, hole[2] - 0.13, hole[3] - 0.13)
    ring(cell, "p", *tail_ring)
    wires.bar("tail", tail_ring[0], tail_ring[2], tail_ring[1] + 0.165)

    # Four rows of three drain-sharing pairs, A B A in the outer rows and B A B in
    # the inner ones, so that inp (A) and inn (B) share their centroid in x and y.
    # Rows 0 and 2 have their bars below, rows 1 and 3 above.
    pattern = ["ABA", "BAB", "BAB", "ABA"]
    nets = {"A": ("inp", "folda"), "B": ("inn", "foldb")}
    bars, stripes = [], []
    for index, y in enumerate(pair_rows_y):
        if index % 2 == 0:
            bars.append(y - GATE_CONTACT - 0.17)
            stripes.append((bars[-1] - 0.05, y + pair_row + 0.13))
        else:
            bars.append(y + pair_row + GATE_CONTACT)
            stripes.append((y - 0.13, bars[-1] + 0.22))
    taps = [pair_rows_y[0] + pair_row + RING_TO_DIFF, bars[1] + 0.17 + GATE_CONTACT,
            pair_rows_y[2] + pair_row + RING_TO_DIFF]
    for y in taps:
        tap_strip(cell, "p", tail_ring[0], y, tail_ring[2], y + RING,
                  (tail_ring[0] + RING + 0.2, y + 0.165, tail_ring[2] - RING - 0.2, y + 0.335))
    pair_strips = []
    for index, y in enumerate(pair_rows_y):
        items = ["tail", short, "tail"]
        for mark in pattern[index]:
            items += [long_gate, nets[mark][1], long_gate, "tail"]
        items += [short, "tail"]
        strips, gates, _ = segment(cell, "n", x_pair, y, pair_row, items)
        pair_strips.append(strips)
        if bars[index] is None:
            continue
        contact = bars[index]
        for gx0, gx1 in gates:
            rect(cell, "poly", gx0, stripes[index][0], gx1, stripes[index][1])
        # the dummies' bars run in li to the ring's sides
        for dummy, edge in ((0, tail_ring[0] + RING), (len(gates) - 1, tail_ring[2] - RING)):
            gx0, gx1 = gates[dummy]
            gate_bar(cell, gx0, gx1, contact)
            rect(cell, "li", min(edge, gx0 + 0.02), contact, max(edge, gx1 - 0.02), contact + 0.17)
        for pair, mark in enumerate(pattern[index]):
            first = 1 + 2 * pair
            gate_bar(cell, gates[first][0], gates[first + 1][1], contact)
            wires.bar(nets[mark][0], gates[first][0], gates[first + 1][1], contact)
    rect(cell, "lvtn", gates[0][0] - 0.18, pair_y - 0.18, gates[-1][1] + 0.18, pair_top + 0.18)

    # Fold sources in two groups of two rows, with an ntap strip between the
    # groups so that no p-diffusion is more than 15 um from an n-tap. Each group
    # shares its stripes and its vbp bar between its rows. The cascodes sit in the
    # break of the lower group, one 2 um finger a row, with their own bar.
    fold_rows = [
        (["VDD", 20, "VDD", 20, "pa1", 20, "folda"], ["folda", 2, "diode"], ["out", 2, "foldb"],
         ["foldb", 20, "pb1", 20, "VDD", 20, "VDD"]),
        (["VDD", 20, "VDD", 20, "pb1", 20, "foldb"], ["foldb", 2, "out"], ["diode", 2, "folda"],
         ["folda", 20, "pa1", 20, "VDD", 20, "VDD"]),
    ]
    group_height = 2 * fold_row + BAR_GAP
    fold_tap = fold_y + group_height + RING_TO_DIFF
    group_y = [fold_y, fold_tap + RING + 0.19 + 0.17 + GATE_CONTACT]
    fold_rows_y = [y + index * (fold_row + BAR_GAP) for y in group_y for index in (0, 1)]
    fold_strips, fold_drains = [], []
    for number, y in enumerate(fold_rows_y):
        left, island_left, island_right, right = fold_rows[number % 2]
        strips_a, gates_a, x = segment(cell, "p", x_fold, y, fold_row, left)
        if number < 2:
            island_y = y + fold_row - 2.0 if number == 0 else y
            strips_b, gates_b, x = segment(cell, "p", x + 0.27, island_y, 2.0, island_left)
            strips_c, gates_c, x = segment(cell, "p", x + 0.27, island_y, 2.0, island_right)
            rect(cell, "psdm", strips_a[-1][2], island_y - IMPLANT, x + 0.27, island_y + 2 + IMPLANT)
            # each island's outer strip joins the fold node beside it
            rect(cell, "met1", strips_a[-1][1], island_y, strips_b[0][2], island_y + 2)
            fold_drains.append([strips_b[-1], strips_c[0]])
            cascodes = (gates_b[0], gates_c[0])
        else:
            x += 2 * (0.27 + 2 * STRIP + 2.0)
            fold_drains.append([])
        strips_d, gates_d, _ = segment(cell, "p", x + 0.27, y, fold_row, right)
        if number < 2:
            rect(cell, "met1", strips_c[-1][1], island_y, strips_d[0][2], island_y + 2)
        fold_strips.append(strips_a + strips_d)
    fold_gates = gates_a + gates_d
    fold_bars = [y + fold_row + GATE_CONTACT for y in group_y]
    for y, bar in zip(group_y, fold_bars):
        dummy_bar = y - GATE_CONTACT - 0.17
        dummy_edge = hole[3] + 0.77 if y == fold_y else fold_tap + RING
        for index, (gx0, gx1) in enumerate(fold_gates):
            if index in (0, 5):
                rect(cell, "poly", gx0, dummy_bar - 0.05, gx1, y + group_height + 0.13)
                gate_bar(cell, gx0, gx1, dummy_bar)
                rect(cell, "li", gx0 + 5, dummy_edge, gx1 - 5, dummy_bar + 0.085)
            else:
                rect(cell, "poly", gx0, y - 0.13, gx1, y + group_height + 0.13)
        gate_bar(cell, fold_gates[1][0], fold_gates[2][1], bar)
        gate_bar(cell, fold_gates[3][0], fold_gates[4][1], bar)
        wires.bar("vbp", fold_gates[1][0], fold_gates[2][1], bar)
    fold_bar = fold_bars[0]
    for gx0, gx1 in cascodes:
        rect(cell, "poly", gx0, fold_y + fold_row - 2 - 0.13, gx1, fold_y + fold_row + BAR_GAP + 2 + 0.13)
    gate_bar(cell, cascodes[0][0], cascodes[1][1], fold_bar)
    wires.bar("vbpc", cascodes[0][0], cascodes[1][1], fold_bar)
    vbpc_x = (cascodes[0][0] + cascodes[0][1]) / 2

    # ntap strip between the groups, cut where the cascodes' trunk passes
    for x0, x1 in ((1.68, vbpc_x - 1.0), (vbpc_x + 1.0, width - 1.68)):
        tap_strip(cell, "n", x0, fold_tap, x1, fold_tap + RING, (x0 + 0.7, fold_tap + 0.165, x1 - 0.7, fold_tap + 0.335))

    # each group's vbp bars joined over the break in met2
    for y in group_y:
        strap = []
        for x in (fold_gates[2][1] - 3.0, fold_gates[3][0] + 3.0):
            cuts(cell, "mcon", x - 0.14, y + fold_row + GATE_CONTACT, x + 0.14, y + fold_row + GATE_CONTACT + 0.17)
            rect(cell, "met1", x - 0.2, y + fold_row + 0.16, x + 0.2, y + fold_row + 0.48)
            via(cell, x - 0.2, y + fold_row + 0.16, x + 0.2, y + fold_row + 0.48)
            strap.append(x)
        rect(cell, "met2", strap[0] - 0.2, y + fold_row + 0.16, strap[1] + 0.2, y + fold_row + 0.48)

    # n-well of the fold section, joined to the pair's ring, with its ntap ring
    rect(cell, "nwell", 1.5, hole[3], width - 1.5, height - 1.5)
    ring_top = fold_top + 0.6
    ring(cell, "n", 1.68, hole[3] + 0.27, width - 1.68, ring_top + RING, metal=("left", "right"))

    # met2 tracks over the rows, with vias down to their strips
    def tracks(strips, y, plan, spans):
        for net, offset, size in plan:
            x0, x1 = spans[net]
            x0 = min([x0] + [sx0 - 0.015 for name, sx0, _ in strips if name == net])
            x1 = max([x1] + [sx1 + 0.015 for name, _, sx1 in strips if name == net])
            wires.track(net, x0, x1, y + offset, y + offset + size)
            wires.tie(strips, net, y + offset, y + offset + size)

    lanes = {
        "tail": lane(0, 8), "inn_left": lane(1, 2), "vbp": lane(1, 3), "folda": lane(1, 10),
        "mb1": lane(2, 1), "diode": lane(2, 5), "inp": lane(2, 14), "inn": lane(3, 2),
        "out": lane(3, 10), "ma1": lane(3, 14), "foldb": lane(4, 6), "inp_right": lane(5, 3.2),
        "inp_left": lane(1, 15.6), "inn_right": lane(4, 12),
        "pa1": lane(5, 5), "pb1": lane(5, 10), "na": lane(2, 9.3), "nb": lane(3, 4.8),
    }
    reach = {net: (lanes[net] - 0.2, lanes[net] + 0.2) for net in lanes}
    reach["VDD"] = (1.68, width - 1.68)
    reach["tail"] = (x_pair, x_pair + pair_width)

    fold_plan = [
        [("out", 0.3, 0.8), ("diode", 1.7, 0.8), ("pa1", 3.1, 0.8), ("pb1", 4.5, 0.8),
         ("folda", 5.9, 0.8), ("foldb", 7.3, 0.8), ("VDD", 8.7, 0.8)],
        [("VDD", 0.3, 0.8), ("pa1", 1.7, 0.8), ("pb1", 3.1, 0.8), ("folda", 4.5, 0.8),
         ("foldb", 5.9, 0.8), ("diode", 7.3, 0.8), ("out", 8.7, 0.8)],
    ]
    for index, y in enumerate(fold_rows_y):
        # the upper group has no cascodes, so no diode or out track
        plan = [track for track in fold_plan[index % 2] if index < 2 or track[0] not in ("diode", "out")]
        tracks(fold_strips[index] + fold_drains[index], y, plan, reach)
        for net, offset, size in plan:
            if net == "VDD":
                via(cell, 1.68, y + offset, 2.18, y + offset + size)
                via(cell, width - 2.18, y + offset, width - 1.68, y + offset + size)
    # the cascode drains reach their tracks down or up the break
    for index, y_from in ((0, fold_y + fold_row - 2), (1, fold_y + fold_row + BAR_GAP + 2)):
        y = fold_y + index * (fold_row + BAR_GAP)
        for net, offset, size in fold_plan[index]:
            if net in ("diode", "out"):
                for name, sx0, sx1 in fold_drains[index]:
                    if name == net:
                        rect(cell, "met1", sx0, min(y_from, y + offset), sx1, max(y_from, y + offset + size))

    pair_plan = [("folda", 2.5, 1.0), ("foldb", 7.5, 1.0), ("tail", 12.5, 1.0)]
    for index, y in enumerate(pair_rows_y):
        tracks(pair_strips[index], y, pair_plan, reach)

    # mirror nodes leave the rows to tracks below and above; each row's drains cross to the other's
    below_plan = [("ma1", 2.7), ("mb1", 3.4), ("na", 4.1), ("nb", 4.1), ("diode", 4.8), ("out", 4.8)]
    above_plan = [("out", 10.6), ("mb1", 10.6), ("diode", 11.3), ("ma1", 11.3), ("na", 12.0), ("nb", 12.7)]
    for strips, plan, edge in ((mirror_strips[0], below_plan, mirror_y), (mirror_strips[1], above_plan, mirror_top)):
        for net, y in plan:
            for name, sx0, sx1 in strips:
                if name == net:
                    rect(cell, "met1", sx0, min(y, edge), sx1, max(y + 0.45, edge))
            tracks(strips, 0, [(net, y, 0.45)], reach)

    # Trunks. Each input has one trunk over the middle pair, which reaches the
    # bars where that pair is its own, and one over each outer pair for the
    # other bars. inp's join in met2 along the middle bar row, inn's along the top one.
    def fold_track(row, net):
        offset = {name: offset for name, offset, _ in fold_plan[row % 2]}[net]
        return fold_rows_y[row] + offset

    def pair_track(row, net):
        offset = {name: offset for name, offset, _ in pair_plan}[net]
        return pair_rows_y[row] + offset

    wires.trunk("tail", lanes["tail"], mirror_top + 0.16, pair_track(3, "tail") + 1.0)
    wires.trunk("inp", lanes["inp"], 1.2, bars[2] + 0.27)
    for outer in ("inp_left", "inp_right"):
        wires.trunk("inp", lanes[outer], bars[0] - 0.1, bars[3] + 0.27)
    wires.track("inp", lanes["inp_left"] - 0.2, lanes["inp_right"] + 0.2, bars[1] - 0.1, bars[1] + 0.27)
    wires.trunk("inn", lanes["inn"], 1.2, bars[3] + 0.27)
    for outer in ("inn_left", "inn_right"):
        wires.trunk("inn", lanes[outer], bars[1] - 0.1, bars[3] + 0.27)
    wires.track("inn", lanes["inn_left"] - 0.2, lanes["inn_right"] + 0.2, bars[3] - 0.1, bars[3] + 0.27)
    wires.trunk("folda", lanes["folda"], pair_track(0, "folda"), fold_track(3, "folda") + 0.8)
    wires.trunk("foldb", lanes["foldb"], pair_track(0, "foldb"), fold_track(3, "foldb") + 0.8)
    wires.trunk("diode", lanes["diode"], 4.8, fold_track(1, "diode") + 0.8)
    wires.trunk("out", lanes["out"], 1.2, fold_track(1, "out") + 0.8)
    wires.trunk("ma1", lanes["ma1"], 2.7, 11.75)
    wires.trunk("mb1", lanes["mb1"], 3.4, 11.05)
    wires.trunk("na", lanes["na"], 4.1, 12.45)
    wires.trunk("nb", lanes["nb"], 4.1, 13.15)
    wires.trunk("pa1", lanes["pa1"], fold_track(0, "pa1"), fold_track(3, "pa1") + 0.8)
    wires.trunk("pb1", lanes["pb1"], fold_track(0, "pb1"), fold_track(3, "pb1") + 0.8)
    wires.trunk("vbpc", vbpc_x, fold_bar - 0.1, fold_top + 0.9)
    wires.trunk("vbp", lanes["vbp"], fold_bar - 0.1, fold_top + 0.9)
    wires.finish()

    # pads: bias and input lines on the edges, supplies on the rings
    def ring_metal(x0, y0, x1, y1):
        rect(cell, "met1", x0, y0, x1, y1)
        cuts(cell, "mcon", x0 + 0.06, y0 + 0.165, x1 - 0.06, y1 - 0.165)
        return (x0, y0, x1, y1)

    for net, x in (("vbn", vbn_x), ("inp", lanes["inp"]), ("out", lanes["out"]), ("inn", lanes["inn"])):
        pad(cell, pads, net, x - 0.6, 1.2, x + 0.6, 2.4, landing=(x - 0.2, 1.2, x + 0.2, 2.4))
    vbnc_x = centre
    rect(cell, "li", vbnc_x - 0.3, 1.3, vbnc_x + 0.3, below + 0.1)
    cuts(cell, "mcon", vbnc_x - 0.24, 1.35, vbnc_x + 0.24, 2.25)
    rect(cell, "met1", vbnc_x - 0.3, 1.3, vbnc_x + 0.3, 2.3)
    pad(cell, pads, "vbnc", vbnc_x - 0.6, 1.2, vbnc_x + 0.6, 2.4, landing=(vbnc_x - 0.3, 1.3, vbnc_x + 0.3, 2.3))
    top_pad = fold_top - 0.2
    pad(cell, pads, "vbp", lanes["vbp"] - 0.6, top_pad, lanes["vbp"] + 0.6, top_pad + 1.2,
        landing=(lanes["vbp"] - 0.2, top_pad, lanes["vbp"] + 0.2, fold_top + 0.9))
    pad(cell, pads, "vbpc", vbpc_x - 0.6, top_pad, vbpc_x + 0.6, top_pad + 1.2,
        landing=(vbpc_x - 0.2, top_pad, vbpc_x + 0.2, fold_top + 0.9))
    for x in (12.0, 100.0):
        land = ring_metal(x, ring_top, x + 3.0, ring_top + RING)
        pad(cell, pads, "VDD", x, top_pad, x + 3.0, top_pad + 3.0, landing=land)
    for x in (20.0, 110.0):
        land = ring_metal(x, height - 0.95, x + 3.0, height - 0.45)
        pad(cell, pads, "VSS", x, height - 3.3, x + 3.0, height - 0.3, landing=land)
    for x in (6.5, width - 9.5):
        land = ring_metal(x, 0.45, x + 3.0, 0.95)
        pad(cell, pads, "VSS", x, 0.3, x + 3.0, 3.3, landing=land)
    return cell, pads


# Diodes and resistors

KIT_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# block margin and landing pads
EDGE = 0.3
PAD = 1.5
RISER = 1.5


def kit_cell(library, name):
    """The kit's own layout of a fixed device, added to the library once."""
    for cell in library.cells:
        if cell.name == name:
            return cell
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_GDS
    # The kit file holds records that gdstk warns about thousands of times,
    # so its stderr goes to /dev/null while the file is read.
    saved = os.dup(2)
    null = os.open(os.devnull, os.O_WRONLY)
    os.dup2(null, 2)
    try:
        kit = gdstk.read_gds(str(path))
    finally:
        os.dup2(saved, 2)
        os.close(null)
        os.close(saved)
    found = [cell for cell in kit.cells if cell.name == name]
    if len(found) != 1:
        raise SystemExit(f"{name} not found once in {path}")
    cell = found[0]
    if cell.references:
        raise SystemExit(f"{name} has subcells; only a flat kit cell is placed")
    # The kit labels its terminals. Blocks carry no text, so the labels go
    # and the top cell names the nets.
    cell.remove(*cell.labels)
    library.add(cell)
    return cell


# PNP array

PNP_SIZE = 6.7
# Neighbouring PNPs share the edge of their collector rings: the tap rings
# abut and the n-wells are then exactly 1.27 apart.
PNP_PITCH = 6.44
PNP_EMITTER = (1.825, 4.875)  # met1 over the emitter, both axes
PNP_CENTRE = 3.35
PNP_MARGIN = 0.74  # n-well 0.765 inside the cell, 1.5 inside the block

# rows from the bottom, with D0 as 0, D1 as 1, D2 as 2, D3 as 3 and dummies as dots
PNP_PLAN = [
    ".....",
    "..2..",
    ".3...",
    ".111.",
    ".101.",
    ".111.",
    ".....",
]


def pnp_origin(column, row):
    return PNP_MARGIN + column * PNP_PITCH, PNP_MARGIN + row * PNP_PITCH


def pnp_ties(cell, x, y, dummy):
    """li straps from base to collector on every side, and from emitter to base in a dummy."""
    straps = [(0.5, 1.1)]
    if dummy:
        straps.append((1.2, 1.75))
    for inner, outer in straps:
        low, high = PNP_CENTRE - 0.3, PNP_CENTRE + 0.3
        far_inner, far_outer = PNP_SIZE - outer, PNP_SIZE - inner
        rect(cell, "li", x + inner, y + low, x + outer, y + high)
        rect(cell, "li", x + far_inner, y + low, x + far_outer, y + high)
        rect(cell, "li", x + low, y + inner, x + high, y + outer)
        rect(cell, "li", x + low, y + far_inner, x + high, y + far_outer)


def draw_diodes(library):
    pnp = kit_cell(library, PNP_CELL)
    cell = gdstk.Cell("corbit_core_diodes")
    library.add(cell)
    columns, rows = len(PNP_PLAN[0]), len(PNP_PLAN)
    width = 2 * PNP_MARGIN + (columns - 1) * PNP_PITCH + PNP_SIZE
    height = 2 * PNP_MARGIN + (rows - 1) * PNP_PITCH + PNP_SIZE
    rect(cell, "boundary", 0, 0, width, height)

    for row, line in enumerate(PNP_PLAN):
        for column, kind in enumerate(line):
            x, y = pnp_origin(column, row)
            cell.add(gdstk.Reference(pnp, (x, y)))
            pnp_ties(cell, x, y, kind == ".")

    def centre(column, row):
        x, y = pnp_origin(column, row)
        return x + PNP_CENTRE, y + PNP_CENTRE

    def via_on_emitter(column, row, half):
        cx, cy = centre(column, row)
        return via(cell, cx - half, cy - half, cx + half, cy + half)

    # D1 ring on met1 around D0
    d1 = [(c, r) for r, line in enumerate(PNP_PLAN) for c, kind in enumerate(line) if kind == "1"]
    low_c, high_c = min(c for c, _ in d1), max(c for c, _ in d1)
    low_r, high_r = min(r for _, r in d1), max(r for _, r in d1)
    x0, y0 = centre(low_c, low_r)
    x1, y1 = centre(high_c, high_r)
    half = 0.5
    rect(cell, "met1", x0 - half, y0 - half, x1 + half, y0 + half)
    rect(cell, "met1", x0 - half, y1 - half, x1 + half, y1 + half)
    rect(cell, "met1", x0 - half, y0 - half, x0 + half, y1 + half)
    rect(cell, "met1", x1 - half, y0 - half, x1 + half, y1 + half)

    pads = {"VSS": [], "va": [], "vd1": [], "vbe": [], "vd3": []}
    top, bottom = height - EDGE, EDGE

    # D0 and D3 up to the top edge, D1 from its lower right corner and D2 down
    # to the bottom. D0's and D1's risers are wide, because they carry the core current.
    def single(mark):
        row = next(r for r, line in enumerate(PNP_PLAN) if mark in line)
        return PNP_PLAN[row].index(mark), row

    middle = ((low_c + high_c) // 2, (low_r + high_r) // 2)
    risers = [("va", middle, top, RISER), ("vd1", (high_c, low_r), bottom, RISER),
              ("vbe", single("2"), bottom, PAD / 2), ("vd3", single("3"), top, PAD / 2)]
    for net, place, edge, size in risers:
        cx, cy = centre(*place)
        via_on_emitter(*place, size)
        rect(cell, "met2", cx - size, min(cy - size, edge), cx + size, max(cy + size, edge))
        land = (top - PAD, top) if edge == top else (bottom, bottom + PAD)
        pads[net].append((cx - size, land[0], cx + size, land[1]))

    # VSS pads on dummy emitters clear of the risers
    taken = {(place[0], 0 if edge == bottom else rows - 1) for _, place, edge, _ in risers}
    for row in (0, rows - 1):
        for column in range(columns):
            if (column, row) in taken:
                continue
            x, y = pnp_origin(column, row)
            low, high = PNP_EMITTER
            pads["VSS"].append(via(cell, x + low, y + low, x + high, y + high))
    return cell, pads


# Resistor array

# One res_high_po unit, w 2.85 and l 6, as Magic's device generator draws it:
# poly 10.16 long with 2.08 heads, each head with four 0.19 x 2.0 licon slots.
UNIT_WIDTH = 2.85
UNIT_BODY = 6.0
UNIT_HEAD = 2.08
UNIT_LENGTH = UNIT_BODY + 2 * UNIT_HEAD
UNIT_SLOTS = (0.265, 0.975, 1.685, 2.395)
SLOT = (0.19, 2.0)
UNIT_LI = 2.16
# met1 of the bottom head, unit coordinates; it stops where the body starts
UNIT_MET1 = (0.02, 0.06, 2.83, UNIT_HEAD)
# 0.48 of poly between units (poly.9) across a row; rows are further apart to
# leave room for R1's channels between their heads
BAND_GAP = 2.0
UNIT_PITCH_X = UNIT_WIDTH + 0.48
UNIT_PITCH_Y = UNIT_LENGTH + BAND_GAP

RING_GAP = 0.6
RING_WIDTH = 0.6
PSDM_OVER_TAP = 0.125
ARRAY_ORIGIN = EDGE + PSDM_OVER_TAP + RING_WIDTH + RING_GAP
CORNER_PAD = 3.2

# Rows from the bottom, with R2 units as 2, R1 units as the letters a to m in
# series order and dummies (both ends on VSS) as dots. R1's lattice and the
# two extra dummies are symmetric about the middle of the array, so R1 and R2
# share their centroid. R1 enters at the top of a and leaves at the bottom of m.
RES_PLAN = [
    ".22222222222m22222222222.",
    ".22222d22222e22222l22222.",
    ".22222c22f22g22h22k22222.",
    ".22222b22222i22222j22222.",
    "..2222222222a22222222222.",
]
R1_UNITS = "abcdefghijklm"

# Distances from the body edge of a head: R2 crosses an R1 unit in met3 on the
# inner lane, and R1's channels (met2 and met3) start at CHANNEL_FROM and reach
# into the gap between the rows. A band holds two channels, one over each row
# of heads, so that two R1 links can pass each other.
LANE = (0.15, 0.85)
CHANNEL_FROM = 1.15
CHANNEL_SPACE = 0.3
# x of R2's met2 runs from one row to the next, past the row ends over the ring
SIDE = (0.45, 1.45)

# The narrow units of the curvature branches, w 0.35 and l 39, as Magic's
# device generator draws res_high_po_0p35: one licon slot a head. They stand in
# one row to the right of the array, inside its ring, with Rp as p, Rs3 as s,
# Rc as c and a dummy at each end.
NARROW = (0.35, 39.0, (0.08,), (0.05, 0.06, 0.30, UNIT_HEAD))
NARROW_LENGTH = NARROW[1] + 2 * UNIT_HEAD
NARROW_PITCH = 0.35 + 0.48
NARROW_PLAN = "." + "p" * 22 + "s" * 11 + "c" * 3 + "."
# a tap strip between the two arrays, and another under the narrow row
STRIP_GAP = 0.6


def mirror(box, width=None, height=None):
    """A box mirrored across the middle of a block, in x if width is given, in y if height is."""
    x0, y0, x1, y1 = box
    if width is not None:
        x0, x1 = width - x1, width - x0
    if height is not None:
        y0, y1 = height - y1, height - y0
    return x0, y0, x1, y1


def unit_origin(row, column):
    return ARRAY_ORIGIN + column * UNIT_PITCH_X, ARRAY_ORIGIN + row * UNIT_PITCH_Y


def head_box(row, column, side, layer):
    x, y = unit_origin(row, column)
    if layer == "li":
        x0, y0, x1, y1 = 0, 0, UNIT_WIDTH, UNIT_LI
    else:
        x0, y0, x1, y1 = UNIT_MET1
    if side == "top":
        y0, y1 = UNIT_LENGTH - y1, UNIT_LENGTH - y0
    return x + x0, y + y0, x + x1, y + y1


def outward(row, side, near, far):
    """y span from near to far measured out of a head from its body edge."""
    x, y = unit_origin(row, 0)
    if side == "top":
        edge = y + UNIT_HEAD + UNIT_BODY
        return edge + near, edge + far
    edge = y + UNIT_HEAD
    return edge - far, edge - near


def band_heads(band):
    """(row, side) of the lower and the upper heads of a band; band k lies under row k."""
    return (band - 1, "top"), (band, "bottom")


def channel(band, upper):
    """y span of a band's channel over its lower or its upper heads."""
    (low_row, _), (high_row, _) = band_heads(band)
    middle = (unit_origin(low_row, 0)[1] + UNIT_LENGTH + unit_origin(high_row, 0)[1]) / 2
    if upper:
        return middle + CHANNEL_SPACE / 2, outward(high_row, "bottom", CHANNEL_FROM, CHANNEL_FROM)[0]
    return outward(low_row, "top", CHANNEL_FROM, CHANNEL_FROM)[0], middle - CHANNEL_SPACE / 2


def draw_unit(cell, x, y, kind=None):
    width, body, slots, (x0, y0, x1, y1) = kind or (UNIT_WIDTH, UNIT_BODY, UNIT_SLOTS, UNIT_MET1)
    length = body + 2 * UNIT_HEAD
    rect(cell, "poly", x, y, x + width, y + length)
    rect(cell, "polyres", x, y + UNIT_HEAD, x + width, y + UNIT_HEAD + body)
    rect(cell, "npc", x - 0.095, y - 0.095, x + width + 0.095, y + length + 0.095)
    for bottom in (y + 0.08, y + length - 0.08 - SLOT[1]):
        for left in slots:
            rect(cell, "licon", x + left, bottom, x + left + SLOT[0], bottom + SLOT[1])
    for low, high in ((0, UNIT_LI), (length - UNIT_LI, length)):
        rect(cell, "li", x, y + low, x + width, y + high)
    for low, high in ((y0, y1), (length - y1, length - y0)):
        rect(cell, "met1", x + x0, y + low, x + x1, y + high)
        cuts(cell, "mcon", x + x0 + 0.04, y + low + 0.06, x + x1 - 0.04, y + high - 0.06)


def ptap_ring(cell, x0, y0, x1, y1, width):
    """Substrate ring with its outer edge on the given box."""
    inner = (x0 + width, y0 + width, x1 - width, y1 - width)
    sides = [
        (x0, y0, x1, inner[1]),
        (x0, inner[3], x1, y1),
        (x0, inner[1], inner[0], inner[3]),
        (inner[2], inner[1], x1, inner[3]),
    ]
    for index, (left, bottom, right, top) in enumerate(sides):
        rect(cell, "tap", left, bottom, right, top)
        rect(cell, "li", left, bottom, right, top)
        # licon rows of the short sides stop clear of the corners
        margin = 0.0 if index < 2 else 0.2
        if right - left > top - bottom:
            mid = (bottom + top) / 2
            cuts(cell, "licon", left + 0.2, mid - 0.085, right - 0.2, mid + 0.085)
        else:
            mid = (left + right) / 2
            cuts(cell, "licon", mid - 0.085, bottom + margin, mid + 0.085, top - margin)
    rect(cell, "psdm", x0 - PSDM_OVER_TAP, y0 - PSDM_OVER_TAP, x1 + PSDM_OVER_TAP, y1 + PSDM_OVER_TAP)


FLIP = {"bottom": "top", "top": "bottom"}


def r1_chain(plan):
    """R1's units in series order as (row, column, entry side), each entered in the band
    that the one before it leaves by, the first from the top of the array."""
    found = {mark: (row, line.index(mark))
             for row, line in enumerate(plan) for mark in line if mark in R1_UNITS}
    if sorted(found) != sorted(R1_UNITS):
        raise SystemExit("every R1 unit must appear once in the plan")
    chain = []
    band = len(plan)
    for mark in R1_UNITS:
        row, column = found[mark]
        if band == row + 1:
            side = "top"
        elif band == row:
            side = "bottom"
        else:
            raise SystemExit(f"R1 unit {mark} has no head in band {band}")
        chain.append((row, column, side))
        band = row if side == "top" else row + 1
    return chain


def r2_rows(plan):
    """R2's units row by row from the top, each row as [(column, entry side)].

    A row is entered at its top heads from the end where the row above left off,
    and its units are joined head to head, so their sides alternate.
    """
    rows = []
    end = "left"
    for row in reversed(range(len(plan))):
        columns = [column for column, mark in enumerate(plan[row]) if mark == "2"]
        if end == "right":
            columns.reverse()
        side = "top"
        units = []
        for column in columns:
            units.append((column, side))
            side = FLIP[side]
        rows.append((row, units))
        end = "left" if end == "right" else "right"
    return rows


def band_of(row, side):
    return row + 1 if side == "top" else row


def assign_channels(links):
    """Pick a channel for each R1 link so that no two links of a band touch.

    links: [(band, (column, upper), (column, upper))]; upper tells which row of
    heads of the band a head is in. A link holds its channel from one head's
    column to the other's, and the other channel at each head that it must cross.
    """
    choices = []
    for band in sorted({link[0] for link in links}):
        members = [link for link in links if link[0] == band]
        for pick in range(2 ** len(members)):
            held = []
            for index, (_, (c1, u1), (c2, u2)) in enumerate(members):
                upper = bool(pick >> index & 1)
                held.append((upper, min(c1, c2), max(c1, c2)))
                held += [(not upper, c, c) for c, u in ((c1, u1), (c2, u2)) if u != upper]
            if all(a[0] != b[0] or a[2] < b[1] or b[2] < a[1]
                   for index, a in enumerate(held) for b in held[index + 1:]):
                choices += [(link, bool(pick >> index & 1)) for index, link in enumerate(members)]
                break
        else:
            raise SystemExit(f"R1's links in band {band} cannot be laid in two channels")
    return choices


def draw_resistors(library):
    cell = gdstk.Cell("corbit_core_resistors")
    library.add(cell)
    rows, columns = len(RES_PLAN), len(RES_PLAN[0])
    height = 2 * ARRAY_ORIGIN + (rows - 1) * UNIT_PITCH_Y + UNIT_LENGTH
    array_right = ARRAY_ORIGIN + (columns - 1) * UNIT_PITCH_X + UNIT_WIDTH
    strip_x = array_right + STRIP_GAP
    narrow_x = strip_x + RING_WIDTH + STRIP_GAP
    narrow_y = height - ARRAY_ORIGIN - NARROW_LENGTH
    width = narrow_x + (len(NARROW_PLAN) - 1) * NARROW_PITCH + NARROW[0] + ARRAY_ORIGIN
    rect(cell, "boundary", 0, 0, width, height)

    for row in range(rows):
        for column in range(columns):
            draw_unit(cell, *unit_origin(row, column))
    x0, y0 = unit_origin(0, 0)
    rect(cell, "rpm", x0 - 0.2, y0 - 0.2, array_right + 0.2, height - ARRAY_ORIGIN + 0.2)
    for index in range(len(NARROW_PLAN)):
        draw_unit(cell, narrow_x + index * NARROW_PITCH, narrow_y, NARROW)
    narrow_right = narrow_x + (len(NARROW_PLAN) - 1) * NARROW_PITCH + NARROW[0]
    rect(cell, "rpm", narrow_x - 0.2, narrow_y - 0.2, narrow_right + 0.2, height - ARRAY_ORIGIN + 0.2)

    # substrate ring, a tap strip between the arrays and one under the narrow row
    ring = EDGE + PSDM_OVER_TAP
    ptap_ring(cell, ring, ring, width - ring, height - ring, RING_WIDTH)
    ring_inner = ring + RING_WIDTH
    under = (narrow_y - 2 * STRIP_GAP - RING_WIDTH, narrow_y - 2 * STRIP_GAP)
    for x0, y0, x1, y1 in ((strip_x, ring_inner, strip_x + RING_WIDTH, height - ring_inner),
                           (strip_x, under[0], width - ring_inner, under[1])):
        rect(cell, "tap", x0, y0, x1, y1)
        rect(cell, "li", x0, y0, x1, y1)
        if x1 - x0 > y1 - y0:
            cuts(cell, "licon", x0 + RING_WIDTH + 0.2, y0 + 0.215, x1 - 0.2, y1 - 0.215)
        else:
            cuts(cell, "licon", x0 + 0.215, y0 + 0.2, x1 - 0.215, y1 - 0.2)

    def head_via(row, column, side):
        return via(cell, *head_box(row, column, side, "met1"))

    def head_x(column):
        left, _, right, _ = head_box(0, column, "bottom", "met1")
        return left, right

    def bridge(row, column, side):
        """li and met1 from a head to the same head of the next unit to the right."""
        left, bottom, right, top = head_box(row, column, side, "li")
        rect(cell, "li", right, bottom, right + 0.48, top)
        left, bottom, right, top = head_box(row, column, side, "met1")
        rect(cell, "met1", right, bottom, right + 0.52, top)

    def skip(row, left, right, side):
        """met3 on the inner lane from one head over an R1 head to the next."""
        low, high = outward(row, side, *LANE)
        for column in (left, right):
            x0, x1 = head_x(column)
            via_stack(cell, "met1", "met3", x0, low, x1, high)
        rect(cell, "met3", head_x(left)[0], low, head_x(right)[1], high)

    # R2 along the rows, head to head
    r2 = r2_rows(RES_PLAN)
    for row, units in r2:
        for (column, side), (column2, side2) in zip(units, units[1:]):
            out = FLIP[side]
            if abs(column2 - column) == 1:
                bridge(row, min(column, column2), out)
            elif abs(column2 - column) == 2 and RES_PLAN[row][(column + column2) // 2] in R1_UNITS:
                skip(row, min(column, column2), max(column, column2), out)
            else:
                raise SystemExit(f"R2 cannot join ({row}, {column}) to ({row}, {column2})")

    # R2 from row to row: straight across the band where the row below starts
    # under the end of the row above, else along the band and past the row ends,
    # on the left over the ring and on the right over the strip between the arrays
    def side_x(column):
        if column == 1:
            return SIDE
        return strip_x - 0.2, strip_x + 0.8

    def along(row, column, band):
        """met2 from a top head through its band's lower channel to the side past the row end."""
        low, high = channel(band, upper=False)
        head_via(row, column, "top")
        x0, x1 = head_x(column)
        side = side_x(column)
        rect(cell, "met2", min(x0, side[0]), low, max(x1, side[1]), high)
        return low, high

    for (row, units), (row2, units2) in zip(r2, r2[1:]):
        column, side = units[-1]
        column2, side2 = units2[0]
        out = FLIP[side]
        if out == "bottom" and column == column2:
            _, _, _, top = head_box(row2, column2, "top", "met1")
            left, bottom, right, _ = head_box(row, column, "bottom", "met1")
            rect(cell, "met1", left, top, right, bottom)
            continue
        if out != "top" or column != column2 or column not in (1, columns - 2):
            raise SystemExit(f"R2 cannot turn from row {row} to row {row2}")
        spans = along(row, column, row + 1) + along(row2, column2, row2 + 1)
        rect(cell, "met2", side_x(column)[0], min(spans), side_x(column)[1], max(spans))

    # R1 along the bands, head to head
    chain = r1_chain(RES_PLAN)
    links = []
    for (row, column, side), (row2, column2, side2) in zip(chain, chain[1:]):
        band = band_of(row, FLIP[side])
        if band in (0, rows):
            raise SystemExit(f"R1 link in the outer band {band}")
        links.append((band, (column, row == band), (column2, row2 == band)))
    for (band, *heads), upper in assign_channels(links):
        low, high = channel(band, upper)
        columns_used = [column for column, _ in heads]
        left, right = head_x(min(columns_used))[0], head_x(max(columns_used))[1]
        via_stack(cell, "met2", "met3", left, low, right, high)
        for column, head_upper in heads:
            row = band if head_upper else band - 1
            side = "bottom" if head_upper else "top"
            head_via(row, column, side)
            near = outward(row, side, CHANNEL_FROM, CHANNEL_FROM)[0]
            x0, x1 = head_x(column)
            if head_upper != upper:
                # the strip crosses the other channel; its via2 stop short of the
                # link's own, which a second array would overlap
                low, high = channel(band, upper)
                far = high if head_upper else low
                rect(cell, "met2", x0, min(near, far), x1, max(near, far))
                rect(cell, "met3", x0, min(near, far), x1, max(near, far))
                edge = high + 0.1 if head_upper else low - 0.1
                cuts(cell, "via2", x0 + 0.085, min(near, edge) + 0.085, x1 - 0.085, max(near, edge) - 0.085)

    # dummies to the ring or the strip
    for row, line in enumerate(RES_PLAN):
        for column, mark in enumerate(line):
            if mark != ".":
                continue
            for side in ("bottom", "top"):
                left, bottom, right, top = head_box(row, column, side, "li")
                if column == 0:
                    rect(cell, "li", ring_inner, bottom, left, top)
                elif column == columns - 1:
                    rect(cell, "li", right, bottom, strip_x, top)
                elif line[column - 1] == ".":
                    bridge(row, column - 1, side)
                else:
                    bridge(row, column, side)

    pads = {"VSS": [], "vb": [], "vd1": [], "vref": [], "ladtop": [], "va": [], "vd3": []}

    # the narrow row: each resistor head to head along the row, its ends to pads or to VSS
    def narrow_head(index, side, layer):
        x = narrow_x + index * NARROW_PITCH
        x0, y0, x1, y1 = (0, 0, NARROW[0], UNIT_LI) if layer == "li" else NARROW[3]
        if side == "top":
            y0, y1 = NARROW_LENGTH - y1, NARROW_LENGTH - y0
        return x + x0, narrow_y + y0, x + x1, narrow_y + y1

    def narrow_bridge(index, side):
        for layer, reach in (("li", 0.48), ("met1", 0.58)):
            left, bottom, right, top = narrow_head(index, side, layer)
            rect(cell, layer, right, bottom, right + reach, top)

    def narrow_pad(net, index):
        """met1 from a top head up to a via and a met2 pad at the top edge."""
        left, bottom, right, top = narrow_head(index, "top", "met1")
        middle = (left + right) / 2
        rect(cell, "met1", left, top - 0.1, right, height - 1.3)
        box = via(cell, middle - 0.5, height - 1.4, middle + 0.5, height - EDGE)
        pads[net].append(box)

    def narrow_tie(index, side):
        """li from a head to the ring above or the strip below."""
        left, bottom, right, top = narrow_head(index, side, "li")
        if side == "top":
            rect(cell, "li", left, top, right, height - ring_inner)
        else:
            rect(cell, "li", left, under[1], right, bottom)

    strings = {}
    for index, mark in enumerate(NARROW_PLAN):
        strings.setdefault(mark, []).append(index)
    for mark, indices in strings.items():
        if mark == ".":
            for index in indices:
                for side in ("bottom", "top"):
                    left, bottom, right, top = narrow_head(index, side, "li")
                    if index == 0:
                        rect(cell, "li", strip_x + RING_WIDTH, bottom, left, top)
                    else:
                        rect(cell, "li", right, bottom, width - ring_inner, top)
            continue
        if indices != list(range(indices[0], indices[-1] + 1)):
            raise SystemExit(f"narrow string {mark} is not contiguous")
        # Rs3 is entered at the bottom, Rp and Rc at the top
        out = "top" if mark == "s" else "bottom"
        for index in indices[:-1]:
            narrow_bridge(index, out)
            out = FLIP[out]

    # Rp from va at the top, an even count, back to VSS at the top
    rp, rs3, rc = strings["p"], strings["s"], strings["c"]
    narrow_pad("va", rp[0])
    narrow_tie(rp[-1], "top" if len(rp) % 2 == 0 else "bottom")
    # Rs3 from VSS at the bottom up to vd3, and Rc on from vd3 down to its last head,
    # whence vb runs under the row and up past its right end to the top edge
    narrow_tie(rs3[0], "bottom")
    if len(rs3) % 2 == 0 or len(rc) % 2 == 0 or rc[0] != rs3[-1] + 1:
        raise SystemExit("Rs3 and Rc must be odd strings side by side")
    narrow_bridge(rs3[-1], "top")
    narrow_pad("vd3", rs3[-1])
    left, bottom, right, top = narrow_head(rc[-1], "bottom", "met1")
    run = (bottom - 0.9, bottom - 0.4)
    rect(cell, "met1", left, run[0], right, bottom + 0.1)
    side = (width - SIDE[1], width - SIDE[0])
    rect(cell, "met1", left, run[0], side[1], run[1])
    via(cell, side[0], run[0] - 0.25, side[1], run[1] + 0.25)
    rect(cell, "met2", side[0], run[0] - 0.25, side[1], height - EDGE)
    pads["vb"].append((side[0], height - 1.4, side[1], height - EDGE))

    # pads: R2 and R1 enter at the top edge, R1 leaves at the bottom, and ladtop
    # runs from R2's last top head past the row end to the bottom edge
    (first_row, (first_column, first_side)), (last_row, (last_column, last_side)) = \
        (r2[0][0], r2[0][1][0]), (r2[-1][0], r2[-1][1][-1])
    ends = [("vref", first_row, first_column, first_side), ("ladtop", last_row, last_column, FLIP[last_side]),
            ("vb", chain[0][0], chain[0][1], chain[0][2]), ("vd1", chain[-1][0], chain[-1][1], FLIP[chain[-1][2]])]
    for net, row, column, side in ends:
        # the pad keeps clear of the inner lane, where R2 may cross in met3
        clear = outward(row, side, CHANNEL_FROM, CHANNEL_FROM)[0]
        if row == rows - 1 and side == "top":
            left, bottom, right, top = head_via(row, column, side)
            rect(cell, "met2", left, bottom, right, height - EDGE)
            pads[net].append((left, clear, right, height - EDGE))
        elif row == 0 and side == "bottom":
            left, bottom, right, top = head_via(row, column, side)
            rect(cell, "met2", left, EDGE, right, top)
            pads[net].append((left, EDGE, right, clear))
        elif side == "top" and column == columns - 2:
            low, high = along(row, column, row + 1)
            x0, x1 = side_x(column)
            rect(cell, "met2", x0, EDGE, x1, high)
            pads[net].append((x0, EDGE, x1, EDGE + PAD))
        else:
            raise SystemExit(f"{net} has no way out from ({row}, {column}) {side}")

    # VSS at the array's left corners; the right side carries vb
    far = ring + CORNER_PAD
    for flip_y in (False, True):
        corner = [
            (ring, ring, ARRAY_ORIGIN, far),
            (ring, ring, far, ARRAY_ORIGIN),
            (ring + 0.06, ring + 0.06, ARRAY_ORIGIN - 0.06, far - 0.06),
            (ARRAY_ORIGIN + 0.2, ring + 0.06, far - 0.06, ARRAY_ORIGIN - 0.06),
            (ring, ring, far, far),
        ]
        corner = [mirror(box, None, height if flip_y else None) for box in corner]
        rect(cell, "li", *corner[0])
        rect(cell, "li", *corner[1])
        cuts(cell, "mcon", *corner[2])
        cuts(cell, "mcon", *corner[3])
        pads["VSS"].append(via(cell, *corner[4]))
    return cell, pads


# Top cell
#
# Blocks keep met4 free, and met3 too but for the resistor array's channels,
# which no stub may come near. Each net of the core gets one horizontal met4
# track, and each pad that the net uses gets a met3 stub straight up or down to
# that track. vd1 is the exception: R1's end and the D1 emitters are joined by
# one wide met3 strap under the blocks, so that its resistance, which is in
# series with R1, stays near an ohm. The placement and the tracks below are
# chosen by hand; the script only refuses a plan in which two stubs or two
# tracks of different nets touch.

WIRE = 0.5          # met3 stubs and met4 tracks
WIRE_SPACE = 0.3
# The core current flows through va, vb and vd1 between the amplifier's inputs
# and the diodes, so these nets get wide stubs and tracks with many vias.
WIDTH = {"VDD": 1.2, "VSS": 1.2, "va": 1.5, "vb": 1.5, "vd1": 2.0}
STRAPS = ["vd1"]

PORTS = ["VDD", "VSS", "PD", "vbn", "vbnc", "vbp", "vbpc", "amp_out", "pgate", "vref",
         "ladtop", "vbe", "isense"]
PROBES = ["va", "vb", "vd1", "vd3"]


def place(top, cell, x, y, flip=False):
    """Place a block with its lower-left corner at (x, y), mirrored left to right if flip."""
    (left, bottom), (right, _) = cell.bounding_box()
    width = right
    if flip:
        top.add(gdstk.Reference(cell, (x + width, y), rotation=math.pi, x_reflection=True))
    else:
        top.add(gdstk.Reference(cell, (x, y)))

    def moved(box):
        x0, y0, x1, y1 = box
        if flip:
            x0, x1 = width - x1, width - x0
        return (x0 + x, y0 + y, x1 + x, y1 + y)
    return moved


def overlaps(a, b, space):
    space -= 1e-6
    return (a[0] < b[2] + space and b[0] < a[2] + space
            and a[1] < b[3] + space and b[1] < a[3] + space)


def band(start, nets):
    """Tracks stacked upwards from start, each as wide as its net's wire, a space apart."""
    tracks = {}
    y = start
    for net in nets:
        half = WIDTH.get(net, WIRE) / 2
        tracks[net] = y + half
        y += 2 * half + WIRE_SPACE
    return tracks


def wire(top, pads, tracks, blocked):
    """Stubs from every (net, pad) to the net's track, and the tracks themselves.

    blocked holds the boxes of met3 drawn inside the blocks.
    """
    stubs = []
    spans = {}
    for net, (x0, y0, x1, y1) in pads:
        x = snap((x0 + x1) / 2)
        y = snap((y0 + y1) / 2)
        half = min(WIDTH.get(net, WIRE), x1 - x0) / 2
        track = tracks[net]
        via_stack(top, "met2", "met3", x - half, y - half, x + half, y + half)
        stub = (x - half, min(y, track) - half, x + half, max(y, track) + half)
        rect(top, "met3", *stub)
        stubs.append((net, stub))
        if net not in STRAPS:
            via_stack(top, "met3", "met4", x - half, track - half, x + half, track + half)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x - half), max(high, x + half))

    lines = []
    for net, (low, high) in spans.items():
        half = WIDTH.get(net, WIRE) / 2
        line = (0.0 if net in PORTS else low, tracks[net] - half, high, tracks[net] + half)
        rect(top, "met3" if net in STRAPS else "met4", *line)
        (stubs if net in STRAPS else lines).append((net, line))

    for net, box in stubs:
        for other in blocked:
            if overlaps(box, other, WIRE_SPACE):
                raise SystemExit(f"met3 of {net} at {box} touches a block's met3 at {other}")
    for shapes, layer in ((stubs, "met3"), (lines, "met4")):
        for index, (net, box) in enumerate(shapes):
            for other, other_box in shapes[index + 1:]:
                if net != other and overlaps(box, other_box, WIRE_SPACE):
                    raise SystemExit(f"{layer} of {net} at {box} touches {other} at {other_box}")
    return dict(lines + [(net, box) for net, box in stubs if net in STRAPS])


def check(top, places):
    """Metal over the resistor bodies, the mirror moments and the implants' enclosure of
    diffusion and tap, measured on the finished cell."""
    flat = top.copy("corbit_core_flat").flatten()
    count = checks.check_implants(flat)
    print(f"diffusion and tap shapes: {count}, each inside its implant by {checks.IMPLANT_ENCLOSURE} um "
          "or butting the other implant's diffusion")
    bodies, cover = checks.body_cover(flat)
    checks.check_body_cover(bodies, cover)
    summary = ", ".join(f"{name} {max(fractions):.1%}" for name, fractions in cover.items())
    print(f"resistor bodies: {len(bodies)}, alike within each size, greatest cover {summary}")
    found = checks.check_moments(places)
    moments = ", ".join(f"{device} {xx:.0f} and {yy:.0f}" for device, (_, _, xx, yy) in sorted(found.items()))
    print(f"mirror fingers on one centroid, second moments in x and y (um^2): {moments}")


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/corbit_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("corbit", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("corbit_core")
    library.add(top)

    mirrors, mirror_pads, places = draw_mirrors(library)
    amp, amp_pads = draw_amp(library)
    curvature, curvature_pads = draw_curvature_mirror(library)
    powerdown, powerdown_pads = draw_powerdown(library)
    resistors, resistor_pads = draw_resistors(library)
    diodes, diode_pads = draw_diodes(library)

    # Floorplan: diodes and resistors along the bottom, over a channel for the
    # tracks that leave them downwards. The amplifier sits above them with PM4
    # and the power-down devices to its right, and the mirrors are on top. The amplifier and the mirrors are mirrored left to
    # right, so that the mirror drains land over the diode and resistor ends.
    # The blocks stand 0.6 um apart, and the supply tracks run over their edges.
    gap = 0.6
    pads = []

    def use(move, block_pads, choice):
        for net, picks in choice.items():
            name, indices = (net, picks) if isinstance(picks, list) else picks
            for index in indices:
                pads.append((name, move(block_pads[net][index])))

    def size(cell):
        return cell.bounding_box()[1]

    tracks = band(0.3, ["vd1"])
    tracks.update(band(0.3, ["vbe", "ladtop"]))
    bottom = tracks["vd1"] + WIDTH["vd1"] / 2 + WIRE_SPACE
    move = place(top, diodes, 0, bottom)
    use(move, diode_pads, {"vbe": [0], "va": [0], "vd1": [0], "vd3": [0], "VSS": [3]})
    move = place(top, resistors, size(diodes)[0] + gap, bottom)
    use(move, resistor_pads, {"vref": [0], "vb": [0, 1], "vd1": [0], "ladtop": [0], "va": [0], "vd3": [0],
                              "VSS": [1]})
    number, datatype = LAYER["met3"]
    blocked = [move((*low, *high)) for low, high in
               (polygon.bounding_box() for polygon in resistors.get_polygons(layer=number, datatype=datatype))]

    amp_y = bottom + max(size(diodes)[1], size(resistors)[1]) + gap
    move = place(top, amp, 0, amp_y, flip=True)
    use(move, amp_pads, {"inn": ("va", [0]), "inp": ("vb", [0]), "out": ("amp_out", [0]),
                         "vbn": [0], "vbnc": [0], "vbp": [0], "vbpc": [0],
                         "VDD": [0, 1], "VSS": [2, 3]})
    move = place(top, curvature, size(amp)[0] + gap, amp_y + size(amp)[1] - size(curvature)[1])
    use(move, curvature_pads, {"pgate": [0], "vd3": [0], "VDD": [0]})
    move = place(top, powerdown, size(amp)[0] + gap, amp_y)
    use(move, powerdown_pads, {"PD": [0], "pgate": [0], "vref": [0], "VDD": [0], "VSS": [0]})

    mirror_y = amp_y + size(amp)[1] + gap
    move = place(top, mirrors, 0, mirror_y, flip=True)
    use(move, mirror_pads, {"pgate": [0], "isense": [0], "va": [0], "vb": [0], "vref": [0],
                            "VDD": [0, 2], "VSS": [0]})

    # tracks: the bottom channel, supplies over the gaps between rows, signals in a band over the amplifier
    tracks.update({"VSS": amp_y - gap / 2, "VDD": mirror_y - gap / 2})
    tracks.update(band(amp_y + 18.0, ["PD", "vbn", "vbnc", "vbpc", "vbp", "amp_out", "va", "vb", "vd3",
                                      "vref", "isense", "pgate"]))
    lines = wire(top, pads, tracks, blocked)

    for net in PORTS + PROBES:
        x0, y0, x1, y1 = lines[net]
        label(top, "met3" if net in STRAPS else "met4", net, x0 + 0.3, (y0 + y1) / 2)
    check(top, places)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"corbit_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um^2")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except checks.LayoutError as error:
        raise SystemExit(f"corbit_core: {error}")
