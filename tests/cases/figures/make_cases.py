#!/usr/bin/env python3
"""Write the start-up and buffer tables of the figure tests, in ngspice's wrdata layout."""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).parent


def write(bench, case, name, names, rows):
    folder = HERE / bench / case
    folder.mkdir(parents=True, exist_ok=True)
    text = " " + "".join(f"{column:<15} " for column in names) + "\n"
    text += "".join("".join(f"{value: .8e} " for value in row) + "\n" for row in rows)
    (folder / name).write_text(text)


# Start-up: VREF settles at 46.0 us and 23.8 us after the restart, VREFBUF at 40.0 and 24.4 us

STARTUP_NAMES = ["time", "v(vref)", "i(vdd)", "v(xdut.xcore.vb)", "v(xdut.xcore.vd1)",
                 "v(xdut.xbias.ns)", "i(vunit)", "i(vrbias)", "v(vrefbuf)"]
STARTUP_ROWS = [
    (0e-6, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0),
    (10e-6, 0.6, -1.2e-4, 0.5, 0.45, 0.3, 0.2),
    (30e-6, 1.26, -6e-5, 0.76, 0.705, 0.66, 1.224),
    (50e-6, 1.2, -4.5e-5, 0.752, 0.7, 0.64, 1.2),
    (290e-6, 1.2, -4.5e-5, 0.752, 0.7, 0.64, 1.2),
    (300e-6, 1.2, -4.5e-5, 0.752, 0.7, 0.64, 1.2),
    (310e-6, 5e-3, -3e-7, 0.0, 0.0, 0.0, 0.0),
    (330e-6, 5e-3, -3e-7, 0.0, 0.0, 0.0, 0.0),
    (350e-6, 5e-3, -3e-7, 0.0, 0.0, 0.0, 0.0),
    (365e-6, 1.3, -7e-5, 0.76, 0.705, 0.9, 1.0),
    (375e-6, 1.2, -4.5e-5, 0.7312, 0.7, 0.96, 1.2),
    (400e-6, 1.2, -4.5e-5, 0.7312, 0.7, 0.96, 1.2),
    (490e-6, 1.2, -4.5e-5, 0.7312, 0.7, 0.96, 1.2),
    (500e-6, 1.2, -4.5e-5, 0.7312, 0.7, 0.96, 1.2),
]


def startup():
    rows = [(*row[:6], -1.25e-3, -6.25e-6, row[6]) for row in STARTUP_ROWS]
    write("startup", "restart", "startup.txt", STARTUP_NAMES, rows)


# DC load: VREF 1.2000 V at 0 A, rising by 0.1 mV at 100 uA

def buffer_dc(case, offset_mv, half_load_mv, full_load_mv):
    rows = []
    for step in range(21):
        load = step * 5e-6
        if step <= 10:
            shift = half_load_mv * step / 10
        else:
            shift = half_load_mv + (full_load_mv - half_load_mv) * (step - 10) / 10
        vref = 1.2 + 0.1e-3 * step / 20
        rows.append((load, vref, 1.2 + (offset_mv + shift) * 1e-3))
    write("buffer_dc", case, "buffer_dc.txt", ["i-sweep", "v(vref)", "v(vrefbuf)"], rows)


# Sampling: VREFBUF 1.2004 V unloaded (1.2013 V before 4 us), closings at 5 + k us for
# 100 ns, and after the last opening a recovery that enters the 0.3 mV band at 600 ns.
# From the second closing on, the kick has begun at the first sample after it.

UNLOADED = 1.2004


def buffer_sampling(case, errors_mv, droops_mv):
    rows = [(0.0, 1.2013, 0.0), (3.99e-6, 1.2013, 0.0), (4e-6, UNLOADED, 0.0)]
    for k in range(20):
        closing = 5e-6 + k * 1e-6
        opening = closing + 100e-9
        before = UNLOADED + errors_mv.get(k, 0.05 if k else 0.0) * 1e-3
        droop = droops_mv.get(k, 20.0) * 1e-3
        kick = droop / 10 if k else 0.0
        rows += [(closing - 0.5e-9, before, 0.0), (closing + 0.5e-9, before - kick, 1.0),
                 (closing + 20e-9, UNLOADED - droop, 1.0),
                 (opening - 0.5e-9, UNLOADED - droop / 2, 1.0),
                 (opening + 0.5e-9, UNLOADED - droop / 2, 0.0)]
        if k < 19:
            rows.append((opening + 300e-9, UNLOADED - 1e-3, 0.0))
    rows += [(opening + 500e-9, UNLOADED - 0.5e-3, 0.0), (opening + 700e-9, UNLOADED - 0.1e-3, 0.0),
             (opening + 900e-9, UNLOADED, 0.0), (34e-6, UNLOADED, 0.0)]
    write("buffer_sampling", case, "buffer_sampling.txt",
          ["time", "v(vrefbuf)", "v(vref)", "v(sw)"],
          [(time, vrefbuf, 1.2, switch) for time, vrefbuf, switch in rows])


# Enable: BUFEN ramps from 0 to 1.8 V over 20 to 22 us, so it crosses half at 21 us, and
# VREFBUF enters 0.3 mV of 1.2005 V at 25 us

def buffer_enable():
    final = 1.2005
    rows = [
        (0e-6, 0.0, 1e-4, -50e-9), (14.9e-6, 0.0, 1e-4, -50e-9), (15e-6, 0.0, 1e-4, -5e-9),
        (17e-6, 0.0, 0.35e-3, -5e-9), (20e-6, 0.0, 1e-4, -5e-9), (21e-6, 0.9, 1e-4, -5e-9),
        (21.5e-6, 1.35, 0.5, -25e-6), (22e-6, 1.8, 0.8, -25e-6), (23e-6, 1.8, 1.0, -25e-6),
        (24e-6, 1.8, final - 0.5e-3, -25e-6), (26e-6, 1.8, final - 0.1e-3, -25e-6),
        (27e-6, 1.8, final, -25e-6), (47.9e-6, 1.8, final, -25e-6), (48e-6, 1.8, final, -20e-6),
        (49e-6, 1.8, final, -20e-6), (50e-6, 1.8, final, -20e-6),
    ]
    write("buffer_enable", "slow_edge", "buffer_enable.txt",
          ["time", "v(bufen)", "v(vref)", "v(vrefbuf)", "i(vddbuf)"],
          [(time, bufen, 1.2, vrefbuf, supply) for time, bufen, vrefbuf, supply in rows])


# PSRR: gains straight in log frequency and off the grid's points at 1 and 100 kHz

# Offset: VREFBUF 0.4 mV above VREF, and 0.25 mV below it

def buffer_offset(case, vrefbuf):
    write("buffer_offset", case, "buffer_offset.txt", ["vdd", "v(vref)", "v(vrefbuf)"],
          [(1.8, 1.2, vrefbuf)])


def buffer_psrr():
    decades = math.log10(2) + np.arange(50) / 7
    frequency = 10 ** decades
    write("buffer_psrr", "sloped", "buffer_psrr.txt", ["frequency", "vref_db", "vrefbuf_db"],
          np.column_stack([frequency, -80 + 10 * decades, -81 + 10.5 * decades]))


# Noise: flat densities from 3 Hz to 3 MHz and 100 times higher outside them

def buffer_noise():
    frequency = np.logspace(0, 7, 36)
    outside = (frequency < 3) | (frequency > 3e6)
    for node, density in (("vref", 100e-9), ("vrefbuf", 105e-9)):
        spectrum = np.where(outside, 100 * density, density)
        write("buffer_noise", "flat_band", f"buffer_noise_{node}.txt",
              ["frequency", "onoise_spectrum"], np.column_stack([frequency, spectrum]))
    write("buffer_noise", "flat_band", "buffer_noise_op.txt", ["v(vref)", "v(vrefbuf)"],
          [(1.2, 1.2004)])


if __name__ == "__main__":
    startup()
    buffer_dc("droop_at_full_load", 0.4, 0.3, -0.7)
    buffer_dc("rise_at_half_load", -0.25, 0.7, -0.3)
    buffer_sampling("worst_early", {7: -0.25, 13: 0.15}, {3: 42.0})
    buffer_sampling("worst_late", {7: 0.15, 13: -0.25}, {16: 42.0})
    buffer_enable()
    buffer_offset("above", 1.2004)
    buffer_offset("below", 1.19975)
    buffer_psrr()
    buffer_noise()
