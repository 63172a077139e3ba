"""Checks of the drawn core that DRC and LVS do not make: metal over resistor bodies, mirror
moments and the implants' enclosure of diffusion and tap."""

import gdstk

POLYRES = (66, 13)
METALS = {"li": (67, 20), "met1": (68, 20), "met2": (69, 20), "met3": (70, 20), "met4": (71, 20)}
# layers that no routing may run over a body on
NO_TRACKS = ("met2", "met3", "met4")
TOLERANCE = 1e-6
DIFFUSION = {"diff": (65, 20), "tap": (65, 44)}
IMPLANTS = {"nsdm": (93, 44), "psdm": (94, 20)}
# nsd.5a and psd.5a: an implant encloses its diffusion or tap by 0.125 um, except on an edge
# that butts diffusion of the other implant. Magic rebuilds the implants from its own
# layers, so its DRC of the drawn GDS does not see this rule.
IMPLANT_ENCLOSURE = 0.125
# a shortfall of one 5 nm grid step along a 0.15 um edge is 7.5e-4 um^2
SLIVER = 1e-5
# diffusion within 1 nm (gdstk's precision) of another is taken to butt it
TOUCH = 1e-3


class LayoutError(ValueError):
    """A drawn layout that breaks one of these checks."""


def flat_polygons(cell, layer):
    number, datatype = layer
    return cell.get_polygons(layer=number, datatype=datatype)


def overlap_area(box, polygons):
    """Area of the union of polygons that lies inside an axis-aligned box."""
    (x0, y0), (x1, y1) = box
    near = []
    for polygon in polygons:
        (left, bottom), (right, top) = polygon.bounding_box()
        if left < x1 and right > x0 and bottom < y1 and top > y0:
            near.append(polygon)
    if not near:
        return 0.0
    window = gdstk.rectangle((x0, y0), (x1, y1))
    merged = gdstk.boolean(near, [], "or")
    return sum(piece.area() for piece in gdstk.boolean(merged, window, "and"))


def resistor_bodies(cell):
    """Boxes of every resistor body (the polyres marker), bottom row first."""
    polygons = flat_polygons(cell, POLYRES)
    bodies = [polygon.bounding_box() for polygon in polygons]
    for box, polygon in zip(bodies, polygons):
        (x0, y0), (x1, y1) = box
        if abs(polygon.area() - (x1 - x0) * (y1 - y0)) > TOLERANCE:
            raise LayoutError(f"resistor body at {box} is not a rectangle")
    if not bodies:
        raise LayoutError("no resistor body in the layout")
    return sorted(bodies, key=lambda box: (round(box[0][1], 3), round(box[0][0], 3)))


def body_cover(cell, layers=METALS):
    """Fraction of each resistor body under each layer, as {layer: [fraction of each body]}."""
    bodies = resistor_bodies(cell)
    cover = {}
    for name, layer in layers.items():
        polygons = flat_polygons(cell, layer)
        cover[name] = []
        for box in bodies:
            (x0, y0), (x1, y1) = box
            cover[name].append(overlap_area(box, polygons) / ((x1 - x0) * (y1 - y0)))
    return bodies, cover


def check_body_cover(bodies, cover):
    """Bodies of one size must carry the same cover on every layer, and none a track above met1."""
    sizes = {}
    for index, ((x0, y0), (x1, y1)) in enumerate(bodies):
        sizes.setdefault((round(x1 - x0, 3), round(y1 - y0, 3)), []).append(index)
    faults = []
    for name, fractions in cover.items():
        for (width, length), members in sorted(sizes.items()):
            values = [fractions[index] for index in members]
            low, high = min(values), max(values)
            if high - low > TOLERANCE:
                worst = bodies[members[values.index(high)]][0]
                faults.append(f"{name} covers {low:.1%} to {high:.1%} of the {width:g} by {length:g} bodies "
                              f"({high:.1%} at {worst})")
        if name in NO_TRACKS and max(fractions) > TOLERANCE:
            crossed = sum(1 for fraction in fractions if fraction > TOLERANCE)
            faults.append(f"{name} crosses {crossed} of {len(fractions)} bodies")
    if faults:
        raise LayoutError("resistor bodies: " + "; ".join(faults))


def moments(places):
    """First and second moments of each device's places about the centre of all of them.

    places: {device: [(x, y), ...]}. Returns {device: (x, y, x squared, y squared)}, summed.
    """
    every = [point for points in places.values() for point in points]
    if not every:
        raise LayoutError("no places to take moments of")
    centre_x = sum(x for x, _ in every) / len(every)
    centre_y = sum(y for _, y in every) / len(every)
    result = {}
    for device, points in places.items():
        dx = [x - centre_x for x, _ in points]
        dy = [y - centre_y for _, y in points]
        result[device] = (sum(dx), sum(dy), sum(d * d for d in dx), sum(d * d for d in dy))
    return result


def check_moments(places, tolerance=1e-6):
    """Each device must have as many places as the others and equal first and second moments."""
    counts = {device: len(points) for device, points in places.items()}
    if len(set(counts.values())) != 1:
        raise LayoutError(f"devices have {counts} places")
    found = moments(places)
    reference = next(iter(found.values()))
    for device, values in found.items():
        if any(abs(value) > tolerance for value in values[:2]):
            raise LayoutError(f"{device} is off the common centroid by {values[:2]}")
        if any(abs(value - other) > tolerance for value, other in zip(values[2:], reference[2:])):
            raise LayoutError(f"second moments differ: {found}")
    return found


def implant_faults(cell, enclosure=IMPLANT_ENCLOSURE):
    """Places where an implant encloses its diffusion or tap by less than enclosure.

    Each fault is (implant, box), the box round a part of the ring of width enclosure around
    that implant's diffusion (Euclidean, so round at the corners) that the implant does not
    cover. Diffusion of the other implant that butts it, and the ring within enclosure of
    that diffusion (the corners beside the junction), need no cover. Diffusion under no
    implant is a fault of "no implant". Returns (number of diffusion and tap shapes, faults).
    """
    diffusion = [polygon for layer in DIFFUSION.values() for polygon in flat_polygons(cell, layer)]
    if not diffusion:
        raise LayoutError("no diffusion or tap in the layout")
    implants = {name: flat_polygons(cell, layer) for name, layer in IMPLANTS.items()}
    faults = []

    def add(name, pieces):
        for piece in pieces:
            if piece.area() > SLIVER:
                (x0, y0), (x1, y1) = piece.bounding_box()
                faults.append((name, (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3))))

    every = implants["nsdm"] + implants["psdm"]
    add("no implant", gdstk.boolean(diffusion, every, "not"))
    for name, other in (("nsdm", "psdm"), ("psdm", "nsdm")):
        inside = gdstk.boolean(diffusion, implants[name], "and")
        if not inside:
            continue
        ring = gdstk.offset(inside, enclosure, join="round", tolerance=64, use_union=True)
        edge = gdstk.offset(inside, TOUCH, join="miter", use_union=True)
        butted = [piece for piece in gdstk.boolean(diffusion, implants[other], "and")
                  if gdstk.boolean(piece, edge, "and")]
        junction = gdstk.offset(butted, enclosure, join="miter", use_union=True)
        short = gdstk.boolean(gdstk.boolean(ring, implants[name], "not"), junction, "not")
        add(name, short)
    return len(diffusion), sorted(faults)


def check_implants(cell, enclosure=IMPLANT_ENCLOSURE):
    """Fails on any diffusion or tap that its implant does not enclose by enclosure."""
    count, faults = implant_faults(cell, enclosure)
    if faults:
        where = "; ".join(f"{name} at ({x0}, {y0}) to ({x1}, {y1})" for name, (x0, y0, x1, y1) in faults)
        raise LayoutError(f"implant enclosure of diffusion or tap under {enclosure} um "
                          f"(nsd.5a, psd.5a) in {len(faults)} places: {where}")
    return count
