#!/usr/bin/env python3
"""Write a Yosys-mapped sky130_fd_sc_hd netlist as a stand-alone ngspice subcircuit."""

import argparse
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
MOSFETS = {
    "sky130_fd_pr__nfet_01v8",
    "sky130_fd_pr__pfet_01v8_hvt",
    "sky130_fd_pr__special_nfet_01v8",
    "sky130_fd_pr__special_pfet_01v8_hvt",
}
OTHER_DEVICES = {"sky130_fd_pr__res_generic_po", "sky130_fd_pr__diode_pw2nd_05v5"}

# Junction estimate, um
DIFFUSION_LENGTH = 0.29

# Wire load estimate, fF
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def fail(message):
    sys.exit(f"verilog_to_spice: error: {message}")


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.strip().lower())
    if not match:
        fail(f"cannot read the number '{text}'")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def net_name(verilog_name):
    """trim[3] -> trim3, \\a.b -> a_b."""
    name = verilog_name.strip()
    if name.startswith("\\"):
        name = name[1:]
    match = re.fullmatch(r"(.+?)\s*\[(\d+)\]", name)
    if match:
        name = match.group(1) + match.group(2)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if not name or name.upper() in ("VDD", "VSS", "0", "GND"):
        fail(f"net '{verilog_name}' maps to a reserved or empty name")
    return name


# Kit cells

def read_kit(path):
    cells = {}
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    current = None
    for line in lines:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": words[2:], "body": []}
        elif keyword == ".ends":
            current = None
        elif current:
            cells[current]["body"].append(words)
    return cells


def device_line(words, cell):
    """One kit device, with the MOSFET sizes in um and junctions added."""
    name = words[0]
    params = {}
    nodes = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    model = nodes[-1]
    if model in MOSFETS:
        if len(nodes) != 5 or set(params) != {"w", "l"}:
            fail(f"{cell}: cannot read the transistor line '{' '.join(words)}'")
        width = spice_number(params["w"])
        length = spice_number(params["l"])
        area = DIFFUSION_LENGTH * width
        perimeter = 2 * (width + DIFFUSION_LENGTH)
        return (f"{name} {' '.join(nodes)} w={width:.4g} l={length:.4g} "
                f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    if model in OTHER_DEVICES:
        if any(key in ("m", "mult") for key in params):
            fail(f"{cell}: multiplier on '{' '.join(words)}'")
        return " ".join(words)
    return None


def collect_cells(kit, used):
    """Used cells with the kit cells they instantiate, leaves first."""
    order = []

    def visit(cell, path):
        if cell in order:
            return
        if cell in path:
            fail(f"cell '{cell}' instantiates itself")
        if cell not in kit:
            fail(f"cell '{cell}' is not in the kit's SPICE")
        for words in kit[cell]["body"]:
            if words[0][0].upper() != "X":
                fail(f"{cell}: element '{words[0]}' is not a subcircuit instance")
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1]
            if model in kit:
                visit(model, path + [cell])
            elif model not in MOSFETS and model not in OTHER_DEVICES:
                fail(f"{cell}: unknown device '{model}'")
        order.append(cell)

    for cell in sorted(used):
        visit(cell, [])
    return order


# Mapped Verilog

def read_netlist(path, top):
    text = Path(path).read_text()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bmodule\s+{re.escape(top)}\s*\((.*?)\)\s*;(.*?)\bendmodule", text, re.S)
    if not match:
        fail(f"module '{top}' not found in {path}")
    header, body = match.group(1), match.group(2)
    order = [name.strip() for name in header.split(",") if name.strip()]

    ranges = {}
    directions = {}
    statements = [statement.strip() for statement in body.split(";") if statement.strip()]
    instances = []
    for statement in statements:
        words = statement.split()
        keyword = words[0]
        if keyword in ("input", "output", "inout", "wire"):
            declaration = re.fullmatch(r"(\w+)\s*(?:\[(\d+):(\d+)\])?\s*(.+)", statement, re.S)
            if not declaration:
                fail(f"cannot read the declaration '{statement}'")
            for name in declaration.group(4).split(","):
                name = name.strip()
                if declaration.group(2) is not None:
                    high, low = int(declaration.group(2)), int(declaration.group(3))
                    step = -1 if high >= low else 1
                    ranges[name] = list(range(high, low + step, step))
                else:
                    ranges.setdefault(name, None)
                if keyword != "wire":
                    directions[name] = keyword
        elif keyword == "assign":
            fail(f"'{statement}' is an assignment, which must be mapped to a buffer cell (insbuf) before writing")
        else:
            instance = re.fullmatch(r"(\S+)\s+(\S+)\s*\((.*)\)", statement, re.S)
            if not instance:
                fail(f"cannot read the statement '{statement[:80]}'")
            cell, name, connections = instance.groups()
            pins = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(([^()]*)\)", connections):
                net = net.strip()
                if not net:
                    fail(f"{name} ({cell}): pin {pin} is left open")
                if re.search(r"'[bhdo]|[{}]", net):
                    fail(f"{name} ({cell}): pin {pin} is tied to '{net}', not to a net")
                pins[pin] = net
            if len(pins) != connections.count("."):
                fail(f"{name} ({cell}): cannot read the connections '{connections.strip()}'")
            instances.append((cell, net_name(name), pins))

    for name in order:
        if name not in directions:
            fail(f"port '{name}' has no direction")
    ports = []
    for name in order:
        bits = ranges[name]
        ports += [net_name(name)] if bits is None else [net_name(f"{name}[{bit}]") for bit in bits]
    return ports, instances


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="mapped Verilog from Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", required=True)
    parser.add_argument("--cells", required=True, help="the kit's sky130_fd_sc_hd SPICE")
    args = parser.parse_args()

    kit = read_kit(args.cells)
    ports, instances = read_netlist(args.netlist, args.top)
    if len(set(ports)) != len(ports):
        fail(f"port names collide after mapping: {ports}")

    # Instances in the kit's port order
    lines = []
    pin_count = {}
    originals = {}
    for cell, name, pins in instances:
        if cell not in kit:
            fail(f"instance {name}: cell '{cell}' is not in the kit's SPICE")
        nodes = []
        for port in kit[cell]["ports"]:
            if port in SUPPLY:
                nodes.append(SUPPLY[port])
            elif port in pins:
                node = net_name(pins[port])
                if originals.setdefault(node, pins[port]) != pins[port]:
                    fail(f"nets '{originals[node]}' and '{pins[port]}' both map to '{node}'")
                nodes.append(node)
                pin_count[node] = pin_count.get(node, 0) + 1
            else:
                fail(f"instance {name} ({cell}): kit port {port} has no connection")
        extra = set(pins) - set(kit[cell]["ports"])
        if extra:
            fail(f"instance {name} ({cell}): pins {sorted(extra)} are not in the kit's subcircuit")
        lines.append(f"x{name} {' '.join(nodes)} {cell}")

    for port in ports:
        if port not in pin_count:
            fail(f"port '{port}' reaches no cell")

    # Wire loads
    loads = []
    for node in sorted(pin_count):
        farads = WIRE_BASE_FF + WIRE_PER_PIN_FF * pin_count[node]
        loads.append(f"cw_{node} {node} VSS {farads:g}f")

    # Kit cells
    copies = []
    for cell in collect_cells(kit, {cell for cell, _, _ in instances}):
        copies.append(f".subckt {cell} {' '.join(kit[cell]['ports'])}")
        for words in kit[cell]["body"]:
            line = device_line(words, cell)
            copies.append(line if line is not None else " ".join(words))
        copies.append(f".ends {cell}")
        copies.append("")

    source = args.netlist
    header = [
        f"* {args.top}: generated by flow/verilog_to_spice.py from {source}, the Yosys mapping",
        "* onto sky130_fd_sc_hd. Rebuilt by make, not edited.",
        "*",
        "* The kit's cell netlists carry no junction areas. Each copied transistor gets an",
        f"* estimate as a single-finger device with {DIFFUSION_LENGTH} um of diffusion at each end:",
        f"* ad = as = {DIFFUSION_LENGTH} W and pd = ps = 2 (W + {DIFFUSION_LENGTH}), in um with the kit's scale of 1u.",
        f"* Wire loads are {WIRE_BASE_FF:g} fF a net plus {WIRE_PER_PIN_FF:g} fF a cell pin,",
        "* about 10 to 20 um of wire for a block of this size.",
        "",
    ]
    text = "\n".join(
        header
        + [f".subckt {args.top} VDD VSS {' '.join(ports)}"]
        + lines
        + ["", "* wire loads"]
        + loads
        + [f".ends {args.top}", "", "* kit cells", ""]
        + copies
    )
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text + "\n")
    transistors = sum(1 for line in copies if " ad=" in line)
    print(f"verilog_to_spice: {args.output}: {len(instances)} cells, {transistors} transistors in the cell copies")

if __name__ == "__main__":
    main()
