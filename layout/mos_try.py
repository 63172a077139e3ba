#!/usr/bin/env python3
"""Write each MOS block of corbit_core alone as a try cell under build/try, for signoff's drawn checks.

    python3 layout/mos_try.py
    signoff run build/try/blocks.toml --only drc,lvs -v
"""

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mos  # noqa: E402

BLOCKS = {
    "powerdown": (mos.draw_powerdown, "spice/corbit_core.spice", ["VDD", "VSS", "PD", "pgate", "vref"],
                  ["xpdp", "xpdn", "xcpg", "xcvr"]),
    "mirrors": (mos.draw_mirrors, "spice/corbit_core.spice", ["VDD", "VSS", "pgate", "va", "vb", "vref", "isense"],
                ["xpm0", "xpm1", "xpm2", "xpm3"]),
    "amp": (mos.draw_amp, "spice/corbit_amp.spice", ["VDD", "VSS", "inp", "inn", "out", "vbn", "vbnc", "vbp", "vbpc"],
            None),
}

CONFIG = """kind = "analog"
kit = "sky130"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
[library]
cells = [{cells}]
layout = "build/try/{{cell}}.gds"
schematic = "build/try/{{cell}}.spice"
"""


def devices(path, names):
    """The block's MOSFET lines, exactly as the schematic has them; None takes them all."""
    lines = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("x") and "sky130_fd_pr__" in line:
            if names is None or fields[0] in names:
                lines.append(line.split("$")[0].rstrip())
    return lines


def main():
    folder = Path("build/try")
    folder.mkdir(parents=True, exist_ok=True)
    for name, (draw, schematic, ports, names) in BLOCKS.items():
        library = gdstk.Library("try", unit=1e-6, precision=1e-9)
        block, pads = draw(library)
        top = gdstk.Cell(f"try_{name}")
        top.add(gdstk.Reference(block))
        for net in ports:
            x0, y0, x1, y1 = pads[net][0]
            top.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=69, texttype=5))
        library.add(top)
        library.write_gds(folder / f"try_{name}.gds")
        body = "\n".join(devices(schematic, names))
        (folder / f"try_{name}.spice").write_text(
            f"* try_{name}\n.subckt try_{name} {' '.join(ports)}\n{body}\n.ends try_{name}\n")

        (x0, y0), (x1, y1) = block.bounding_box()
        print(f"{block.name}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
        for net in ports:
            boxes = ", ".join("(" + ", ".join(f"{v:g}" for v in box) + ")" for box in pads[net])
            print(f"  {net}: {boxes}")
    cells = ", ".join(f'"try_{name}"' for name in BLOCKS)
    (folder / "blocks.toml").write_text(CONFIG.format(cells=cells))


if __name__ == "__main__":
    main()
