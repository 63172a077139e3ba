"""Bipolar and resistor blocks of corbit_core, drawn with gdstk."""

import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corbit_core import CUT, rect, cuts, via_stack  # noqa: E402

KIT_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# block margin and landing pads
EDGE = 0.3
PAD = 1.5


def snug(kind, x0, y0, x1, y1, margin=0.0):
    """Trim a box so that cuts() centres its array on the grid.

    cuts() snaps each cut on its own, and an array centred half a grid step off
    comes out with some spaces a step short, so the slack is kept even.
    """
    size, space, _, _ = CUT[kind]
    step = 0.005
    box = [x0, y0, x1, y1]
    for low, high in ((0, 2), (1, 3)):
        span = box[high] - box[low] - 2 * margin
        count = max(1, int((span - size) // (size + space) + 1 + 1e-9))
        slack = round((span - (count - 1) * (size + space) - size) / step)
        box[high] = round(box[high] - (slack % 2) * step, 3)
    return tuple(box)


def stack(cell, x0, y0, x1, y1):
    """met1 to met2 over a box, its vias on the grid."""
    box = snug("via", x0, y0, x1, y1, max(CUT["via"][2:]))
    via_stack(cell, "met1", "met2", *box)
    return box


def boundary(cell, width, height):
    rect(cell, "boundary", 0, 0, width, height)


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

# rows from the bottom, with D0 as 0, D1 as 1, D2 as 2 and dummies as dots
PNP_PLAN = [
    ".....",
    "..2..",
    ".....",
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
    boundary(cell, width, height)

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
        return stack(cell, cx - half, cy - half, cx + half, cy + half)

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

    pads = {"VSS": [], "va": [], "vd1": [], "vbe": []}
    top, bottom = height - EDGE, EDGE
    riser = PAD / 2

    # risers to the top edge: D0 in the middle, D1 from both top corners
    cx, cy = centre((low_c + high_c) // 2, (low_r + high_r) // 2)
    via_on_emitter((low_c + high_c) // 2, (low_r + high_r) // 2, riser)
    rect(cell, "met2", cx - riser, cy - riser, cx + riser, top)
    pads["va"].append((cx - riser, top - PAD, cx + riser, top))
    for column in (low_c, high_c):
        cx, cy = centre(column, high_r)
        via_on_emitter(column, high_r, riser)
        rect(cell, "met2", cx - riser, cy - riser, cx + riser, top)
        pads["vd1"].append((cx - riser, top - PAD, cx + riser, top))

    # D2 down to the bottom edge
    d2_row = next(r for r, line in enumerate(PNP_PLAN) if "2" in line)
    d2_column = PNP_PLAN[d2_row].index("2")
    cx, cy = centre(d2_column, d2_row)
    via_on_emitter(d2_column, d2_row, riser)
    rect(cell, "met2", cx - riser, bottom, cx + riser, cy + riser)
    pads["vbe"].append((cx - riser, bottom, cx + riser, bottom + PAD))

    # VSS pads on dummy emitters clear of the risers
    taken = {(d2_column, 0)} | {(c, rows - 1) for c in range(low_c, high_c + 1)}
    for row in (0, rows - 1):
        for column in range(columns):
            if (column, row) in taken:
                continue
            x, y = pnp_origin(column, row)
            low, high = PNP_EMITTER
            pads["VSS"].append(stack(cell, x + low, y + low, x + high, y + high))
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
UNIT_MET1 = (0.02, 0.06, 2.83, 2.105)  # bottom head, unit coordinates
# 0.48 of poly between units (poly.9) in both directions
UNIT_PITCH_X = UNIT_WIDTH + 0.48
UNIT_PITCH_Y = UNIT_LENGTH + 0.48

RING_GAP = 0.6
RING_WIDTH = 0.6
PSDM_OVER_TAP = 0.125
ARRAY_ORIGIN = EDGE + PSDM_OVER_TAP + RING_WIDTH + RING_GAP
CORNER_PAD = 3.2

# rows from the bottom, with R2 units as 2, R1 units as the letters a to m in
# series order and dummies (both ends on VSS) as dots
# R1's 13 units sit on a lattice that is symmetric about both axes of the
# array, so R1 and R2 share their centroid. Row 2 gives up two units to dummies.
# R1 ends at m, whose top head is the one in the top row free of R2's met2.
RES_PLAN = [
    ".222a2222222b2222222c222.",
    ".2222222e2222222d2222222.",
    "..22f2222222g2222222h22..",
    ".2222222j2222222i2222222.",
    ".222k2222222m2222222l222.",
]
R1_UNITS = "abcdefghijklm"

# column of the met2 run that takes a chain from row r to row r + 1
R2_TURNS = {0: 23, 1: 1, 2: 23}
R1_TURNS = {0: 18, 1: 0, 2: 21, 3: 6}

# R1 runs on two met2 tracks over the bodies of its own row, reached from a
# bottom head by a met1 stub up to the lower track, from a top head down to the upper
TRACK = {"bottom": 3.7, "top": 6.46}
TRACK_HALF = 0.5
JUMPER_HALF = 0.75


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


def column_centre(column):
    return unit_origin(0, column)[0] + UNIT_WIDTH / 2


def draw_unit(cell, x, y):
    rect(cell, "poly", x, y, x + UNIT_WIDTH, y + UNIT_LENGTH)
    rect(cell, "polyres", x, y + UNIT_HEAD, x + UNIT_WIDTH, y + UNIT_HEAD + UNIT_BODY)
    rect(cell, "npc", x - 0.095, y - 0.095, x + UNIT_WIDTH + 0.095, y + UNIT_LENGTH + 0.095)
    for bottom in (y + 0.08, y + UNIT_LENGTH - 0.08 - SLOT[1]):
        for left in UNIT_SLOTS:
            rect(cell, "licon", x + left, bottom, x + left + SLOT[0], bottom + SLOT[1])
    for low, high in ((0, UNIT_LI), (UNIT_LENGTH - UNIT_LI, UNIT_LENGTH)):
        rect(cell, "li", x, y + low, x + UNIT_WIDTH, y + high)
    x0, y0, x1, y1 = UNIT_MET1
    for low, high in ((y0, y1), (UNIT_LENGTH - y1, UNIT_LENGTH - y0)):
        rect(cell, "met1", x + x0, y + low, x + x1, y + high)
        cuts(cell, "mcon", *snug("mcon", x + x0 + 0.06, y + low + 0.06, x + x1 - 0.06, y + high - 0.06))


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
            cuts(cell, "licon", *snug("licon", left + 0.2, mid - 0.085, right - 0.2, mid + 0.085))
        else:
            mid = (left + right) / 2
            cuts(cell, "licon", *snug("licon", mid - 0.085, bottom + margin, mid + 0.085, top - margin))
    rect(cell, "psdm", x0 - PSDM_OVER_TAP, y0 - PSDM_OVER_TAP, x1 + PSDM_OVER_TAP, y1 + PSDM_OVER_TAP)


def res_chains(plan):
    """Units of R1 and R2 in series order, each with the head it is entered by and left by.

    R2 runs along the rows, turning at their ends, and its units in a row are
    joined head to head, so a row of R2 is entered at the bottom and its sides
    alternate. R1 is joined over the bodies and alternates sides throughout.
    """
    flip = {"bottom": "top", "top": "bottom"}
    found = {mark: (row, line.index(mark))
             for row, line in enumerate(plan) for mark in line if mark in R1_UNITS}
    if sorted(found) != sorted(R1_UNITS):
        raise SystemExit("every R1 unit must appear once in the plan")
    chains = {"1": [], "2": []}
    for index, mark in enumerate(R1_UNITS):
        side = "bottom" if index % 2 == 0 else "top"
        chains["1"].append((*found[mark], side, flip[side]))
    for row, line in enumerate(plan):
        columns = [column for column, mark in enumerate(line) if mark == "2"]
        if row % 2:
            columns.reverse()
        side = "bottom"
        for column in columns:
            chains["2"].append((row, column, side, flip[side]))
            side = flip[side]
    return chains


def draw_resistors(library):
    cell = gdstk.Cell("corbit_core_resistors")
    library.add(cell)
    rows, columns = len(RES_PLAN), len(RES_PLAN[0])
    width = 2 * ARRAY_ORIGIN + (columns - 1) * UNIT_PITCH_X + UNIT_WIDTH
    height = 2 * ARRAY_ORIGIN + (rows - 1) * UNIT_PITCH_Y + UNIT_LENGTH
    boundary(cell, width, height)

    for row in range(rows):
        for column in range(columns):
            draw_unit(cell, *unit_origin(row, column))
    x0, y0 = unit_origin(0, 0)
    x1, y1 = unit_origin(rows - 1, columns - 1)
    x1, y1 = x1 + UNIT_WIDTH, y1 + UNIT_LENGTH
    rect(cell, "rpm", x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    ring = EDGE + PSDM_OVER_TAP
    ptap_ring(cell, ring, ring, width - ring, height - ring, RING_WIDTH)

    def head_via(row, column, side, half=None):
        left, bottom, right, top = head_box(row, column, side, "met1")
        if half is not None:
            centre = column_centre(column)
            left, right = centre - half, centre + half
        return stack(cell, left, bottom, right, top)

    def bridge(row, column, side):
        """li and met1 from a head to the same head of the next unit to the right."""
        left, bottom, right, top = head_box(row, column, side, "li")
        rect(cell, "li", right, bottom, right + 0.48, top)
        left, bottom, right, top = head_box(row, column, side, "met1")
        rect(cell, "met1", right, bottom, right + 0.52, top)

    def jumper(start, end, column):
        """met2 from one head to another, along the head rows and up a column."""
        a = head_via(*start, JUMPER_HALF)
        b = head_via(*end, JUMPER_HALF)
        centre = column_centre(column)
        left, right = centre - JUMPER_HALF, centre + JUMPER_HALF
        rect(cell, "met2", min(a[0], left), a[1], max(a[2], right), a[3])
        rect(cell, "met2", left, min(a[1], b[1]), right, max(a[3], b[3]))
        rect(cell, "met2", min(b[0], left), b[1], max(b[2], right), b[3])

    def stub(row, column, side):
        """met1 from a head into the body to its track, and a via up to met2."""
        centre = column_centre(column)
        track = unit_origin(row, column)[1] + TRACK[side]
        left, bottom, right, top = head_box(row, column, side, "met1")
        if side == "bottom":
            rect(cell, "met1", centre - TRACK_HALF, top - 0.1, centre + TRACK_HALF, track + TRACK_HALF)
        else:
            rect(cell, "met1", centre - TRACK_HALF, track - TRACK_HALF, centre + TRACK_HALF, bottom + 0.1)
        stack(cell, centre - TRACK_HALF, track - TRACK_HALF, centre + TRACK_HALF, track + TRACK_HALF)
        return centre, track

    def run(a, b):
        (xa, ya), (xb, yb) = a, b
        rect(cell, "met2", min(xa, xb) - TRACK_HALF, min(ya, yb) - TRACK_HALF,
             max(xa, xb) + TRACK_HALF, max(ya, yb) + TRACK_HALF)

    chains = res_chains(RES_PLAN)

    # R2, head to head
    for (row, column, _, out), (row2, column2, entry, _) in zip(chains["2"], chains["2"][1:]):
        if row == row2:
            if out != entry or abs(column2 - column) not in (1, 2):
                raise SystemExit(f"R2 cannot join ({row}, {column}) to ({row2}, {column2})")
            if abs(column2 - column) == 1:
                bridge(row, min(column, column2), out)
            else:
                left = head_via(row, min(column, column2), out)
                right = head_via(row, max(column, column2), out)
                rect(cell, "met2", left[0], left[1], right[2], right[3])
        elif out == "top" and entry == "bottom" and column == column2:
            left, bottom, right, top = head_box(row, column, "top", "li")
            rect(cell, "li", left, top, right, top + 0.48)
            left, bottom, right, top = head_box(row, column, "top", "met1")
            rect(cell, "met1", left, top, right, top + 0.6)
        else:
            jumper((row, column, out), (row2, column2, entry), R2_TURNS[row])

    # R1 over the bodies
    for (row, column, _, out), (row2, column2, entry, _) in zip(chains["1"], chains["1"][1:]):
        a, b = stub(row, column, out), stub(row2, column2, entry)
        if row == row2:
            run(a, b)
        else:
            turn = column_centre(R1_TURNS[row])
            run(a, (turn, a[1]))
            run((turn, a[1]), (turn, b[1]))
            run((turn, b[1]), b)

    # dummies to the ring
    ring_inner = ring + RING_WIDTH
    for row, line in enumerate(RES_PLAN):
        for column, mark in enumerate(line):
            if mark != ".":
                continue
            for side in ("bottom", "top"):
                left, bottom, right, top = head_box(row, column, side, "li")
                if column == 0:
                    rect(cell, "li", ring_inner, bottom, left, top)
                elif column == columns - 1:
                    rect(cell, "li", right, bottom, width - ring_inner, top)
                elif line[column - 1] == ".":
                    bridge(row, column - 1, side)
                else:
                    bridge(row, column, side)

    # pads: chain ends run to the nearer edge, VSS at the corners
    pads = {"VSS": [], "vb": [], "vd1": [], "vref": [], "ladtop": []}
    top_edge = height - EDGE
    for net, chain, index in (("vref", "2", 0), ("vb", "1", 0), ("ladtop", "2", -1), ("vd1", "1", -1)):
        row, column, entry, out = chains[chain][index]
        side = entry if index == 0 else out
        if row == 0 and side == "bottom":
            left, bottom, right, top = head_via(row, column, side)
            pads[net].append(rect(cell, "met2", left, EDGE, right, top))
        elif row == rows - 1 and side == "top":
            left, bottom, right, top = head_via(row, column, side)
            pads[net].append(rect(cell, "met2", left, bottom, right, top_edge))
        elif row == rows - 1:
            left, bottom, right, top = head_via(row, column, side, JUMPER_HALF)
            rect(cell, "met2", left, bottom, right, top_edge)
            pads[net].append((left, top_edge - PAD, right, top_edge))
        else:
            raise SystemExit(f"{net} has no way out from ({row}, {column}) {side}")

    far = ring + CORNER_PAD
    for flip_x in (False, True):
        for flip_y in (False, True):
            corner = [
                (ring, ring, ARRAY_ORIGIN, far),
                (ring, ring, far, ARRAY_ORIGIN),
                (ring + 0.06, ring + 0.06, ARRAY_ORIGIN - 0.06, far - 0.06),
                (ARRAY_ORIGIN + 0.2, ring + 0.06, far - 0.06, ARRAY_ORIGIN - 0.06),
                (ring, ring, far, far),
            ]
            corner = [mirror(box, width if flip_x else None, height if flip_y else None) for box in corner]
            rect(cell, "li", *corner[0])
            rect(cell, "li", *corner[1])
            cuts(cell, "mcon", *snug("mcon", *corner[2]))
            cuts(cell, "mcon", *snug("mcon", *corner[3]))
            pads["VSS"].append(stack(cell, *corner[4]))
    return cell, pads
