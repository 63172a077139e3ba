"""Tests of the bench figures taken from wrdata tables with known answers."""

import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from corbit import figures
from corbit.measure import MeasureError, read_wrdata

CASES = Path(__file__).parent / "cases" / "figures"

POLE_LOW = 1e3
POLE_HIGH = 2e6


def write_table(path, names, rows):
    text = " " + "".join(f"{name:<15} " for name in names) + "\n"
    text += "".join("".join(f"{value: .8e} " for value in row) + "\n" for row in rows)
    path.write_text(text)


def two_pole_loop(frequency):
    s = 1j * np.asarray(frequency)
    return 1000 / ((1 + s / POLE_LOW) * (1 + s / POLE_HIGH))


def write_probe_runs(folder, stem, node, gain, frequency, current_axis_scale=1.0):
    # The amplifier pulls g v(input) out of its output, so the loop gain is g over both loads.
    omega = 2 * np.pi * frequency
    y_out = 1 / 200e3 + 1j * omega * 2e-12
    y_gate = 1 / 50e3 + 1j * omega * 0.5e-12
    pull = gain * (y_out + y_gate)
    total = y_out + y_gate + pull

    # 1 V in vprobe from the output to the input
    v_voltage = (pull + y_gate) / total
    i_voltage = y_gate * (v_voltage - 1)

    # 1 A into the output
    v_current = 1 / total
    i_current = y_gate * v_current

    names = ["frequency", node, node, "i(vprobe)", "i(vprobe)"]
    current_axis = frequency * current_axis_scale
    for run, axis, v, i in (("voltage", frequency, v_voltage, i_voltage),
                            ("current", current_axis, v_current, i_current)):
        write_table(folder / f"{stem}_{run}.txt", names,
                    np.column_stack([axis, v.real, v.imag, i.real, i.imag]))


def write_loop(folder, gain_of, current_axis_scale=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(-1, 8, 181)
    write_probe_runs(folder, "loop", "v(amp_out)", gain_of(frequency), frequency,
                     current_axis_scale)
    write_table(folder / "loop_op.txt", ["vdd", "v(vref)"], [[1.8, 1.2]])
    return folder


def make_case(tmp_path, bench, case):
    folder = tmp_path / case
    if bench == "loop":
        return write_loop(folder, two_pole_loop)
    if bench == "buffer_loop":
        return write_buffer_loop(folder, BUFFER_POLES)
    shutil.copytree(CASES / bench / case, folder)
    return folder


def set_vector(path, name, values):
    table = read_wrdata(path)
    table[name] = np.broadcast_to(np.asarray(values, dtype=float), table[name].shape)
    write_table(path, list(table), np.column_stack(list(table.values())))


def drop_vector(path, name):
    rows = [line.split() for line in path.read_text().splitlines()]
    keep = [index for index, word in enumerate(rows[0]) if word != name]
    path.write_text("".join(" ".join(row[index] for index in keep) + "\n" for row in rows))


def drop_last_rows(path, count):
    path.write_text("\n".join(path.read_text().splitlines()[:-count]) + "\n")


def garble(path):
    lines = path.read_text().splitlines()
    row = min(2, len(lines) - 1)
    words = lines[row].split()
    words[1] = words[1].replace("0", "O", 1)
    lines[row] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")


# Trim steps

@pytest.mark.parametrize("case, smallest, largest", [
    ("late_wide", 5.2, 10.9),
    ("early_wide", -1.5, 11.6),
])
def test_steps_smallest_and_largest(case, smallest, largest):
    result = figures.steps(CASES / "steps" / case)
    assert result["step_min_mv"] == pytest.approx(smallest, abs=1e-6)
    assert result["step_max_mv"] == pytest.approx(largest, abs=1e-6)


def test_steps_need_all_sixteen_codes(tmp_path):
    folder = make_case(tmp_path, "steps", "late_wide")
    drop_last_rows(folder / "steps.txt", 1)
    with pytest.raises(MeasureError, match="15 codes"):
        figures.steps(folder)


# Line regulation

def test_line_reports_each_code_in_order():
    # code 8 bows by 0.54 mV and ends where it starts, so only its peak-to-peak counts
    result = figures.line(CASES / "line" / "three_codes")
    assert [name for name, _ in result] == ["regulation_mv_per_v"] * 3
    assert [value for _, value in result] == pytest.approx([2.0, 1.5, 4.0], rel=1e-6)


# Loop gain

def unity_gain_frequency():
    # |T| = 1 is a quadratic in f squared
    a = 1 / (POLE_LOW * POLE_HIGH) ** 2
    b = 1 / POLE_LOW ** 2 + 1 / POLE_HIGH ** 2
    c = 1 - 1000 ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def test_loop_of_two_poles(tmp_path):
    result = figures.loop(write_loop(tmp_path, two_pole_loop))
    ugf = unity_gain_frequency()
    margin = 180 - math.degrees(math.atan(ugf / POLE_LOW) + math.atan(ugf / POLE_HIGH))
    assert 910 < ugf / 1e3 < 911
    assert result["ugf_khz"] == pytest.approx(ugf / 1e3, rel=1e-3)
    assert result["phase_margin_deg"] == pytest.approx(margin, abs=0.1)
    assert result["loop_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_loop_with_positive_feedback_is_refused(tmp_path):
    folder = write_loop(tmp_path, lambda frequency: -two_pole_loop(frequency))
    with pytest.raises(MeasureError, match="positive feedback"):
        figures.loop(folder)


def test_loop_runs_on_different_axes_are_refused(tmp_path):
    folder = write_loop(tmp_path, two_pole_loop, current_axis_scale=1.01)
    with pytest.raises(MeasureError, match="different frequency axes"):
        figures.loop(folder)


# Start-up and power-down

def test_startup_and_restart():
    # The bias branch is the smaller one before the power-down, the core branch after it.
    result = figures.startup(CASES / "startup" / "restart")
    assert [name for name, _ in result] == ["settle_us", "min_branch_ua", "pd_idd_ua",
                                             "pd_vref_mv", "restart_settle_us", "min_branch_ua",
                                             "buffer_settle_us", "buffer_restart_us"]
    assert [value for _, value in result] == pytest.approx(
        [46.0, 4.0, 0.3, 5.0, 23.8, 3.0, 40.0, 24.4], rel=1e-6)


def test_startup_without_a_vector_is_refused(tmp_path):
    folder = make_case(tmp_path, "startup", "restart")
    drop_vector(folder / "startup.txt", "i(vrbias)")
    with pytest.raises(MeasureError, match="i\\(vrbias\\) was not written"):
        figures.startup(folder)


def test_leaky_dead_core_is_refused_as_not_regulating(tmp_path):
    folder = make_case(tmp_path, "startup", "restart")
    time = read_wrdata(folder / "startup.txt")["time"]
    # 20 uV of leakage on VREF, 5 uV after the power-down
    set_vector(folder / "startup.txt", "v(vref)", np.where(time < 305e-6, 20e-6, 5e-6))
    with pytest.raises(MeasureError, match="not regulating"):
        figures.startup(folder)


# Supply current and test pin

def test_current_over_the_last_ten_microseconds():
    result = figures.current(CASES / "current" / "settled")
    assert result == {"idd_ua": pytest.approx(42.0, rel=1e-6)}


# VREF is read at 35 to 40 us with the mux open and TEST at 75 to 80 us with VREF on it.
# In the case, VREF reads 1.1930 V in the first window and 1.1925 V in the second, and TEST
# 1.1928 V, so the right figure is 0.2 mV and either same-window pair gives 0.3 mV.

def set_window(path, name, start, stop, volts):
    table = read_wrdata(path)
    inside = (table["time"] >= start) & (table["time"] <= stop)
    table[name] = np.where(inside, volts, table[name])
    write_table(path, list(table), np.column_stack(list(table.values())))


def test_testpin_against_vref_with_the_mux_open():
    result = figures.testpin(CASES / "testpin" / "two_frames")
    assert result == {"error_mv": pytest.approx(0.2, rel=1e-6)}


def test_testpin_error_on_either_side(tmp_path):
    folder = make_case(tmp_path, "testpin", "two_frames")
    set_window(folder / "testpin.txt", "v(test)", 75e-6, 80e-6, 1.1934)
    assert figures.testpin(folder) == {"error_mv": pytest.approx(0.4, rel=1e-6)}


def test_testpin_with_the_frames_swapped_is_refused(tmp_path):
    # VREF on TEST in the first window and the mux open in the second
    folder = make_case(tmp_path, "testpin", "two_frames")
    path = folder / "testpin.txt"
    set_window(path, "v(test)", 30e-6, 41e-6, 1.1930)
    set_window(path, "v(test)", 75e-6, 80e-6, 0.02)
    with pytest.raises(MeasureError, match="mux was not open"):
        figures.testpin(folder)


def test_testpin_run_cut_short_is_refused(tmp_path):
    folder = make_case(tmp_path, "testpin", "two_frames")
    drop_last_rows(folder / "testpin.txt", 2)
    with pytest.raises(MeasureError, match="outside the run"):
        figures.testpin(folder)


# Command line

def test_command_line_prints_figures(capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES / "current" / "settled"))
    assert figures.main(["current"]) == 0
    assert capsys.readouterr().out == "idd_ua = 42\n"
    assert figures.main(["line", str(CASES / "line" / "three_codes")]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "regulation_mv_per_v = 2", "regulation_mv_per_v = 1.5", "regulation_mv_per_v = 4"]


def test_command_line_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        figures.main(["current"])


# Integrated noise

NOISE_AXIS = np.logspace(-1, 1, 41)


def test_integrated_rms_of_a_flat_density():
    flat = np.full(NOISE_AXIS.size, 100e-9)
    assert figures.integrated_rms(NOISE_AXIS, flat) == pytest.approx(100e-9 * math.sqrt(9.9))


def test_integrated_rms_of_flicker_noise():
    # 200 nV per root Hz at 1 Hz, falling as one over root f, holds K ln 100 of power
    expected = 200e-9 * math.sqrt(math.log(100))
    flicker = 200e-9 / np.sqrt(NOISE_AXIS)
    assert figures.integrated_rms(NOISE_AXIS, flicker) == pytest.approx(expected, rel=3e-3)


@pytest.mark.parametrize("frequency", [[1.0], [10.0, 1.0, 0.1], [0.1, 1.0, 1.0, 10.0]],
                         ids=["one_point", "falling", "repeated"])
def test_integrated_rms_refuses_a_bad_axis(frequency):
    with pytest.raises(MeasureError, match="rising frequency axis"):
        figures.integrated_rms(frequency, np.full(len(frequency), 100e-9))


def test_integrated_rms_refuses_a_density_of_another_length():
    with pytest.raises(MeasureError):
        figures.integrated_rms(NOISE_AXIS, [100e-9, 100e-9])


# Noise bench

NOISE_OP = "noise_op.txt"
NOISE_DENSITY = "noise_density.txt"
NOISE_SOURCES = "noise_sources.txt"
NOISE_CELLS = CASES / "noise" / "cells.spice"


def write_noise(folder, vref):
    shutil.copy(NOISE_CELLS, folder / "cells.spice")
    write_table(folder / NOISE_OP, ["vdd", "v(vref)"], [[1.8, vref]])
    density = np.sqrt((200e-9) ** 2 / NOISE_AXIS + (50e-9) ** 2)
    write_table(folder / NOISE_DENSITY, ["frequency", "onoise_spectrum"],
                np.column_stack([NOISE_AXIS, density]))
    # ngspice's own total and its split: a pnp with 0.8 of the power (one term of it
    # listed again under its own name) and a resistor with 0.2 of it
    total = math.sqrt((200e-9) ** 2 * math.log(100) + (50e-9) ** 2 * 9.9)
    pnp, resistor = total * math.sqrt(0.8), total * math.sqrt(0.2)
    write_table(folder / NOISE_SOURCES,
                ["onoise_total", "onoise_total_q.xdut.xcore.xd0",
                 "onoise_total_q.xdut.xcore.xd0_ic", "onoise_total_r.xdut.xcore.xr1"],
                [[total, pnp, pnp * 0.9, resistor]])
    return folder


def test_noise_bench(tmp_path):
    result = figures.noise(write_noise(tmp_path, 1.2))
    expected = math.sqrt((200e-9) ** 2 * math.log(100) + (50e-9) ** 2 * 9.9) * 1e6
    assert result["vn_uv_rms"] == pytest.approx(expected, rel=3e-3)
    assert result["share_pnp_uv_rms"] == pytest.approx(expected * math.sqrt(0.8), rel=1e-6)
    assert result["share_resistor_uv_rms"] == pytest.approx(expected * math.sqrt(0.2), rel=1e-6)
    assert result["share_amplifier_uv_rms"] == 0
    for volts in (0.0, 1.8):
        with pytest.raises(MeasureError, match="not regulating"):
            figures.noise(write_noise(tmp_path, volts))


def test_noise_bench_refuses_a_split_that_misses_the_total(tmp_path):
    folder = write_noise(tmp_path, 1.2)
    table = read_wrdata(folder / NOISE_SOURCES)
    # the resistor's share lost: the devices now sum to 0.89 of ngspice's total
    write_table(folder / NOISE_SOURCES, list(table),
                [[float(table[name][0]) for name in table][:3] + [0.0]])
    with pytest.raises(MeasureError, match="sum over devices"):
        figures.noise(folder)


# Devices of an extracted core (flat, Magic's names) and of the schematic (through xamp)
@pytest.mark.parametrize("device, group", [
    ("m.xdut.xcore.xm0.msky130_fd_pr__nfet_01v8_lvt", "share_input_pair_uv_rms"),
    ("m.xdut.xcore.xm1.msky130_fd_pr__pfet_01v8", "share_mirror_uv_rms"),
    ("m.xdut.xcore.xm6.msky130_fd_pr__pfet_01v8", "share_mirror_uv_rms"),
    ("m.xdut.xcore.xm7.msky130_fd_pr__pfet_01v8", "share_amplifier_uv_rms"),
    ("m.xdut.xcore.xm8.msky130_fd_pr__pfet_01v8", "share_amplifier_uv_rms"),
    ("m.xdut.xcore.xamp.xinp.msky130_fd_pr__nfet_01v8_lvt", "share_input_pair_uv_rms"),
    ("m.xdut.xcore.xamp.xpa1.msky130_fd_pr__pfet_01v8", "share_amplifier_uv_rms"),
    ("m.xdut.xcore.xpm2.msky130_fd_pr__pfet_01v8", "share_mirror_uv_rms"),
    ("m.xdut.xbias.xp1.msky130_fd_pr__pfet_01v8", "share_other_uv_rms"),
    ("q.xdut.xcore.x72.qsky130_fd_pr__pnp_05v5_w3p40l3p40", "share_pnp_uv_rms"),
    ("r.xdut.xtrim.xr0_1.rsky130_fd_pr__res_high_po", "share_resistor_uv_rms"),
])
def test_noise_groups_of_core_devices(device, group):
    cells = figures.subcircuits(NOISE_CELLS.read_text())
    assert figures.noise_group(cells, device) == group


def test_noise_group_refuses_a_core_device_missing_from_the_netlist():
    cells = figures.subcircuits(NOISE_CELLS.read_text())
    with pytest.raises(MeasureError, match="not a device of corbit_core"):
        figures.noise_group(cells, "m.xdut.xcore.xm99.msky130_fd_pr__pfet_01v8")


def test_noise_bench_refuses_a_missing_netlist(tmp_path):
    folder = write_noise(tmp_path, 1.2)
    (folder / "cells.spice").unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures.noise(folder)


def test_noise_bench_refuses_a_missing_source_table(tmp_path):
    folder = write_noise(tmp_path, 1.2)
    (folder / NOISE_SOURCES).unlink()
    with pytest.raises(MeasureError, match="missing"):
        figures.noise(folder)


# Start-up with the bias held off

HELD_NAMES = ["time", "v(vdd)", "v(vref)", "v(xdut.xstartup.inject)", "v(xdut.xcore.vb)",
              "v(xdut.xcore.vd1)", "i(vunit)"]


def write_held_bias(folder, second_inject=1.8, final=1.2):
    """Holds end at 60 and 260 us; VREF then falls from 1.8 V to its final value in 30 and 40 us."""
    time = np.linspace(0, 380e-6, 3801)
    vdd = np.full(time.shape, 1.8)
    vref = np.full(time.shape, 1.8)
    for release, fall in ((60e-6, 30e-6), (260e-6, 40e-6)):
        after = time >= release
        vref[after] = final + 0.6 * np.clip(1 - (time[after] - release) / fall, 0, 1)
    vref[(time > 150e-6) & (time < 200e-6)] = 0.0
    inject = np.where(time < 100e-6, 1.8, second_inject)
    # 10 kohm a unit, 13 units: 12.35 V across R1 for 95 uA
    vb = np.full(time.shape, 12.35 + 0.6)
    vd1 = np.full(time.shape, 0.6)
    current = np.full(time.shape, -1e-4)
    write_table(folder / "held_bias.txt", HELD_NAMES,
                np.column_stack([time, vdd, vref, inject, vb, vd1, current]))
    return folder


def test_held_bias_figures(tmp_path):
    listed = figures.held_bias(write_held_bias(tmp_path, second_inject=0.9))

    def values(name):
        return [value for figure, value in listed if figure == name]

    assert values("release_settle_us") == [pytest.approx(29.4, abs=0.05),
                                           pytest.approx(39.2, abs=0.05)]
    assert values("held_inject_fraction") == [pytest.approx(1.0), pytest.approx(0.5)]
    assert values("held_core_ua") == [pytest.approx(95.0, rel=1e-6)] * 2


def test_held_bias_that_never_settles_gives_no_release_figure(tmp_path, capsys):
    folder = write_held_bias(tmp_path, second_inject=0.9)
    time = read_wrdata(folder / "held_bias.txt")["time"]
    # after the first release VREF stays at 1.3 V until the PD pulse
    set_vector(folder / "held_bias.txt", "v(vref)",
               np.where((time > 90e-6) & (time < 150e-6), 1.3,
                        read_wrdata(folder / "held_bias.txt")["v(vref)"]))
    listed = figures.held_bias(folder)
    assert [name for name, _ in listed if name == "release_settle_us"] == []
    assert [value for name, value in listed if name == "held_inject_fraction"] == [
        pytest.approx(1.0), pytest.approx(0.5)]
    assert "still outside the band" in capsys.readouterr().out


def test_held_bias_with_a_dead_core_keeps_only_the_hold_figures(tmp_path, capsys):
    listed = figures.held_bias(write_held_bias(tmp_path, final=1.79))
    assert sorted({name for name, _ in listed}) == ["held_core_ua", "held_inject_fraction"]
    assert "not regulating" in capsys.readouterr().out


def test_held_bias_without_the_injector_is_refused(tmp_path):
    folder = write_held_bias(tmp_path)
    drop_vector(folder / "held_bias.txt", "v(xdut.xstartup.inject)")
    with pytest.raises(MeasureError, match="inject"):
        figures.held_bias(folder)


# Buffer against DC load. VREFBUF sits 0.4 or -0.25 mV off VREF at 0 A, so a load
# figure taken against VREF in place of VREFBUF(0) reads wrong.

@pytest.mark.parametrize("case", ["droop_at_full_load", "rise_at_half_load"])
def test_buffer_dc_load(case):
    result = figures.buffer_dc(CASES / "buffer_dc" / case)
    assert result == {"load_mv": pytest.approx(0.7, abs=1e-6)}


def test_buffer_dc_sweep_run_backwards(tmp_path):
    folder = make_case(tmp_path, "buffer_dc", "droop_at_full_load")
    table = read_wrdata(folder / "buffer_dc.txt")
    write_table(folder / "buffer_dc.txt", list(table), np.column_stack(list(table.values()))[::-1])
    assert figures.buffer_dc(folder) == {"load_mv": pytest.approx(0.7, abs=1e-6)}


def test_buffer_dc_without_a_point_at_zero_load_is_refused(tmp_path):
    folder = make_case(tmp_path, "buffer_dc", "droop_at_full_load")
    load = read_wrdata(folder / "buffer_dc.txt")["i-sweep"]
    set_vector(folder / "buffer_dc.txt", "i-sweep", load + 1e-6)
    with pytest.raises(MeasureError, match="0 points at 0 A"):
        figures.buffer_dc(folder)


# Buffer under the sampling load. In both cases VREFBUF reads 1.2004 V unloaded, is
# 0.25 mV off before one closing and 0.15 mV before another (in either order), droops
# by 42 mV at one closing and 20 mV at the others, and recovers 600 ns after the last
# opening (700 ns after the last closing).

SAMPLING = "buffer_sampling.txt"


@pytest.mark.parametrize("case", ["worst_early", "worst_late"])
def test_buffer_sampling_figures(case):
    result = figures.buffer_sampling(CASES / "buffer_sampling" / case)
    assert result == {"unloaded_v": pytest.approx(1.2004, abs=1e-9),
                      "recover_ns": pytest.approx(600.0, abs=0.01),
                      "error_before_next_mv": pytest.approx(0.25, abs=1e-6),
                      "droop_mv": pytest.approx(42.0, abs=1e-6)}


def test_buffer_sampling_reads_edges_at_half_the_high_level(tmp_path):
    folder = make_case(tmp_path, "buffer_sampling", "worst_early")
    switch = read_wrdata(folder / SAMPLING)["v(sw)"]
    set_vector(folder / SAMPLING, "v(sw)", 1.8 * switch)
    assert figures.buffer_sampling(folder)["recover_ns"] == pytest.approx(600.0, abs=0.01)


def test_buffer_sampling_counts_from_the_second_closing(tmp_path):
    # 0.6 mV off for the last nanosecond before the first closing, which is too short
    # to move the unloaded mean by more than 0.5 uV
    folder = make_case(tmp_path, "buffer_sampling", "worst_early")
    table = read_wrdata(folder / SAMPLING)
    rows = np.column_stack(list(table.values()))
    rows = np.vstack([rows, [4.999e-6, 1.2004, 1.2, 0.0]])
    rows = rows[np.argsort(rows[:, 0])]
    rows[np.isclose(rows[:, 0], 4.9995e-6, rtol=0, atol=1e-12), 1] = 1.2004 + 0.6e-3
    write_table(folder / SAMPLING, list(table), rows)
    result = figures.buffer_sampling(folder)
    assert result["error_before_next_mv"] == pytest.approx(0.25, abs=1e-3)
    assert result["unloaded_v"] == pytest.approx(1.2004, abs=0.5e-6)


# Buffer loop gain. The 5 pF runs are worst at 100 uA and the 20 pF runs at 0 A,
# so each capacitor takes its worst margin from a different load.

BUFFER_POLES = {("5p", "0u"): (1000, 1e3, 5e6), ("5p", "100u"): (600, 1e3, 1e6),
                ("20p", "0u"): (1000, 1e3, 0.5e6), ("20p", "100u"): (400, 1e3, 1e6)}


def pole_pair(gain, first, second):
    return lambda frequency: gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_buffer_loop(folder, poles, current_axis_scale=1.0):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(-1, 9, 401)
    for (capacitor, load), pair in poles.items():
        write_probe_runs(folder, f"buffer_loop_{capacitor}_{load}", "v(vrefbuf)",
                         pole_pair(*pair)(frequency), frequency, current_axis_scale)
    write_table(folder / "buffer_loop_op.txt", ["vdd", "v(vref)", "v(vrefbuf)"],
                [[1.8, 1.2, 1.2004]])
    return folder


def exact_margin(gain, first, second):
    loop = pole_pair(gain, first, second)
    low, high = first, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / first) + math.atan(low / second))
    return margin, low


def test_buffer_loop_takes_the_worse_load_of_each_capacitor(tmp_path):
    result = dict(figures.buffer_loop(write_buffer_loop(tmp_path, BUFFER_POLES)))
    assert list(result) == ["phase_margin_5pf_deg", "phase_margin_20pf_deg",
                            "ugf_5pf_khz", "ugf_20pf_khz"]
    for capacitor, worst in (("5p", "100u"), ("20p", "0u")):
        margin, ugf = exact_margin(*BUFFER_POLES[capacitor, worst])
        assert result[f"phase_margin_{capacitor}f_deg"] == pytest.approx(margin, abs=0.1)
        assert result[f"ugf_{capacitor}f_khz"] == pytest.approx(ugf / 1e3, rel=2e-3)
    assert result["phase_margin_5pf_deg"] > result["phase_margin_20pf_deg"] + 10


def test_buffer_loop_with_the_loads_swapped(tmp_path):
    swapped = {(capacitor, "100u" if load == "0u" else "0u"): pair
               for (capacitor, load), pair in BUFFER_POLES.items()}
    first = dict(figures.buffer_loop(write_buffer_loop(tmp_path / "first", BUFFER_POLES)))
    second = dict(figures.buffer_loop(write_buffer_loop(tmp_path / "second", swapped)))
    assert second == pytest.approx(first, rel=1e-9)


def test_buffer_loop_runs_on_different_axes_are_refused(tmp_path):
    folder = write_buffer_loop(tmp_path, BUFFER_POLES, current_axis_scale=1.01)
    with pytest.raises(MeasureError, match="different frequency axes"):
        figures.buffer_loop(folder)


def test_buffer_loop_without_one_run_is_refused(tmp_path):
    folder = write_buffer_loop(tmp_path, BUFFER_POLES)
    (folder / "buffer_loop_20p_100u_current.txt").unlink()
    with pytest.raises(MeasureError, match="buffer_loop_20p_100u_current.txt is missing"):
        figures.buffer_loop(folder)


# Buffer enable. BUFEN ramps over 20 to 22 us, so its edge is read at 21 us, and VREFBUF
# enters 0.3 mV of its final value at 25 us.

ENABLE = "buffer_enable.txt"


def keep_rows(path, keep):
    table = read_wrdata(path)
    rows = np.column_stack(list(table.values()))
    write_table(path, list(table), rows[keep(table["time"])])


def test_buffer_enable_figures():
    result = figures.buffer_enable(CASES / "buffer_enable" / "slow_edge")
    assert result == {"enable_settle_us": pytest.approx(4.0, abs=1e-6),
                      "off_current_na": pytest.approx(5.0, rel=1e-6),
                      "on_current_ua": pytest.approx(20.0, rel=1e-6),
                      "off_vrefbuf_mv": pytest.approx(0.35, rel=1e-6)}


def test_buffer_enable_edge_follows_bufen(tmp_path):
    # BUFEN 0.5 us later, so VREFBUF settles 0.5 us sooner after it
    folder = make_case(tmp_path, "buffer_enable", "slow_edge")
    time = read_wrdata(folder / ENABLE)["time"]
    set_vector(folder / ENABLE, "v(bufen)", np.interp(time - 0.5e-6, [20e-6, 22e-6], [0, 1.8]))
    assert figures.buffer_enable(folder)["enable_settle_us"] == pytest.approx(3.5, abs=1e-6)


@pytest.mark.parametrize("bufen, message", [
    (lambda high: 1.8 - high, "rises 0 times and falls 1 times"),
    (lambda high: 0 * high, "never goes high"),
    (lambda high: np.where(high > 0, 1.8, 0.0), "not between the off and on windows"),
], ids=["falling", "low", "high_from_the_start"])
def test_buffer_enable_without_one_rising_edge_is_refused(tmp_path, bufen, message):
    folder = make_case(tmp_path, "buffer_enable", "slow_edge")
    time = read_wrdata(folder / ENABLE)["time"]
    high = np.interp(time, [20e-6, 22e-6], [0, 1.8])
    if message.startswith("not between"):
        high = np.interp(time, [10e-6, 12e-6], [0, 1.8])
    set_vector(folder / ENABLE, "v(bufen)", bufen(high))
    with pytest.raises(MeasureError, match=message):
        figures.buffer_enable(folder)


def test_buffer_enable_window_of_one_sample_is_refused(tmp_path):
    folder = make_case(tmp_path, "buffer_enable", "slow_edge")
    keep_rows(folder / ENABLE, lambda time: (time < 47e-6) | (time > 49.5e-6))
    with pytest.raises(MeasureError, match="fewer than two"):
        figures.buffer_enable(folder)


# Buffer supply rejection. Gains are straight lines in log frequency, so interpolation in
# log frequency is exact while interpolation in frequency is not.

PSRR = "buffer_psrr.txt"


def test_buffer_psrr_figures():
    result = figures.buffer_psrr(CASES / "buffer_psrr" / "sloped")
    assert dict(result) == pytest.approx({
        "psrr_vref_1khz_db": 50.0, "psrr_vrefbuf_1khz_db": 49.5, "psrr_delta_1khz_db": -0.5,
        "psrr_vref_100khz_db": 30.0, "psrr_vrefbuf_100khz_db": 28.5,
        "psrr_delta_100khz_db": -1.5}, abs=1e-6)


def test_buffer_psrr_delta_follows_the_columns(tmp_path):
    folder = make_case(tmp_path, "buffer_psrr", "sloped")
    text = (folder / PSRR).read_text().splitlines()
    text[0] = text[0].replace("vrefbuf_db", "VREFBUF").replace("vref_db", "vrefbuf_db")
    text[0] = text[0].replace("VREFBUF", "vref_db")
    (folder / PSRR).write_text("\n".join(text) + "\n")
    result = dict(figures.buffer_psrr(folder))
    assert result["psrr_delta_1khz_db"] == pytest.approx(0.5, abs=1e-6)
    assert result["psrr_delta_100khz_db"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("keep, missing", [
    (lambda frequency: frequency < 9e4, "100000 Hz"),
    (lambda frequency: frequency > 1.1e3, "1000 Hz"),
], ids=["short_of_100khz", "above_1khz"])
def test_buffer_psrr_axis_that_misses_a_point_is_refused(tmp_path, keep, missing):
    folder = make_case(tmp_path, "buffer_psrr", "sloped")
    table = read_wrdata(folder / PSRR)
    rows = np.column_stack(list(table.values()))
    write_table(folder / PSRR, list(table), rows[keep(table["frequency"])])
    with pytest.raises(MeasureError, match=f"does not reach {missing}"):
        figures.buffer_psrr(folder)


# Buffer offset, signed

@pytest.mark.parametrize("case, expected", [("above", 0.4), ("below", -0.25)])
def test_buffer_offset_keeps_its_sign(case, expected):
    result = figures.buffer_offset(CASES / "buffer_offset" / case)
    assert result == {"offset_mv": pytest.approx(expected, abs=1e-6)}


# Buffer noise. Densities are flat at 100 and 105 nV per root Hz from 3 Hz to 3 MHz and
# 100 times higher outside, so any noise counted outside 10 Hz to 1 MHz shows.

def test_buffer_noise_figures():
    result = figures.buffer_noise(CASES / "buffer_noise" / "flat_band")
    expected = 0.1 * math.sqrt(1e6 - 10)
    assert result == {"vref_uv_rms": pytest.approx(expected, rel=1e-6),
                      "vrefbuf_uv_rms": pytest.approx(1.05 * expected, rel=1e-6),
                      "noise_ratio": pytest.approx(1.05, rel=1e-6)}


def test_buffer_noise_ratio_follows_the_tables(tmp_path):
    folder = make_case(tmp_path, "buffer_noise", "flat_band")
    vref, vrefbuf = folder / "buffer_noise_vref.txt", folder / "buffer_noise_vrefbuf.txt"
    vref.rename(folder / "swap.txt")
    vrefbuf.rename(vref)
    (folder / "swap.txt").rename(vrefbuf)
    assert figures.buffer_noise(folder)["noise_ratio"] == pytest.approx(1 / 1.05, rel=1e-6)


@pytest.mark.parametrize("bench, case, name, rows, message", [
    ("buffer_dc", "droop_at_full_load", "buffer_dc.txt", 2, "short of 100 uA"),
    ("buffer_noise", "flat_band", "buffer_noise_vrefbuf.txt", 8, r"not 10 to 1e\+06 Hz"),
], ids=["load_sweep", "noise_axis"])
def test_buffer_run_cut_short_is_refused(tmp_path, bench, case, name, rows, message):
    folder = make_case(tmp_path, bench, case)
    drop_last_rows(folder / name, rows)
    with pytest.raises(MeasureError, match=message):
        figures.BENCHES[bench](folder)


def test_command_line_prints_buffer_figures(capsys):
    assert figures.main(["buffer_dc", str(CASES / "buffer_dc" / "droop_at_full_load")]) == 0
    assert capsys.readouterr().out == "load_mv = 0.7\n"


# Refused inputs of every bench

MISSING_VECTORS = [
    ("buffer_dc", "droop_at_full_load", "buffer_dc.txt", "v(vrefbuf)"),
    ("buffer_sampling", "worst_early", SAMPLING, "v(sw)"),
    ("buffer_loop", "four_runs", "buffer_loop_20p_100u_current.txt", "i(vprobe)"),
    ("buffer_enable", "slow_edge", ENABLE, "v(bufen)"),
    ("buffer_enable", "slow_edge", ENABLE, "i(vddbuf)"),
    ("buffer_psrr", "sloped", PSRR, "vrefbuf_db"),
    ("buffer_noise", "flat_band", "buffer_noise_vref.txt", "onoise_spectrum"),
    ("startup", "restart", "startup.txt", "v(vrefbuf)"),
    ("buffer_offset", "below", "buffer_offset.txt", "v(vrefbuf)"),
]

FILE_CASES = [
    ("steps", "late_wide", "steps.txt"),
    ("line", "three_codes", "line_code15.txt"),
    ("loop", "two_poles", "loop_current.txt"),
    ("startup", "restart", "startup.txt"),
    ("current", "settled", "current.txt"),
    ("testpin", "two_frames", "testpin.txt"),
    ("buffer_dc", "droop_at_full_load", "buffer_dc.txt"),
    ("buffer_sampling", "worst_early", SAMPLING),
    ("buffer_loop", "four_runs", "buffer_loop_5p_0u_voltage.txt"),
    ("buffer_enable", "slow_edge", ENABLE),
    ("buffer_psrr", "sloped", PSRR),
    ("buffer_noise", "flat_band", "buffer_noise_vrefbuf.txt"),
    ("buffer_offset", "above", "buffer_offset.txt"),
]

DEAD_CORES = [
    ("steps", "late_wide", "steps.txt", "vref"),
    ("line", "three_codes", "line_code8.txt", "v(vref)"),
    ("loop", "two_poles", "loop_op.txt", "v(vref)"),
    ("startup", "restart", "startup.txt", "v(vref)"),
    ("current", "settled", "current.txt", "v(vref)"),
    ("testpin", "two_frames", "testpin.txt", "v(vref)"),
    ("buffer_dc", "droop_at_full_load", "buffer_dc.txt", "v(vref)"),
    ("buffer_sampling", "worst_early", SAMPLING, "v(vref)"),
    ("buffer_loop", "four_runs", "buffer_loop_op.txt", "v(vref)"),
    ("buffer_enable", "slow_edge", ENABLE, "v(vref)"),
    ("buffer_noise", "flat_band", "buffer_noise_op.txt", "v(vref)"),
    ("buffer_offset", "above", "buffer_offset.txt", "v(vref)"),
]


@pytest.mark.parametrize("bench, case, name", FILE_CASES)
def test_missing_table_is_refused(tmp_path, bench, case, name):
    folder = make_case(tmp_path, bench, case)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match="is missing"):
        figures.BENCHES[bench](folder)


@pytest.mark.parametrize("bench, case, name", FILE_CASES)
def test_garbled_table_is_refused(tmp_path, bench, case, name):
    folder = make_case(tmp_path, bench, case)
    garble(folder / name)
    with pytest.raises(MeasureError, match="could not convert"):
        figures.BENCHES[bench](folder)


@pytest.mark.parametrize("volts", [0.0, 1.8], ids=["ground", "supply"])
@pytest.mark.parametrize("bench, case, name, vector", DEAD_CORES)
def test_dead_core_gives_no_figure(tmp_path, capsys, bench, case, name, vector, volts):
    folder = make_case(tmp_path, bench, case)
    set_vector(folder / name, vector, volts)
    with pytest.raises(MeasureError, match="not regulating"):
        figures.BENCHES[bench](folder)
    assert figures.main([bench, str(folder)]) == 1
    printed = capsys.readouterr().out
    assert printed.startswith(f"{bench}: no figure:")
    assert " = " not in printed


# Waveforms that give no figure: a pulse missed, VREFBUF 0.5 mV low to the end of the run
# (or 0.5 mV high in the final window), and the switch left closed.
@pytest.mark.parametrize("bench, case, name, vector, window, volts, message", [
    ("buffer_sampling", "worst_early", SAMPLING, "v(sw)", (10e-6, 10.2e-6), 0.0,
     "closed 19 times, fewer than 20"),
    ("buffer_sampling", "worst_early", SAMPLING, "v(vrefbuf)", (24.2e-6, 34e-6), 1.2004 - 0.5e-3,
     "still outside the band"),
    ("buffer_sampling", "worst_early", SAMPLING, "v(sw)", (24e-6, 34e-6), 1.0, "does not open"),
    ("buffer_enable", "slow_edge", ENABLE, "v(vrefbuf)", (49.5e-6, 50e-6), 1.2005 + 0.5e-3,
     "still outside the band"),
], ids=["nineteen_closings", "sampling_unsettled", "switch_left_closed", "enable_unsettled"])
def test_buffer_waveform_is_refused(tmp_path, bench, case, name, vector, window, volts, message):
    folder = make_case(tmp_path, bench, case)
    set_window(folder / name, vector, *window, volts)
    with pytest.raises(MeasureError, match=message):
        figures.BENCHES[bench](folder)


# VREFBUF held at 0 V would otherwise settle at once and never droop
@pytest.mark.parametrize("bench, case, name", [
    ("startup", "restart", "startup.txt"),
    ("buffer_sampling", "worst_early", SAMPLING),
    ("buffer_enable", "slow_edge", ENABLE),
    ("buffer_loop", "four_runs", "buffer_loop_op.txt"),
    ("buffer_noise", "flat_band", "buffer_noise_op.txt"),
    ("buffer_offset", "above", "buffer_offset.txt"),
])
def test_buffer_off_gives_no_figure(tmp_path, bench, case, name):
    folder = make_case(tmp_path, bench, case)
    set_vector(folder / name, "v(vrefbuf)", 0.0)
    with pytest.raises(MeasureError, match="buffer is not driving"):
        figures.BENCHES[bench](folder)


@pytest.mark.parametrize("bench, case, name, vector", MISSING_VECTORS)
def test_missing_vector_is_refused(tmp_path, bench, case, name, vector):
    folder = make_case(tmp_path, bench, case)
    drop_vector(folder / name, vector)
    with pytest.raises(MeasureError, match=f"{re.escape(vector)} was not written"):
        figures.BENCHES[bench](folder)
