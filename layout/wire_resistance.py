#!/usr/bin/env python3
"""Wire resistance in the core's R1 path, from Magic's resistance extraction: wire_resistance.py CORE.gds"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

DECK = """crashbackups stop
drc off
gds read {gds}
load corbit_core
flatten corbit_core_flat
load corbit_core_flat
select top cell
extract do local
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 1
extresist all
ext2spice lvs
ext2spice cthresh infinite
ext2spice extresist on
ext2spice -o wires.spice
quit -noprompt
"""
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"
# a tie between the nodes of one end, far below any wire
TIE = 1e-6
# R1 and R2 are strings of this unit; the curvature branches' narrow units are not
UNIT = "res_high_po_2p85"


class WireError(ValueError):
    """An extraction that cannot be read or that lacks a path."""


def net_of(node):
    return re.sub(r"\.[tn][0-9]+$", "", node)


def read(lines):
    """Resistors by net as [(node, node, ohms)] and devices as (model, [nodes])."""
    wires, devices = {}, []
    for row, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        kind = words[0][0].lower()
        if kind == "r":
            if len(words) < 4:
                raise WireError(f"line {row}: a resistor without two nodes and a value")
            try:
                ohms = float(words[3])
            except ValueError:
                raise WireError(f"line {row}: '{words[3]}' is not a resistance") from None
            if net_of(words[1]) != net_of(words[2]):
                raise WireError(f"line {row}: a resistor between nets {words[1]} and {words[2]}")
            wires.setdefault(net_of(words[1]), []).append((words[1], words[2], ohms))
        elif kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            devices.append((nodes[-1], nodes[:-1]))
        elif kind != "c":
            raise WireError(f"line {row}: unexpected element '{words[0]}'")
    return wires, devices


def transfer(wires, inject, extract, probe):
    """Volts at the probe nodes, averaged, for one ampere from the inject nodes to the extract nodes."""
    if not inject or not extract or not probe:
        raise WireError("a path without its inject, extract or probe nodes")
    edges = list(wires) + [("in", node, TIE) for node in inject] + [("out", node, TIE) for node in extract]
    nodes = sorted({node for a, b, _ in edges for node in (a, b)} | set(probe))
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in edges:
        i, j = index[a], index[b]
        conductance[i, i] += 1 / ohms
        conductance[j, j] += 1 / ohms
        conductance[i, j] -= 1 / ohms
        conductance[j, i] -= 1 / ohms
    neighbours = {}
    for a, b, _ in edges:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)
    reached, frontier = {"in"}, ["in"]
    while frontier:
        for there in neighbours.get(frontier.pop(), []):
            if there not in reached:
                reached.add(there)
                frontier.append(there)
    if "out" not in reached or not set(probe) <= reached:
        raise WireError("the inject, extract and probe nodes are not joined by wire")
    keep = [number for node, number in index.items() if node != "out"]
    current = numpy.zeros(len(nodes))
    current[index["in"]] = 1.0
    volts = numpy.zeros(len(nodes))
    volts[keep] = numpy.linalg.solve(conductance[numpy.ix_(keep, keep)], current[keep])
    return float(numpy.mean([volts[index[node]] for node in probe]))


def terminals(devices, model, position, net):
    return [nodes[position] for name, nodes in devices
            if re.search(model, name) and len(nodes) > position and net_of(nodes[position]) == net]


def chain(devices, start, end, model=UNIT):
    """A string of resistor units from net start to net end: the node that enters it, the node
    that leaves it, and the nets inside it, each as the two unit ends on it."""
    units = [nodes[:2] for name, nodes in devices if model in name]
    here, previous, links, first = start, None, [], None
    for _ in units:
        found = [unit for unit in units if unit is not previous and here in map(net_of, unit)]
        if len(found) != 1:
            raise WireError(f"net {here} has {len(found)} further resistor ends")
        unit = found[0]
        entry = unit[0] if net_of(unit[0]) == here else unit[1]
        leave = unit[1] if entry is unit[0] else unit[0]
        if previous is None:
            first = entry
        else:
            links[-1].append(entry)
        here, previous = net_of(leave), unit
        if here == end:
            return first, leave, links
        links.append([leave])
    raise WireError(f"the string from {start} never reaches {end}")


def link_ohms(wires, links):
    return [transfer(wires.get(net_of(a), []), [a], [b], [a]) for a, b in links]


def r1_path(wires, devices):
    """Ohms of each part of the current path between the amplifier's inputs and the diodes.

    The amplifier's gates carry no current, so vb and va are read at the gates
    while the mirror's current flows to R1 or to D0. R1's path less D0's is the
    wire that adds to R1.
    """
    drains = {net: terminals(devices, r"pfet_01v8$", 0, net) + terminals(devices, r"pfet_01v8$", 2, net)
              for net in ("va", "vb")}
    gates = {net: terminals(devices, "nfet_01v8_lvt", 1, net) for net in ("va", "vb")}
    emitters = {net: terminals(devices, "pnp", 2, net) for net in ("va", "vd1")}
    r1_top, r1_bottom, r1_inside = chain(devices, "vb", "vd1")
    r1_links = link_ohms(wires, r1_inside)
    r2_links = link_ohms(wires, chain(devices, "vref", "ladtop")[2])
    figures = {
        "vb_ohm": transfer(wires.get("vb", []), drains["vb"], [r1_top], gates["vb"]),
        "r1_links_ohm": sum(r1_links),
        "vd1_ohm": transfer(wires.get("vd1", []), [r1_bottom], emitters["vd1"], [r1_bottom]),
        "va_ohm": transfer(wires.get("va", []), drains["va"], emitters["va"], gates["va"]),
    }
    figures["r1_path_ohm"] = figures["vb_ohm"] + figures["r1_links_ohm"] + figures["vd1_ohm"] - figures["va_ohm"]
    figures["r1_link_mean_ohm"] = sum(r1_links) / len(r1_links)
    figures["r2_link_mean_ohm"] = sum(r2_links) / len(r2_links)
    return figures


def extract(gds, folder):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
    (folder / "wires.tcl").write_text(DECK.format(gds=Path(gds).resolve()))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "wires.tcl"],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    netlist = folder / "wires.spice"
    if result.returncode != 0 or not netlist.exists():
        raise WireError(f"Magic's resistance extraction failed: {result.stdout[-500:]}{result.stderr[-500:]}")
    return netlist.read_text().splitlines()


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    try:
        with tempfile.TemporaryDirectory() as folder:
            wires, devices = read(extract(argv[1], Path(folder)))
        figures = r1_path(wires, devices)
    except (WireError, OSError, subprocess.TimeoutExpired) as error:
        raise SystemExit(f"wire_resistance: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main(sys.argv)
