#!/usr/bin/env python3
"""Write the diode tables of the model's tests, as the model bench's DC sweeps write them."""

import math
from pathlib import Path

HERE = Path(__file__).parent
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPS = (-40, 27, 85)
CURRENTS = [k * 1e-6 for k in range(1, 11)]
SATURATION_27C = 7.1e-18
GAP_V = 1.12
XTI = 5


def vbe(current, temp_c, area):
    """An ideal diode: n = 1, no series resistance, IS scaled by area."""
    kelvin = temp_c + 273.15
    thermal = BOLTZMANN * kelvin / CHARGE
    ratio = kelvin / 300.15
    saturation = area * SATURATION_27C * ratio ** XTI * math.exp(GAP_V / thermal * (ratio - 1) / ratio)
    return thermal * math.log(current / saturation)


def table(rows):
    header = " i-sweep v(xdut.xcore.va) v(xdut.xcore.vd1) v(xdut.vbe)\n"
    return header + "".join(" " + " ".join(f"{value:.10e}" for value in row) + "\n" for row in rows)


def sweep(temp_c, ratio):
    return [(i, vbe(i, temp_c, 1), vbe(i, temp_c, ratio), vbe(i, temp_c, 1)) for i in CURRENTS]


def nested(ratio):
    """The current sweep at each temperature in turn, as a DC sweep nested in temperature writes it."""
    return [row for temp in TEMPS for row in sweep(temp, ratio)]


def main():
    for ratio in (8, 7):
        (HERE / f"diodes_{ratio}.txt").write_text(table(nested(ratio)))
    rows = nested(8)
    text = table(rows).splitlines()
    text[3] = text[3].replace("e-01", "e-O1", 1)
    (HERE / "diodes_garbled.txt").write_text("\n".join(text) + "\n")
    shifted = [(i * 1.5, a, b, c) if index >= len(CURRENTS) else (i, a, b, c)
               for index, (i, a, b, c) in enumerate(rows)]
    (HERE / "diodes_other_currents.txt").write_text(table(shifted))
    (HERE / "diodes_short.txt").write_text(table(rows[:-1]))


if __name__ == "__main__":
    main()
