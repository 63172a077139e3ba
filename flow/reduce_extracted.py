#!/usr/bin/env python3
"""Merge the fingers of an extracted netlist into one device each, for simulation.

    reduce_extracted.py MAGIC.spice SCHEMATIC.spice CELL OUT.spice

Magic writes every finger as its own device, and the kit's models make ngspice
spend about 20 times longer setting up 300 fingers than 40 devices. Fingers that
share all four nets, model and length become one device with their summed width,
nf and junction geometry. Devices with every terminal on one net (dummies) are
dropped. Capacitors and every other device are kept as extracted. The subcircuit
takes the schematic's name and port order.

Magic writes the capacitors in another order on every extraction of the same
layout, and ngspice's results then move with the order in which it loads the
matrix. Every device and capacitor is therefore sorted and renamed, so that one
GDS always gives the same netlist.
"""

import math
import re
import sys
from pathlib import Path

JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(ValueError):
    """An extracted netlist that cannot be reduced faithfully."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


def net(name):
    # Magic's names for unlabelled nets hold '/' and '#'
    return re.sub(r"[/#]", "_", name)


def ports(schematic, cell):
    for line in Path(schematic).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise NetlistError(f"{schematic} has no subcircuit {cell}")


def reduce(lines, cell, port_names):
    devices, capacitors = [], []
    fingers = {}
    seen = set()
    inside = done = False
    for row, line in enumerate(lines, start=1):
        words = line.split(" $")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if inside or done:
                raise NetlistError(f"line {row}: a second subcircuit")
            inside = True
            continue
        if keyword == ".ends":
            if not inside:
                raise NetlistError(f"line {row}: .ends outside a subcircuit")
            inside, done = False, True
            continue
        if not inside:
            raise NetlistError(f"line {row}: '{line}' outside the subcircuit")
        nets = [net(word) for word in words[1:] if "=" not in word]
        values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        if keyword.startswith("c"):
            if len(nets) != 3:
                raise NetlistError(f"line {row}: capacitor without two nets and a value")
            first, second = sorted(nets[:2])
            capacitors.append((first, second, number(nets[2]), nets[2]))
            seen.update(nets[:2])
            continue
        if not keyword.startswith("x"):
            raise NetlistError(f"line {row}: unexpected element '{words[0]}'")
        model = nets.pop()
        if len(set(nets)) == 1:
            continue
        seen.update(nets)
        if "fet" not in model:
            devices.append(" ".join([*nets, model, *(f"{k}={v}" for k, v in sorted(values.items()))]))
            continue
        if len(nets) != 4:
            raise NetlistError(f"line {row}: a transistor with {len(nets)} nets")
        missing = [key for key in ("w", "l", *JUNCTIONS) if key not in values]
        if missing:
            raise NetlistError(f"line {row}: a transistor without {', '.join(missing)}")
        drain, gate, source, bulk = nets
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        fingers.setdefault((model, values["l"], drain, gate, source, bulk), []).append(values)
    if inside or not done:
        raise NetlistError("no complete subcircuit")

    absent = [name for name in port_names if name not in seen]
    if absent:
        raise NetlistError(f"ports {absent} are on no device or capacitor of the extraction")

    out = [f".subckt {cell} {' '.join(port_names)}"]
    for index, ((model, length, drain, gate, source, bulk), group) in enumerate(sorted(fingers.items())):
        width = math.fsum(number(values["w"]) for values in group)
        junctions = " ".join(f"{key}={math.fsum(number(values[key]) for values in group):.6g}"
                             for key in JUNCTIONS)
        out.append(f"xm{index} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length} "
                   f"nf={len(group)} {junctions}")
    out += [f"xd{index} {line}" for index, line in enumerate(sorted(devices))]
    out += [f"c{index} {first} {second} {text}"
            for index, (first, second, _, text) in enumerate(sorted(capacitors))]
    out.append(f".ends {cell}")
    return out


def main(argv):
    if len(argv) != 5:
        raise SystemExit(__doc__)
    magic, schematic, cell, target = argv[1:]
    try:
        lines = reduce(Path(magic).read_text().splitlines(), cell, ports(schematic, cell))
    except (NetlistError, OSError) as error:
        raise SystemExit(f"reduce_extracted: {error}")
    Path(target).write_text(f"* {cell}, extracted by Magic, fingers merged by flow/reduce_extracted.py\n"
                            + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
