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


# Noise runs of the model bench: one integrated row per node, each device with one of its parts.
# The shares are picked so that each contributor's total is a round number.
NOISE_RUNS = {
    "va": [("q.xdut.xcore.x91.qsky130_fd_pr__pnp_05v5_w3p40l3p40", 3e-6),
           ("m.xdut.xcore.xm6.msky130_fd_pr__pfet_01v8", 0.6e-6),
           ("m.xdut.xbias.xck.msky130_fd_pr__pfet_01v8", 2e-15)],
    "vb": [("q.xdut.xcore.x90.qsky130_fd_pr__pnp_05v5_w3p40l3p40", math.sqrt(8) * 1e-6),
           ("q.xdut.xcore.x92.qsky130_fd_pr__pnp_05v5_w3p40l3p40", math.sqrt(8) * 1e-6),
           ("m.xdut.xcore.xm2.msky130_fd_pr__pfet_01v8", 0.8e-6),
           ("r.xdut.xcore.x34.x0.rbody", 0.12e-6)],
    "vref": [("q.xdut.xcore.x72.qsky130_fd_pr__pnp_05v5_w3p40l3p40", 2e-6),
             ("m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8", 1.5e-6),
             ("m.xdut.xtrim.xn2.msky130_fd_pr__nfet_01v8_lvt", 0.05e-6),
             ("m.xdut.xtrim.xp2.msky130_fd_pr__pfet_01v8_lvt", 0.12e-6),
             ("r.xdut.xcore.x1.x0.rbody", 0.3e-6),
             ("r.xdut.xcore.x2.x0.rbody", 0.4e-6)],
}
AMPLIFIER_INPUT_V = 4e-6


def noise_table(devices):
    """A noise2 plot as wrdata writes it: totals, then each device and its flicker part."""
    names, values = ["inoise_total", "onoise_total"], [1e-3, math.sqrt(sum(v ** 2 for _, v in devices))]
    for device, value in devices:
        join = "_" if device.startswith("q") else "."
        names += [f"onoise_total{join}{device}", f"onoise_total{join}{device}{join}1overf"]
        values += [value, value * 0.9]
    return " " + " ".join(names) + "\n " + " ".join(f"{value:.10e}" for value in values) + "\n"


def noise_cases():
    good = HERE / "noise"
    good.mkdir(exist_ok=True)
    for node, devices in NOISE_RUNS.items():
        (good / f"noise_{node}.txt").write_text(noise_table(devices))
    (good / "noise_amplifier.txt").write_text(
        f" inoise_total onoise_total\n {AMPLIFIER_INPUT_V:.10e} {3e-5:.10e}\n")

    # a capacitor that reaches vb above the floor belongs to no contributor
    stray = HERE / "noise_stray"
    stray.mkdir(exist_ok=True)
    for node, devices in NOISE_RUNS.items():
        extra = [("c.xdut.xcore.c1", 1e-7)] if node == "vb" else []
        (stray / f"noise_{node}.txt").write_text(noise_table(devices + extra))
    (stray / "noise_amplifier.txt").write_text((good / "noise_amplifier.txt").read_text())

    # a number cut short, and a run whose amplifier table is missing
    garbled = HERE / "noise_garbled"
    garbled.mkdir(exist_ok=True)
    for node, devices in NOISE_RUNS.items():
        text = noise_table(devices)
        if node == "vref":
            text = text.replace("e-06", "e-", 1)
        (garbled / f"noise_{node}.txt").write_text(text)
    (garbled / "noise_amplifier.txt").write_text((good / "noise_amplifier.txt").read_text())
    missing = HERE / "noise_missing"
    missing.mkdir(exist_ok=True)
    for node, devices in NOISE_RUNS.items():
        (missing / f"noise_{node}.txt").write_text(noise_table(devices))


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
    noise_cases()


if __name__ == "__main__":
    main()
