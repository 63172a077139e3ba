#!/usr/bin/env python3
"""Bipolar and resistor blocks of corbit_core, drawn with gdstk."""

import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corbit_core import LAYER, rect, label, cuts, via_stack  # noqa: E402,F401

KIT_GDS = "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# layers at least this far inside a block's edge, wells further
EDGE = 0.3
WELL_EDGE = 1.5
PAD = 1.5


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

# bottom row first; 0 D0, 1 D1, 2 D2, . dummy
PNP_PLAN = [
    ".....",
    "..2..",
    ".....",
    ".111.",
    ".101.",
    ".111.",
    ".....",
]
PNP_NET = {"0": "va", "1": "vd1", "2": "vbe", ".": "VSS"}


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
        return via_stack(cell, "met1", "met2", cx - half, cy - half, cx + half, cy + half)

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
    (d2_column, d2_row), = [(c, r) for r, line in enumerate(PNP_PLAN) for c, kind in enumerate(line) if kind == "2"]
    cx, cy = centre(d2_column, d2_row)
    via_on_emitter(d2_column, d2_row, riser)
    rect(cell, "met2", cx - riser, bottom, cx + riser, cy + riser)
    pads["vbe"].append((cx - riser, bottom, cx + riser, bottom + PAD))

    # VSS pads on dummy emitters clear of the risers
    taken = {(c, 0) for c in (d2_column,)} | {(c, rows - 1) for c in range(low_c, high_c + 1)}
    for row in (0, rows - 1):
        for column in range(columns):
            if (column, row) in taken:
                continue
            x, y = pnp_origin(column, row)
            low, high = PNP_EMITTER
            via_stack(cell, "met1", "met2", x + low, y + low, x + high, y + high)
            pads["VSS"].append((x + low, y + low, x + high, y + high))
    return cell, pads
