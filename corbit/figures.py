"""Print the figures of one Corbit bench from the tables that its deck wrote."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from corbit.measure import (MeasureError, band_limited, box_tc_ppm, code_steps_mv, column,
                            edges, line_regulation_mv_per_v, phase_margin, read_wrdata,
                            sampled_mean, settle_time, settle_within, tian_loop_gain,
                            value_at_log_frequency, window_mean, window_samples)
from corbit.regulation import REGULATING_V

R1_UNITS = 13
SETTLE_BAND = 0.01


def regulating(volts, where):
    volts = np.atleast_1d(np.asarray(volts, dtype=float))
    low, high = REGULATING_V
    if np.any(volts < low) or np.any(volts > high):
        raise MeasureError(f"VREF of {volts.min():.4f} to {volts.max():.4f} V in {where} "
                           f"is outside {low} to {high} V, so the core is not regulating")


def driving(volts, where):
    """Refuse a VREFBUF outside the window in which VREF regulates (a buffer that is off or stuck)."""
    low, high = REGULATING_V
    if not low <= volts <= high:
        raise MeasureError(f"VREFBUF of {volts:.4f} V in {where} is outside {low} to {high} V, "
                           f"so the buffer is not driving")


def steps(folder):
    table = read_wrdata(folder / "steps.txt")
    vref = column(table, "vref")
    regulating(vref, "the code sweep")
    if len(vref) != 16:
        raise MeasureError(f"{len(vref)} codes were simulated, not 16")
    result = code_steps_mv(dict(enumerate(vref)))
    return {"step_min_mv": min(result), "step_max_mv": max(result)}


def line(folder):
    figures = []
    for code in (0, 8, 15):
        table = read_wrdata(folder / f"line_code{code}.txt")
        vref = column(table, "v(vref)")
        regulating(vref, f"the supply sweep at code {code}")
        figures.append(("regulation_mv_per_v",
                        line_regulation_mv_per_v(column(table, "v-sweep"), vref)))
    return figures


def loop(folder):
    regulating(column(read_wrdata(folder / "loop_op.txt"), "v(vref)"), "the loop's operating point")
    voltage = read_wrdata(folder / "loop_voltage.txt")
    current = read_wrdata(folder / "loop_current.txt")
    frequency = column(voltage, "frequency").real
    if not np.allclose(frequency, column(current, "frequency").real):
        raise MeasureError("the two probe runs have different frequency axes")
    gain = tian_loop_gain(column(voltage, "v(amp_out)"), column(voltage, "i(vprobe)"),
                          column(current, "v(amp_out)"), column(current, "i(vprobe)"))
    margin, ugf, low_gain = phase_margin(frequency, gain)
    return {"phase_margin_deg": margin, "ugf_khz": ugf / 1e3, "loop_gain_db": low_gain}


def integrated_rms(frequency, density):
    """RMS of a noise density (V per root Hz) over its frequency axis, by the trapezoid rule."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the noise spectrum needs a rising frequency axis")
    if power.shape != frequency.shape:
        raise MeasureError(f"the noise density has {power.size} points for "
                           f"{frequency.size} frequencies")
    return float(np.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


# Noise groups. Devices of the core are told apart by kind, model and gate, because the
# extracted core keeps none of the schematic's instance names.
NOISE_GROUPS = ("share_pnp_uv_rms", "share_resistor_uv_rms", "share_input_pair_uv_rms",
                "share_mirror_uv_rms", "share_amplifier_uv_rms", "share_other_uv_rms")
MIRROR_DRAINS = {"va", "vb", "vref"}


def read_text(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    return path.read_text()


def subcircuits(text):
    """Instance lines of every .subckt in a SPICE netlist, as {subckt: {instance: tokens}}."""
    cells, current = {}, None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(tokens[1], {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            current[keyword] = [token for token in tokens[1:] if "=" not in token]
    return cells


def core_device(cells, path):
    """Nets and model of a device of corbit_core, by its instance path below the core."""
    cell = "corbit_core"
    for depth, instance in enumerate(path):
        tokens = cells.get(cell, {}).get(instance)
        if tokens is None:
            raise MeasureError(f"{'.'.join(path)} is not a device of corbit_core in the netlist")
        if depth == len(path) - 1:
            return tokens[:-1], tokens[-1]
        cell = tokens[-1]
    raise MeasureError("an empty device path")


def noise_group(cells, device):
    """Group of one device of the noise2 plot (q.xdut.xcore.x72.qMODEL, m.xdut.xcore.xm0.mMODEL)."""
    kind, *path = device.split(".")
    path = path[:-1]
    if kind == "q":
        return "share_pnp_uv_rms"
    if kind == "r":
        return "share_resistor_uv_rms"
    if kind != "m" or "xcore" not in path[:2]:
        return "share_other_uv_rms"
    nets, model = core_device(cells, path[path.index("xcore") + 1:])
    if model.endswith("nfet_01v8_lvt"):
        return "share_input_pair_uv_rms"
    if model.endswith("pfet_01v8") and nets[1] == "pgate" and MIRROR_DRAINS & {nets[0], nets[2]}:
        return "share_mirror_uv_rms"
    return "share_amplifier_uv_rms"


# ngspice integrates between points as a power law and the figure uses the trapezoid rule.
NOISE_TOTAL_AGREEMENT = 0.02


def device_noise(table):
    """Integrated output noise of each device, in V rms, from the onoise_total vectors of noise2.

    A vector whose name, cut at its last dot or underscore, names another vector is a
    part of that device (its flicker, thermal or shot term) and is not counted again.
    """
    prefix = "onoise_total"
    sources = {name[len(prefix) + 1:]: float(np.real(value[0]))
               for name, value in table.items() if name.startswith(prefix) and name != prefix}
    devices = {}
    for name, value in sources.items():
        if name[:max(name.rfind("."), name.rfind("_"))] not in sources:
            devices[name] = value
    if not devices:
        raise MeasureError("no device noise was written")
    return devices


def noise(folder):
    regulating(column(read_wrdata(folder / "noise_op.txt"), "v(vref)"), "the noise operating point")
    table = read_wrdata(folder / "noise_density.txt")
    frequency = column(table, "frequency").real
    if frequency[0] > 0.1 * 1.001 or frequency[-1] < 10 * 0.999:
        raise MeasureError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not 0.1 to 10 Hz")
    density = np.abs(column(table, "onoise_spectrum"))
    total = integrated_rms(frequency, density)

    sources = read_wrdata(folder / "noise_sources.txt")
    simulated = float(np.real(column(sources, "onoise_total")[0]))
    devices = device_noise(sources)
    summed = float(np.sqrt(sum(value ** 2 for value in devices.values())))
    for name, value in (("the spectrum", total), ("the sum over devices", summed)):
        if abs(value - simulated) > NOISE_TOTAL_AGREEMENT * simulated:
            raise MeasureError(f"{name} gives {value * 1e6:.3g} uV rms, but ngspice's own total "
                               f"is {simulated * 1e6:.3g} uV rms")

    cells = subcircuits(read_text(folder / "cells.spice"))
    power = dict.fromkeys(NOISE_GROUPS, 0.0)
    for device, value in devices.items():
        power[noise_group(cells, device)] += value ** 2

    figures = {"vn_uv_rms": total * 1e6,
               "density_1hz_nv": float(np.interp(1.0, frequency, density)) * 1e9}
    figures.update((name, float(np.sqrt(value)) * 1e6) for name, value in power.items())
    return figures


def startup(folder):
    table = read_wrdata(folder / "startup.txt")
    time = column(table, "time")
    vref = column(table, "v(vref)")
    unit_ohm = 1 / abs(window_mean(time, column(table, "i(vunit)"), 0, time[-1]))
    bias_ohm = 1 / abs(window_mean(time, column(table, "i(vrbias)"), 0, time[-1]))
    r1_volts = column(table, "v(xdut.xcore.vb)") - column(table, "v(xdut.xcore.vd1)")
    bias_volts = column(table, "v(xdut.xbias.ns)")

    def smaller_branch(start, stop):
        core = window_mean(time, r1_volts, start, stop) / (R1_UNITS * unit_ohm)
        bias = window_mean(time, bias_volts, start, stop) / bias_ohm
        return min(core, bias) * 1e6

    final = window_mean(time, vref, 290e-6, 300e-6)
    regulating(final, "the settled start-up run")
    figures = [
        ("settle_us", settle_time(time, vref, final, SETTLE_BAND, 0.0, 300e-6) * 1e6),
        ("min_branch_ua", smaller_branch(290e-6, 300e-6)),
        ("pd_idd_ua", -window_mean(time, column(table, "i(vdd)"), 330e-6, 350e-6) * 1e6),
        ("pd_vref_mv", window_mean(time, vref, 340e-6, 350e-6) * 1e3),
        ("restart_settle_us", settle_time(time, vref, final, SETTLE_BAND, 350e-6) * 1e6),
        ("min_branch_ua", smaller_branch(490e-6, 500e-6)),
    ]

    vrefbuf = column(table, "v(vrefbuf)")
    buffer_final = window_mean(time, vrefbuf, 290e-6, 300e-6)
    driving(buffer_final, "the settled start-up run")
    figures += [
        ("buffer_settle_us", settle_time(time, vrefbuf, buffer_final, SETTLE_BAND, 0.0, 300e-6) * 1e6),
        ("buffer_restart_us", settle_time(time, vrefbuf, buffer_final, SETTLE_BAND, 350e-6) * 1e6),
    ]
    return figures


def held_bias(folder):
    table = read_wrdata(folder / "held_bias.txt")
    time = column(table, "time")
    vref = column(table, "v(vref)")
    inject = column(table, "v(xdut.xstartup.inject)")
    vdd = column(table, "v(vdd)")
    unit_ohm = 1 / abs(window_mean(time, column(table, "i(vunit)"), 0, time[-1]))
    r1_volts = column(table, "v(xdut.xcore.vb)") - column(table, "v(xdut.xcore.vd1)")
    holds = ((60e-6, 140e-6), (260e-6, 380e-6))

    figures = []
    for hold_end, _ in holds:
        held = (time >= hold_end - 20e-6) & (time <= hold_end)
        core = window_mean(time, r1_volts, hold_end - 20e-6, hold_end) / (R1_UNITS * unit_ohm)
        figures += [("held_core_ua", core * 1e6),
                    ("held_inject_fraction", float(np.min(inject[held] / vdd[held])))]

    # A core that never recovers gives no settling figure, so its row reads as not
    # measured, while the injector figures above still judge the hold itself.
    try:
        final = window_mean(time, vref, 370e-6, 380e-6)
        regulating(final, "the settled run after the bias was let go")
        for hold_end, stop in holds:
            figures.append(("release_settle_us",
                            settle_time(time, vref, final, SETTLE_BAND, hold_end, stop) * 1e6))
    except MeasureError as error:
        print(f"held_bias: no release figure: {error}")
    return figures


def current(folder):
    table = read_wrdata(folder / "current.txt")
    time = column(table, "time")
    regulating(window_mean(time, column(table, "v(vref)"), time[-1] - 10e-6, time[-1]),
               "the settled current run")
    return {"idd_ua": -window_mean(time, column(table, "i(vdd)"), time[-1] - 10e-6, time[-1]) * 1e6}


# Read windows of the test pin bench, which shifts a frame with the mux open (sel 00) that
# ends at 22.5 us and one with VREF on TEST (sel 01) that ends at 46.5 us.
OPEN_WINDOW = (35e-6, 40e-6)
TEST_WINDOW = (75e-6, 80e-6)
OPEN_PIN_MAX_V = 0.1


def testpin(folder):
    table = read_wrdata(folder / "testpin.txt")
    time = column(table, "time")
    vref = window_mean(time, column(table, "v(vref)"), *OPEN_WINDOW)
    regulating(vref, "the window with the test mux open")

    # The tester's capacitor starts empty, so an open mux leaves TEST near 0 V.
    open_pin = window_mean(time, column(table, "v(test)"), *OPEN_WINDOW)
    if open_pin > OPEN_PIN_MAX_V:
        raise MeasureError(f"TEST reads {open_pin:.4f} V while VREF is read, so the mux "
                           f"was not open then")

    test = window_mean(time, column(table, "v(test)"), *TEST_WINDOW)
    return {"error_mv": abs(test - vref) * 1e3}


# Buffered output

LOAD_SWEEP_A = 100e-6
ZERO_LOAD_A = 1e-12


def buffer_dc(folder):
    table = read_wrdata(folder / "buffer_dc.txt")
    load = column(table, "i-sweep")
    vref = column(table, "v(vref)")
    vrefbuf = column(table, "v(vrefbuf)")
    regulating(vref, "the load sweep")

    unloaded = np.flatnonzero(np.abs(load) < ZERO_LOAD_A)
    if unloaded.size != 1:
        raise MeasureError(f"the load sweep holds {unloaded.size} points at 0 A, not one")
    if load.max() < LOAD_SWEEP_A * (1 - 1e-6):
        raise MeasureError(f"the load sweep stops at {load.max() * 1e6:.4g} uA, short of 100 uA")
    zero = unloaded[0]
    return {"load_mv": float(np.max(np.abs(vrefbuf - vrefbuf[zero]))) * 1e3}


def buffer_offset(folder):
    point = read_wrdata(folder / "buffer_offset.txt")
    vref = float(column(point, "v(vref)")[0])
    vrefbuf = float(column(point, "v(vrefbuf)")[0])
    regulating(vref, "the offset run's operating point")
    driving(vrefbuf, "the offset run's operating point")
    return {"offset_mv": (vrefbuf - vref) * 1e3}


SAMPLING_CLOSINGS = 20
UNLOADED_WINDOW = (4e-6, 5e-6)
SAMPLE_BAND_V = 0.3e-3


def buffer_sampling(folder):
    table = read_wrdata(folder / "buffer_sampling.txt")
    time = column(table, "time")
    vrefbuf = column(table, "v(vrefbuf)")
    switch = column(table, "v(sw)")
    regulating(column(table, "v(vref)"), "the sampling run")

    if switch.max() <= 0:
        raise MeasureError("the switch control never goes high")
    closings, openings = edges(time, switch, switch.max() / 2)
    if closings.size < SAMPLING_CLOSINGS:
        raise MeasureError(f"the switch closed {closings.size} times, "
                           f"fewer than {SAMPLING_CLOSINGS}")
    # The first closing is due at the end of the unloaded window, so a crossing read up to
    # 1 ns early (rounding of the interpolated edge) still counts as after it.
    if closings[0] < UNLOADED_WINDOW[1] - 1e-9:
        raise MeasureError(f"the switch first closes at {closings[0] * 1e6:.4g} us, "
                           f"inside the unloaded window")
    if openings.size != closings.size or np.any(openings < closings):
        raise MeasureError("the switch does not open after each closing")

    unloaded = sampled_mean(time, vrefbuf, *UNLOADED_WINDOW)
    driving(unloaded, "the unloaded window")

    # the last sample before each closing, so no part of the kick is read
    before = np.searchsorted(time, closings[1:], side="left") - 1
    recover = settle_within(time, vrefbuf, unloaded, SAMPLE_BAND_V, openings[-1])
    return {"unloaded_v": unloaded,
            "recover_ns": recover * 1e9,
            "error_before_next_mv": float(np.max(np.abs(vrefbuf[before] - unloaded))) * 1e3,
            "droop_mv": (unloaded - float(vrefbuf.min())) * 1e3}


LOOP_CAPACITORS = ("5p", "20p")
LOOP_LOADS = ("0u", "100u")


def buffer_loop_margin(folder, capacitor, load):
    stem = f"buffer_loop_{capacitor}_{load}"
    voltage = read_wrdata(folder / f"{stem}_voltage.txt")
    current = read_wrdata(folder / f"{stem}_current.txt")
    frequency = column(voltage, "frequency").real
    if not np.allclose(frequency, column(current, "frequency").real):
        raise MeasureError(f"the two probe runs of {stem} have different frequency axes")
    gain = tian_loop_gain(column(voltage, "v(vrefbuf)"), column(voltage, "i(vprobe)"),
                          column(current, "v(vrefbuf)"), column(current, "i(vprobe)"))
    margin, ugf, _ = phase_margin(frequency, gain)
    return margin, ugf


def buffer_loop(folder):
    point = read_wrdata(folder / "buffer_loop_op.txt")
    regulating(column(point, "v(vref)"), "the buffer loop's operating point")
    driving(float(column(point, "v(vrefbuf)")[0]), "the buffer loop's operating point")
    margins, ugfs = [], []
    for capacitor in LOOP_CAPACITORS:
        margin, ugf = min(buffer_loop_margin(folder, capacitor, load) for load in LOOP_LOADS)
        margins.append((f"phase_margin_{capacitor}f_deg", margin))
        ugfs.append((f"ugf_{capacitor}f_khz", ugf / 1e3))
    return margins + ugfs


OFF_WINDOW = (15e-6, 20e-6)
ON_WINDOW = (48e-6, 50e-6)


def buffer_enable(folder):
    table = read_wrdata(folder / "buffer_enable.txt")
    time = column(table, "time")
    bufen = column(table, "v(bufen)")
    vrefbuf = column(table, "v(vrefbuf)")
    supply = column(table, "i(vddbuf)")
    regulating(column(table, "v(vref)"), "the enable run")

    if bufen.max() <= 0:
        raise MeasureError("BUFEN never goes high")
    rising, falling = edges(time, bufen, bufen.max() / 2)
    if rising.size != 1 or falling.size != 0:
        raise MeasureError(f"BUFEN rises {rising.size} times and falls {falling.size} times, "
                           f"where it must rise once and stay high")
    enable = rising[0]
    if not OFF_WINDOW[1] <= enable <= ON_WINDOW[0]:
        raise MeasureError(f"BUFEN rises at {enable * 1e6:.4g} us, not between the off "
                           f"and on windows")

    final = sampled_mean(time, vrefbuf, *ON_WINDOW)
    driving(final, "the enabled window")
    return {"enable_settle_us": settle_within(time, vrefbuf, final, SAMPLE_BAND_V, enable) * 1e6,
            "off_current_na": -sampled_mean(time, supply, *OFF_WINDOW) * 1e9,
            "on_current_ua": -sampled_mean(time, supply, *ON_WINDOW) * 1e6,
            "off_vrefbuf_mv": float(window_samples(time, vrefbuf, *OFF_WINDOW).max()) * 1e3}


def buffer_psrr(folder):
    table = read_wrdata(folder / "buffer_psrr.txt")
    frequency = column(table, "frequency").real
    figures = []
    for at, label in ((1e3, "1khz"), (100e3, "100khz")):
        vref = -value_at_log_frequency(frequency, column(table, "vref_db"), at)
        vrefbuf = -value_at_log_frequency(frequency, column(table, "vrefbuf_db"), at)
        figures += [(f"psrr_vref_{label}_db", vref), (f"psrr_vrefbuf_{label}_db", vrefbuf),
                    (f"psrr_delta_{label}_db", vrefbuf - vref)]
    return figures


NOISE_BAND = (10.0, 1e6)


def buffer_noise(folder):
    # a buffer that is off has little noise of its own, so the operating point is checked first
    point = read_wrdata(folder / "buffer_noise_op.txt")
    regulating(column(point, "v(vref)"), "the noise run's operating point")
    driving(float(column(point, "v(vrefbuf)")[0]), "the noise run's operating point")
    totals = {}
    for node in ("vref", "vrefbuf"):
        table = read_wrdata(folder / f"buffer_noise_{node}.txt")
        axis, density = band_limited(column(table, "frequency").real,
                                     column(table, "onoise_spectrum"), *NOISE_BAND)
        totals[node] = integrated_rms(axis, density)
    if totals["vref"] <= 0:
        raise MeasureError("VREF shows no noise, so no ratio can be taken")
    return {"vref_uv_rms": totals["vref"] * 1e6, "vrefbuf_uv_rms": totals["vrefbuf"] * 1e6,
            "noise_ratio": totals["vrefbuf"] / totals["vref"]}


BENCHES = {"steps": steps, "line": line, "loop": loop, "noise": noise,
           "startup": startup, "held_bias": held_bias, "current": current, "testpin": testpin,
           "buffer_dc": buffer_dc, "buffer_offset": buffer_offset, "buffer_sampling": buffer_sampling, "buffer_loop": buffer_loop,
           "buffer_enable": buffer_enable, "buffer_psrr": buffer_psrr, "buffer_noise": buffer_noise}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="the run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    try:
        figures = BENCHES[args.bench](Path(args.folder))
    except MeasureError as error:
        print(f"{args.bench}: no figure: {error}")
        return 1
    if isinstance(figures, dict):
        figures = list(figures.items())
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
