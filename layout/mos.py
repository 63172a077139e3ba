"""MOSFET blocks of corbit_core: the PM0 to PM3 mirrors, the error amplifier and the power-down devices"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corbit_core import GRID, rect, cuts, via_stack  # noqa: E402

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


def centred(x0, y0, x1, y1):
    """Trim a box so that its centre lies on the grid.

    cuts() snaps every cut on its own, and a centre half a grid step off
    leaves some pitches 5 nm short of the cut spacing.
    """
    if round((x0 + x1) / GRID) % 2:
        x1 -= GRID
    if round((y0 + y1) / GRID) % 2:
        y1 -= GRID
    return x0, y0, x1, y1


def fill(cell, kind, x0, y0, x1, y1):
    cuts(cell, kind, *centred(x0, y0, x1, y1))


def via(cell, x0, y0, x1, y1):
    via_stack(cell, "met1", "met2", *centred(x0, y0, x1, y1))


def strip(cell, x0, y0, x1, y1, metal=True):
    """Contacts on a source or drain strip of diffusion, with li and met1 along it."""
    middle = (x0 + x1) / 2
    fill(cell, "licon", x0, y0 + 0.08, x1, y1 - 0.08)
    rect(cell, "li", middle - 0.085, y0, middle + 0.085, y1)
    if metal:
        fill(cell, "mcon", middle - 0.085, y0 + 0.06, middle + 0.085, y1 - 0.06)
        rect(cell, "met1", x0, y0, x1, y1)


def gate_bar(cell, x0, x1, y, metal=None):
    """Poly bar along x with its contact row from y to y + 0.17, strapped in li and in met1 over metal=(x0, x1)."""
    rect(cell, "poly", x0, y - 0.05, x1, y + 0.22)
    rect(cell, "npc", x0, y - 0.1, x1, y + 0.27)
    fill(cell, "licon", x0 + 0.1, y, x1 - 0.1, y + 0.17)
    rect(cell, "li", x0 + 0.02, y, x1 - 0.02, y + 0.17)
    if metal:
        mx0, mx1 = metal
        fill(cell, "mcon", max(mx0, x0) + 0.06, y, min(mx1, x1) - 0.06, y + 0.17)
        rect(cell, "met1", mx0, y - 0.03, mx1, y + 0.2)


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
        fill(cell, "licon", *box)
        if side in metal:
            fill(cell, "mcon", *box)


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
                    fill(self.cell, "mcon", tx0 + 0.03, y, tx1 - 0.03, y + 0.17)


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


# Mirror pairs of each row: three devices, three pairs a row each. Every triple of
# pair positions sums to 12, the centre of 0 to 8, so PM0, PM1 and PM2 all have
# their centroid at the middle of the array in x and in y. Rows 3 and 4 are
# rows 1 and 0 turned end for end.
MIRROR_ROWS = [
    {"va": (0, 4, 8), "vb": (1, 5, 6), "vref": (2, 3, 7)},
    {"va": (1, 5, 6), "vb": (2, 3, 7), "vref": (0, 4, 8)},
    {"va": (2, 3, 7), "vb": (0, 4, 8), "vref": (1, 5, 6)},
    {"va": (2, 3, 7), "vb": (1, 5, 6), "vref": (0, 4, 8)},
    {"va": (0, 4, 8), "vb": (2, 3, 7), "vref": (1, 5, 6)},
]


def draw_mirrors(library):
    """PM0 to PM2 in five rows of 10 um fingers, with PM3 as one more column on the middle rows."""
    cell = gdstk.Cell("corbit_core_mirrors")
    library.add(cell)
    pads = {}

    finger, length = 10.0, 6.0
    pitch = length + STRIP
    pairs = 9
    columns = 2 * pairs + 2
    sense_rows = (1, 2, 3)

    # Every p-diffusion must lie within 15 um of an n-tap, so ntap strips run
    # across the gaps above rows 1 and 3, and the poly stops at them: rows 0
    # and 1, rows 2 and 3 and row 4 each have their own stripes and pgate bar.
    tap_gap = 0.34 + RING + 0.19 + 0.17 + GATE_CONTACT
    x0, y0 = 3.4, 3.3
    row_y = [y0]
    for gap in (BAR_GAP, tap_gap, BAR_GAP, tap_gap):
        row_y.append(row_y[-1] + finger + gap)
    top = row_y[-1] + finger
    taps = [row_y[1] + finger + 0.34, row_y[3] + finger + 0.34]

    sense_strip = x0 + (columns + 1) * pitch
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
        rect(cell, "tap", 1.68, ty, ring_right + RING, ty + RING)
        rect(cell, "li", 1.68, ty, ring_right + RING, ty + RING)
        rect(cell, "nsdm", 1.68, ty - IMPLANT, ring_right + RING, ty + RING + IMPLANT)
        fill(cell, "licon", 2.18 + 0.2, ty + 0.165, ring_right - 0.2, ty + 0.335)

    # rows: outer VDD strip, dummy, nine drain-sharing pairs, dummy, VDD strip, then PM3 on the middle rows
    tracks = {"VDD": 0.6, "va": 3.1, "vb": 5.6, "vref": 8.1}
    for row, assignment in enumerate(MIRROR_ROWS):
        y = row_y[row]
        owner = {pair: net for net, places in assignment.items() for pair in places}
        items = ["VDD", length, "VDD"]
        for pair in range(pairs):
            items += [length, owner[pair], length, "VDD"]
        items += [length, "VDD"]
        if row in sense_rows:
            items += [length, "isense"]
        strips, _, _ = segment(cell, "p", x0, y, finger, items)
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
        ((4,), row_y[4] - GATE_CONTACT - 0.17, (top + GATE_CONTACT, ring_top)),
    ]
    sense_gate = gate_x(columns)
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
            sense_low, sense_high = row_y[sense[0]], row_y[sense[-1]] + finger
            rect(cell, "poly", sense_gate, min(sense_low - 0.13, contact), sense_gate + length,
                 max(sense_high + 0.13, contact + 0.17))
            gate_bar(cell, sense_gate, sense_gate + length, contact, metal=(sense_gate, strap_end))
        gate_bar(cell, gate_x(1), gate_x(columns - 1) - STRIP, contact, metal=(pgate_x, strap_end))
    rect(cell, "met1", pgate_x, groups[0][1] - 0.03, pgate_x + 0.6, top + 0.4)

    # PM3 drain runs up its strip to the top
    sx = strip_x(columns + 1)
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

    # x of the three sections, each centred
    pair_width = 6 * long_gate + 7 * STRIP
    x_pair = centre - pair_width / 2
    x_fold = centre - (6 * long_gate + 12 * STRIP + 4 + 4 * 0.27) / 2
    x_mirror = centre - (6 * long_gate + 10 * STRIP + 2 + 0.27) / 2

    # y of every row and gap, bottom up
    mirror_y = 5.6
    mirror_row = 2.0
    mirror_top = mirror_y + 2 * mirror_row + BAR_GAP
    well_bottom = 10.6
    pair_y = 13.3
    pair_gap = 1.0
    pair_top = pair_y + 20 + pair_gap
    fold_y = 36.7
    fold_top = fold_y + 20 + BAR_GAP
    height = fold_top + 3.1
    rect(cell, "boundary", 0, 0, width, height)

    # windows over the long gates where trunks can cross every section
    def lane(column, offset):
        if column < 3:
            return x_pair + STRIP + column * pitch + offset
        return x_pair + STRIP + column * pitch + (x_pair - x_fold) + offset

    # substrate ring
    ring(cell, "p", 0.45, 0.45, width - 0.45, height - 0.45)

    # nfet mirror: two rows of 2 um fingers, a and b crossed, xna and xnb at the break
    mirror_rows = [
        (["VSS", 20, "VSS", 20, "ma1", 20, "na", 1, "diode"], ["out", 1, "nb", 20, "mb1", 20, "VSS", 20, "VSS"]),
        (["VSS", 20, "VSS", 20, "mb1", 20, "nb", 1, "out"], ["diode", 1, "na", 20, "ma1", 20, "VSS", 20, "VSS"]),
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

    # tail source, left of the mirror
    x_tail = x_mirror - 0.27 - 2 * STRIP - 4.0
    tail_y = mirror_top - 5.0
    strips_tail, gates_tail, _ = segment(cell, "n", x_tail, tail_y, 5.0, ["VSS", 4.0, "tail"])
    (gx0, gx1), = gates_tail
    tail_bar = tail_y - GATE_CONTACT - 0.17
    rect(cell, "poly", gx0, tail_bar - 0.05, gx1, mirror_top + 0.13)
    rect(cell, "nsdm", x_tail, tail_y - IMPLANT, x_mirror, mirror_top + IMPLANT)
    gate_bar(cell, gx0, gx1, tail_bar, metal=(gx0 + 0.04, gx1 - 0.04))
    vbn_x = (gx0 + gx1) / 2
    rect(cell, "met1", vbn_x - 0.2, 1.2, vbn_x + 0.2, tail_bar)
    rect(cell, "li", 0.95, tail_y + 2.0, x_tail + STRIP - 0.06, tail_y + 3.0)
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
        rect(cell, "tap", x, 11.0, x + RING, hole[3] + 0.77)
        rect(cell, "li", x, 11.0, x + RING, hole[3] + 0.77)
        rect(cell, "nsdm", x - IMPLANT, 11.0 - IMPLANT, x + RING + IMPLANT, hole[3] + 0.77 + IMPLANT)
        fill(cell, "licon", x + 0.165, 11.7, x + 0.335, hole[3] + 0.1)
    rect(cell, "tap", ntap_x[0], 11.0, ntap_x[1] + RING, 11.5)
    rect(cell, "li", ntap_x[0], 11.0, ntap_x[1] + RING, 11.5)
    rect(cell, "nsdm", ntap_x[0] - IMPLANT, 11.0 - IMPLANT, ntap_x[1] + RING + IMPLANT, 11.5 + IMPLANT)
    fill(cell, "licon", ntap_x[0] + 0.165, 11.165, ntap_x[1] + 0.335, 11.335)
    tail_ring = (hole[0] + 0.13, hole[1] + 0.13, hole[2] - 0.13, hole[3] - 0.13)
    ring(cell, "p", *tail_ring)
    wires.bar("tail", tail_ring[0], tail_ring[2], tail_ring[1] + 0.165)

    pair_rows = [
        ["tail", 20, "tail", 20, "folda", 20, "tail", 20, "foldb", 20, "tail", 20, "tail"],
        ["tail", 20, "tail", 20, "foldb", 20, "tail", 20, "folda", 20, "tail", 20, "tail"],
    ]
    pair_gates = [("inp", "inn"), ("inn", "inp")]
    pair_strips = []
    for index, items in enumerate(pair_rows):
        y = pair_y + index * (10 + pair_gap)
        strips, gates, _ = segment(cell, "n", x_pair, y, 10.0, items)
        pair_strips.append(strips)
        if index == 0:
            contact, low, high = y - GATE_CONTACT - 0.17, y - GATE_CONTACT - 0.22, y + 10 + 0.13
            ring_edge = tail_ring[1] + RING
        else:
            contact, low, high = y + 10 + GATE_CONTACT, y - 0.13, y + 10 + GATE_CONTACT + 0.22
            ring_edge = tail_ring[3] - RING
        for gx0, gx1 in gates:
            rect(cell, "poly", gx0, low, gx1, high)
        for dummy in (0, 5):
            gx0, gx1 = gates[dummy]
            gate_bar(cell, gx0, gx1, contact)
            li_low, li_high = sorted((contact + 0.085, ring_edge))
            rect(cell, "li", gx0 + 5, li_low, gx1 - 5, li_high)
        for net, first in zip(pair_gates[index], (1, 3)):
            gate_bar(cell, gates[first][0], gates[first + 1][1], contact)
            wires.bar(net, gates[first][0], gates[first + 1][1], contact)
    rect(cell, "lvtn", gates[0][0] - 0.18, pair_y - 0.18, gates[-1][1] + 0.18, pair_top + 0.18)

    # fold sources and pfet cascodes: the cascodes sit in the break, one 2 um finger a row
    fold_rows = [
        (["VDD", 20, "VDD", 20, "pa1", 20, "folda"], ["folda", 2, "diode"], ["out", 2, "foldb"],
         ["foldb", 20, "pb1", 20, "VDD", 20, "VDD"]),
        (["VDD", 20, "VDD", 20, "pb1", 20, "foldb"], ["foldb", 2, "out"], ["diode", 2, "folda"],
         ["folda", 20, "pa1", 20, "VDD", 20, "VDD"]),
    ]
    fold_strips, fold_drains = [], []
    for index, (left, island_left, island_right, right) in enumerate(fold_rows):
        y = fold_y + index * (10 + BAR_GAP)
        island_y = y + 8.0 if index == 0 else y
        strips_a, gates_a, x = segment(cell, "p", x_fold, y, 10.0, left)
        strips_b, gates_b, x = segment(cell, "p", x + 0.27, island_y, 2.0, island_left)
        strips_c, gates_c, x = segment(cell, "p", x + 0.27, island_y, 2.0, island_right)
        strips_d, gates_d, _ = segment(cell, "p", x + 0.27, y, 10.0, right)
        rect(cell, "psdm", strips_a[-1][2], island_y - IMPLANT, strips_d[0][1], island_y + 2 + IMPLANT)
        # each island's outer strip joins the fold node beside it
        rect(cell, "met1", strips_a[-1][1], island_y, strips_b[0][2], island_y + 2)
        rect(cell, "met1", strips_c[-1][1], island_y, strips_d[0][2], island_y + 2)
        fold_strips.append(strips_a + strips_d)
        fold_drains.append([strips_b[-1], strips_c[0]])
    fold_gates = gates_a + gates_b + gates_c + gates_d
    fold_bar = fold_y + 10 + GATE_CONTACT
    top_contact = fold_top + GATE_CONTACT
    for index, (gx0, gx1) in enumerate(fold_gates):
        if index in (0, 7):
            rect(cell, "poly", gx0, fold_y - 0.13, gx1, top_contact + 0.22)
            gate_bar(cell, gx0, gx1, top_contact)
            rect(cell, "li", gx0 + 5, top_contact + 0.085, gx1 - 5, fold_top + 0.6)
        elif index == 3:
            rect(cell, "poly", gx0, fold_y + 8 - 0.13, gx1, top_contact + 0.22)
            gate_bar(cell, gx0, gx1, top_contact, metal=(gx0 + 0.04, gx1 - 0.04))
        elif index == 4:
            rect(cell, "poly", gx0, fold_y + 8 - 0.13, gx1, fold_y + 10 + BAR_GAP + 2 + 0.13)
        else:
            rect(cell, "poly", gx0, fold_y - 0.13, gx1, fold_top + 0.13)
    gate_bar(cell, fold_gates[1][0], fold_gates[2][1], fold_bar)
    gate_bar(cell, fold_gates[3][0], fold_gates[4][1], fold_bar)
    gate_bar(cell, fold_gates[5][0], fold_gates[6][1], fold_bar)
    wires.bar("vbp", fold_gates[1][0], fold_gates[2][1], fold_bar)
    vbpc_x = (fold_gates[3][0] + fold_gates[3][1]) / 2

    # vbp bars joined over the cascode bar in met2
    strap = []
    for x in (fold_gates[2][1] - 3.0, fold_gates[5][0] + 3.0):
        fill(cell, "mcon", x - 0.14, fold_bar, x + 0.14, fold_bar + 0.17)
        rect(cell, "met1", x - 0.2, fold_y + 10.16, x + 0.2, fold_y + 10.48)
        via(cell, x - 0.2, fold_y + 10.16, x + 0.2, fold_y + 10.48)
        strap.append(x)
    rect(cell, "met2", strap[0] - 0.2, fold_y + 10.16, strap[1] + 0.2, fold_y + 10.48)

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
        "tail": lane(0, 8), "inn_a": lane(1, 2), "vbp": lane(1, 3), "folda": lane(1, 10),
        "mb1": lane(2, 1), "diode": lane(2, 5), "inp_a": lane(2, 14), "inp_b": lane(3, 2),
        "out": lane(3, 10), "ma1": lane(3, 14), "foldb": lane(4, 6), "inn_b": lane(4, 14),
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
    for index, plan in enumerate(fold_plan):
        y = fold_y + index * (10 + BAR_GAP)
        tracks(fold_strips[index] + fold_drains[index], y, plan, reach)
        for net, offset, size in plan:
            if net == "VDD":
                via(cell, 1.68, y + offset, 2.18, y + offset + size)
                via(cell, width - 2.18, y + offset, width - 1.68, y + offset + size)
    # the cascode drains reach their tracks down or up the break
    for index, y_from in ((0, fold_y + 8), (1, fold_y + 10 + BAR_GAP + 2)):
        y = fold_y + index * (10 + BAR_GAP)
        for net, offset, size in fold_plan[index]:
            if net in ("diode", "out"):
                for name, sx0, sx1 in fold_drains[index]:
                    if name == net:
                        rect(cell, "met1", sx0, min(y_from, y + offset), sx1, max(y_from, y + offset + size))

    pair_plan = [("folda", 1.5, 1.0), ("foldb", 4.5, 1.0), ("tail", 7.5, 1.0)]
    for index in (0, 1):
        tracks(pair_strips[index], pair_y + index * (10 + pair_gap), pair_plan, reach)

    # mirror nodes leave the rows to tracks below and above; each row's drains cross to the other's
    below_plan = [("ma1", 2.7), ("mb1", 3.4), ("na", 4.1), ("nb", 4.1), ("diode", 4.8), ("out", 4.8)]
    above_plan = [("out", 10.6), ("mb1", 10.6), ("diode", 11.3), ("ma1", 11.3), ("na", 12.0), ("nb", 12.7)]
    for strips, plan, edge in ((mirror_strips[0], below_plan, mirror_y), (mirror_strips[1], above_plan, mirror_top)):
        for net, y in plan:
            for name, sx0, sx1 in strips:
                if name == net:
                    rect(cell, "met1", sx0, min(y, edge), sx1, max(y + 0.45, edge))
            tracks(strips, 0, [(net, y, 0.45)], reach)

    # Trunks. Each input reaches its gates in the lower row from below and in the
    # upper row from above, and the two change over in the gap between the
    # rows: inp joins there in met1 and inn in met2.
    pair_mid = pair_y + 10 + pair_gap / 2
    pb_bar = pair_top + GATE_CONTACT + 0.17

    def fold_track(row, net):
        offset = {name: offset for name, offset, _ in fold_plan[row]}[net]
        return fold_y + row * (10 + BAR_GAP) + offset

    def pair_track(row, net):
        offset = {name: offset for name, offset, _ in pair_plan}[net]
        return pair_y + row * (10 + pair_gap) + offset

    wires.trunk("tail", lanes["tail"], mirror_top + 0.16, pair_track(1, "tail") + 1.0)
    wires.trunk("inn", lanes["inn_a"], pair_mid - 0.2, pb_bar + 0.1)
    wires.trunk("inp", lanes["inp_b"], pair_mid - 0.2, pb_bar + 0.1)
    wires.trunk("inp", lanes["inp_a"], 1.2, pair_mid + 0.2)
    wires.trunk("inn", lanes["inn_b"], 1.2, pair_mid + 0.2)
    rect(cell, "met1", lanes["inp_a"] - 0.2, pair_mid - 0.2, lanes["inp_b"] + 0.2, pair_mid + 0.2)
    for net in ("inn_a", "inn_b"):
        via(cell, lanes[net] - 0.2, pair_mid - 0.2, lanes[net] + 0.2, pair_mid + 0.2)
    rect(cell, "met2", lanes["inn_a"] - 0.2, pair_mid - 0.2, lanes["inn_b"] + 0.2, pair_mid + 0.2)
    wires.trunk("folda", lanes["folda"], pair_track(0, "folda"), fold_track(1, "folda") + 0.8)
    wires.trunk("foldb", lanes["foldb"], pair_track(0, "foldb"), fold_track(1, "foldb") + 0.8)
    wires.trunk("diode", lanes["diode"], 4.8, fold_track(1, "diode") + 0.8)
    wires.trunk("out", lanes["out"], 1.2, fold_track(1, "out") + 0.8)
    wires.trunk("ma1", lanes["ma1"], 2.7, 11.75)
    wires.trunk("mb1", lanes["mb1"], 3.4, 11.05)
    wires.trunk("na", lanes["na"], 4.1, 12.45)
    wires.trunk("nb", lanes["nb"], 4.1, 13.15)
    wires.trunk("pa1", lanes["pa1"], fold_track(0, "pa1"), fold_track(1, "pa1") + 0.8)
    wires.trunk("pb1", lanes["pb1"], fold_track(0, "pb1"), fold_track(1, "pb1") + 0.8)
    wires.trunk("vbp", lanes["vbp"], fold_bar - 0.1, fold_top + 0.9)
    wires.finish()

    # pads: bias and input lines on the edges, supplies on the rings
    def ring_metal(x0, y0, x1, y1):
        rect(cell, "met1", x0, y0, x1, y1)
        fill(cell, "mcon", x0 + 0.06, y0 + 0.165, x1 - 0.06, y1 - 0.165)
        return (x0, y0, x1, y1)

    for net, x in (("vbn", vbn_x), ("inp", lanes["inp_a"]), ("out", lanes["out"]), ("inn", lanes["inn_b"])):
        pad(cell, pads, net, x - 0.6, 1.2, x + 0.6, 2.4, landing=(x - 0.2, 1.2, x + 0.2, 2.4))
    vbnc_x = centre
    rect(cell, "li", vbnc_x - 0.3, 1.3, vbnc_x + 0.3, below + 0.1)
    fill(cell, "mcon", vbnc_x - 0.24, 1.35, vbnc_x + 0.24, 2.25)
    rect(cell, "met1", vbnc_x - 0.3, 1.3, vbnc_x + 0.3, 2.3)
    pad(cell, pads, "vbnc", vbnc_x - 0.6, 1.2, vbnc_x + 0.6, 2.4, landing=(vbnc_x - 0.3, 1.3, vbnc_x + 0.3, 2.3))
    top_pad = fold_top - 0.2
    pad(cell, pads, "vbp", lanes["vbp"] - 0.6, top_pad, lanes["vbp"] + 0.6, top_pad + 1.2,
        landing=(lanes["vbp"] - 0.2, top_pad, lanes["vbp"] + 0.2, fold_top + 0.9))
    rect(cell, "met1", vbpc_x - 0.2, top_contact - 0.075, vbpc_x + 0.2, top_contact + 0.245)
    pad(cell, pads, "vbpc", vbpc_x - 0.6, top_pad, vbpc_x + 0.6, top_pad + 1.2,
        landing=(vbpc_x - 0.2, top_contact - 0.075, vbpc_x + 0.2, top_contact + 0.245))
    for x in (12.0, 100.0):
        land = ring_metal(x, ring_top, x + 3.0, ring_top + RING)
        pad(cell, pads, "VDD", x, top_pad, x + 3.0, top_pad + 3.0, landing=land)
    for x in (20.0, 110.0):
        land = ring_metal(x, height - 0.95, x + 3.0, height - 0.45)
        pad(cell, pads, "VSS", x, height - 3.3, x + 3.0, height - 0.3, landing=land)
    for x in (9.0, width - 12.0):
        land = ring_metal(x, 0.45, x + 3.0, 0.95)
        pad(cell, pads, "VSS", x, 0.3, x + 3.0, 3.3, landing=land)
    return cell, pads
