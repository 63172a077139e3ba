#!/usr/bin/env python3
"""Draw corbit_core with gdstk: python3 layout/corbit_core.py build/gds/corbit_core.gds"""

import math
import sys
from pathlib import Path

import gdstk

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


def main(argv):
    out = Path(argv[1] if len(argv) > 1 else "build/gds/corbit_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("corbit", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("corbit_core")
    library.add(top)
    library.write_gds(out)


if __name__ == "__main__":
    main(sys.argv)
