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


# Top cell
#
# Blocks keep met3 and met4 free. Each net of the core gets one horizontal met4
# track, and each pad that the net uses gets a met3 stub straight up or down to
# that track. The placement and the tracks below are chosen by hand; the script
# only refuses a plan in which two stubs or two tracks of different nets touch.

WIRE = 0.5          # met3 stubs and met4 tracks
POWER_WIRE = 1.2
WIRE_SPACE = 0.3

PORTS = ["VDD", "VSS", "PD", "vbn", "vbnc", "vbp", "vbpc", "amp_out", "pgate", "vref",
         "ladtop", "vbe", "isense"]
PROBES = ["va", "vb", "vd1"]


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
    return (a[0] < b[2] + space and b[0] < a[2] + space
            and a[1] < b[3] + space and b[1] < a[3] + space)


def wire(top, pads, tracks, width):
    """Stubs from every (net, pad) to the net's track, and the tracks themselves."""
    stubs = []
    spans = {}
    for net, (x0, y0, x1, y1) in pads:
        x = snap((x0 + x1) / 2)
        y = snap((y0 + y1) / 2)
        half = WIRE / 2
        track = tracks[net]
        via_stack(top, "met2", "met3", x - half, y - half, x + half, y + half)
        stub = (x - half, min(y, track) - half, x + half, max(y, track) + half)
        rect(top, "met3", *stub)
        stubs.append((net, stub))
        via_stack(top, "met3", "met4", x - half, track - half, x + half, track + half)
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x - half), max(high, x + half))

    lines = []
    for net, (low, high) in spans.items():
        half = width.get(net, WIRE) / 2
        line = (0.0 if net in PORTS + PROBES else low, tracks[net] - half, high, tracks[net] + half)
        rect(top, "met4", *line)
        lines.append((net, line))

    for shapes, layer in ((stubs, "met3"), (lines, "met4")):
        for index, (net, box) in enumerate(shapes):
            for other, other_box in shapes[index + 1:]:
                if net != other and overlaps(box, other_box, WIRE_SPACE):
                    raise SystemExit(f"{layer} of {net} at {box} touches {other} at {other_box}")
    return dict(lines)


def main(argv):
    import mos
    import passive

    out = Path(argv[1] if len(argv) > 1 else "build/gds/corbit_core.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library("corbit", unit=1e-6, precision=1e-9)
    top = gdstk.Cell("corbit_core")
    library.add(top)

    mirrors, mirror_pads = mos.draw_mirrors(library)
    amp, amp_pads = mos.draw_amp(library)
    powerdown, powerdown_pads = mos.draw_powerdown(library)
    resistors, resistor_pads = passive.draw_resistors(library)
    diodes, diode_pads = passive.draw_diodes(library)

    # Floorplan: diodes and resistors along the bottom, the amplifier above them
    # with the power-down devices to its right, the mirrors on top. The amplifier
    # and the mirrors are mirrored left to right, so that the mirror drains land
    # over the diode and resistor ends and pgate over the power-down clamp.
    gap = 2.0
    pads = []

    def use(move, block_pads, choice):
        for net, picks in choice.items():
            name, indices = (net, picks) if isinstance(picks, list) else picks
            for index in indices:
                pads.append((name, move(block_pads[net][index])))

    move = place(top, diodes, 0, 0)
    use(move, diode_pads, {"vbe": [0], "va": [0], "vd1": [1], "VSS": [4]})
    x = diodes.bounding_box()[1][0] + gap
    move = place(top, resistors, x, 0)
    use(move, resistor_pads, {"vref": [0], "vb": [0], "vd1": [0], "ladtop": [0], "VSS": [1, 3]})

    y = max(diodes.bounding_box()[1][1], resistors.bounding_box()[1][1]) + gap
    move = place(top, amp, 0, y, flip=True)
    use(move, amp_pads, {"inn": ("va", [0]), "inp": ("vb", [0]), "out": ("amp_out", [0]),
                         "vbn": [0], "vbnc": [0], "vbp": [0], "vbpc": [0],
                         "VDD": [0, 1], "VSS": [2, 3]})
    move = place(top, powerdown, amp.bounding_box()[1][0] + 1.0, y)
    use(move, powerdown_pads, {"PD": [0], "pgate": [0], "vref": [0], "VDD": [0], "VSS": [0]})

    y += amp.bounding_box()[1][1] + gap
    move = place(top, mirrors, 0, y, flip=True)
    use(move, mirror_pads, {"pgate": [0], "isense": [0], "va": [0], "vb": [0], "vref": [0],
                            "VDD": [0, 2], "VSS": [0]})

    # tracks: supplies in the gaps between rows, signals in a band over the amplifier
    rows = y
    tracks = {"vbe": 1.05, "VSS": rows - amp.bounding_box()[1][1] - gap / 2, "VDD": rows - gap / 2}
    band = ["PD", "vbn", "vbnc", "vbpc", "vbp", "amp_out", "ladtop", "vd1", "va", "vb", "vref",
            "isense", "pgate"]
    for index, net in enumerate(band):
        tracks[net] = 76.0 + index
    lines = wire(top, pads, tracks, {"VDD": POWER_WIRE, "VSS": POWER_WIRE})

    for net in PORTS + PROBES:
        x0, y0, x1, y1 = lines[net]
        label(top, "met4", net, x0 + 0.3, (y0 + y1) / 2)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"corbit_core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um^2")


if __name__ == "__main__":
    main(sys.argv)
