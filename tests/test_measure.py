"""Tests of the bench figures on signals with known answers."""

import math
from pathlib import Path

import numpy as np
import pytest

from corbit.measure import (MeasureError, band_limited, box_tc_ppm, code_steps_mv, column,
                            edges, line_regulation_mv_per_v, phase_margin, read_wrdata,
                            sampled_mean, settle_time, settle_within, tian_loop_gain,
                            value_at_log_frequency, window_mean, window_samples)

CASES = Path(__file__).parent / "cases" / "measure"


def test_read_real_and_complex_tables():
    tran = read_wrdata(CASES / "tran_ok.txt")
    assert list(tran) == ["time", "v(vref)", "v(x)"]
    assert tran["v(vref)"][1] == pytest.approx(1.1)
    ac = read_wrdata(CASES / "ac_ok.txt")
    assert ac["v(a)"][1] == pytest.approx(0.9 - 0.2j)
    assert ac["i(vi)"][0] == pytest.approx(0.002 + 0.003j)


def test_read_dc_and_noise_tables():
    # a dc sweep of a current source names its scale i-sweep, and the noise spectrum is real
    dc = read_wrdata(CASES / "dc_ok.txt")
    assert list(dc) == ["i-sweep", "v(vref)", "v(vrefbuf)"]
    assert dc["i-sweep"][1] == pytest.approx(5e-6)
    noise = read_wrdata(CASES / "noise_ok.txt")
    assert list(noise) == ["frequency", "onoise_spectrum"]
    assert not np.iscomplexobj(noise["onoise_spectrum"])


@pytest.mark.parametrize("name", ["garbled.txt", "ragged.txt", "not_finite.txt", "absent.txt"])
def test_bad_tables_are_refused(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_absent_vector_is_refused():
    with pytest.raises(MeasureError, match="v\\(vbe\\) was not written"):
        column(read_wrdata(CASES / "tran_ok.txt"), "v(vbe)")


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 10e-6, 101)
    assert window_mean(time, 2 * time / 10e-6, 2e-6, 4e-6) == pytest.approx(0.6)
    with pytest.raises(MeasureError):
        window_mean(time, time, 8e-6, 12e-6)


def test_settle_time_of_an_exponential():
    tau = 5e-6
    time = np.linspace(0, 100e-6, 20001)
    rising = 1.2 * (1 - np.exp(-time / tau))
    # 1 % of the final value is reached after tau ln 100
    assert settle_time(time, rising, 1.2, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    falling = 1.2 + 1.2 * np.exp(-time / tau)
    assert settle_time(time, falling, 1.2, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    # a 2 % band takes ln 2 less
    assert settle_time(time, rising, 1.2, 0.02) == pytest.approx(tau * math.log(50), rel=1e-3)


def test_settle_time_counts_from_start_and_takes_last_exit():
    time = np.linspace(0, 100e-6, 10001)
    ringing = 1.0 + np.exp(-time / 10e-6) * np.cos(2 * np.pi * time / 8e-6)
    settled = settle_time(time, ringing, 1.0, 0.01)
    after = time > settled + 1e-7
    assert np.all(np.abs(ringing[after] - 1.0) <= 0.01)
    assert np.abs(np.interp(settled - 1e-7, time, ringing) - 1.0) > 0.009
    assert settle_time(time, ringing, 1.0, 0.01, start=20e-6) == pytest.approx(settled - 20e-6)


def test_unsettled_waveform_is_refused():
    time = np.linspace(0, 10e-6, 101)
    with pytest.raises(MeasureError, match="still outside"):
        settle_time(time, 0.5 * time / 10e-6, 1.2, 0.01)


def test_code_steps_in_any_order():
    volts = {code: 1.136 + 0.008 * code for code in range(16)}
    volts[5] = volts[4] - 0.001
    steps = code_steps_mv(volts)
    assert min(steps) == pytest.approx(-1.0)
    assert max(steps) == pytest.approx(17.0)
    shuffled = dict(sorted(volts.items(), key=lambda item: -item[0]))
    assert code_steps_mv(shuffled) == pytest.approx(steps)
    del volts[15]
    with pytest.raises(MeasureError):
        code_steps_mv(volts)


def test_box_tc_of_a_slope_and_a_bow():
    temps = np.linspace(-40, 85, 26)
    slope = 1.2 - 0.1e-3 * (temps - 27)
    # 12.5 mV over 125 C at 1.2 V
    assert box_tc_ppm(temps, slope, 1.2) == pytest.approx(83.33, rel=1e-3)
    assert box_tc_ppm(temps[::-1], slope[::-1], 1.2) == pytest.approx(83.33, rel=1e-3)
    bow = 1.2 - 4e-6 * (temps - 22.5) ** 2
    expected = (bow.max() - bow.min()) / (1.2 * 125) * 1e6
    assert box_tc_ppm(temps, bow, 1.2) == pytest.approx(expected)
    with pytest.raises(MeasureError):
        box_tc_ppm([27], [1.2], 1.2)


def test_line_regulation_of_a_slope():
    supplies = np.linspace(1.62, 1.98, 19)
    assert line_regulation_mv_per_v(supplies, 1.2 + 2e-3 * supplies) == pytest.approx(2.0)
    assert line_regulation_mv_per_v(supplies[::-1], 1.2 - 3e-3 * supplies[::-1]) == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        line_regulation_mv_per_v([1.8, 1.8], [1.2, 1.2])


def two_pole_loop(frequency, gain, first, second):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    frequency = np.logspace(-1, 8, 2000)
    loop = two_pole_loop(frequency, 1e4, 10.0, 1e5)
    margin, ugf, gain_db = phase_margin(frequency, loop)
    # |T| = 1 solved by bisection on the exact expression
    low, high = 1e3, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(two_pole_loop(middle, 1e4, 10.0, 1e5)) > 1:
            low = middle
        else:
            high = middle
    assert ugf == pytest.approx(low, rel=5e-3)
    expected = 180 - math.degrees(math.atan(low / 10) + math.atan(low / 1e5))
    assert margin == pytest.approx(expected, abs=0.2)
    assert 50 < margin < 60
    assert gain_db == pytest.approx(80, abs=0.01)


def test_phase_margin_takes_the_worst_crossing():
    # A resonance of Q 200 at 3 MHz lifts the loop gain back above one after the first
    # crossing, between about 2.9 and 3.1 MHz. Its phase there runs from about -180 - 4
    # through -270 to -360 + 4 degrees, so the worst later crossing sits near 4 degrees
    # from -180, and the first crossing alone reads 84.
    frequency = np.logspace(0, 8, 20000)
    s = 1j * frequency
    resonance = 1 / (1 + s / (3e6 * 200) + (s / 3e6) ** 2)
    smooth = two_pole_loop(frequency, 1e4, 10.0, 1e6)
    margin_smooth, ugf_smooth, _ = phase_margin(frequency, smooth)
    margin, ugf, _ = phase_margin(frequency, smooth * resonance)
    assert 80 < margin_smooth < 90
    assert ugf == pytest.approx(ugf_smooth, rel=0.02)
    assert 0 <= margin < 10


def test_phase_margin_later_crossing_far_from_minus_180_is_no_worse():
    # Later crossings at -292 degrees lie 112 degrees from -180, so the first crossing's
    # margin (phase -106.1 degrees) stands; a fold of -292 the wrong way would read -112.
    frequency = np.array([1e3, 1e5, 5e5, 1e6, 2e6, 3e6, 4e6, 5e6])
    magnitude = np.array([100.0, 10.0, 0.5, 0.5, 2.0, 2.0, 0.5, 0.5])
    phase = np.radians([0.0, -60.0, -120.0, -292.0, -292.0, -292.0, -292.0, -300.0])
    margin, ugf, _ = phase_margin(frequency, magnitude * np.exp(1j * phase))
    fraction = 1 / (1 - math.log10(0.5))
    assert margin == pytest.approx(180 - 60 - 60 * fraction, abs=0.01)
    assert ugf == pytest.approx(10 ** (5 + fraction * math.log10(5)), rel=1e-6)


def test_positive_feedback_and_missing_crossing_are_refused():
    frequency = np.logspace(0, 6, 100)
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(frequency, -two_pole_loop(frequency, 1e3, 10.0, 1e5))
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency, two_pole_loop(frequency, 1e9, 10.0, 1e9))


def test_tian_probe_on_a_loaded_loop():
    # A transconductor of 1 mS draws gm v(a) out of node b, which has 1 Mohm || 1 nF to
    # ground; the probe source runs from b to a, and a has 1 Mohm to ground.
    # The loop gain is gm (load || r_in): 500 at low frequency, pole at 318 Hz.
    frequency = np.array([1.0, 318.3])
    load = 1 / (1 / 1e6 + 2j * np.pi * frequency * 1e-9)
    gm, r_in = 1e-3, 1e6
    total = 1 / load + gm + 1 / r_in
    # run 1: 1 V in the probe source, so v(a) = v(b) - 1
    v_b1 = (gm + 1 / r_in) / total
    i_1 = (v_b1 - 1) / r_in
    # run 2: 1 A into b, so v(a) = v(b)
    v_b2 = 1 / total
    i_2 = v_b2 / r_in
    loop = tian_loop_gain(v_b1, i_1, v_b2, i_2)
    assert loop == pytest.approx(gm / (1 / load + 1 / r_in), rel=1e-9)
    assert abs(loop[0]) == pytest.approx(500, rel=1e-4)



# Windows, edges and bands

def test_window_of_one_sample_is_refused():
    time = np.array([0.0, 1e-6, 3e-6, 4e-6])
    volts = np.array([1.0, 2.0, 4.0, 5.0])
    assert list(window_samples(time, volts, 0.5e-6, 3.5e-6)) == [2.0, 4.0]
    assert sampled_mean(time, volts, 1e-6, 3e-6) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="1 samples, fewer than two"):
        sampled_mean(time, volts, 1.5e-6, 3.5e-6)
    assert window_mean(time, volts, 1.5e-6, 3.5e-6) == pytest.approx(3.5)


def test_settle_within_an_absolute_band():
    time = np.linspace(0, 10e-6, 10001)
    tau = 1e-6
    falling = 1.2 - 3e-3 * np.exp(-time / tau)
    # 3 mV to 0.3 mV takes tau ln 10, on either side of the final value
    assert settle_within(time, falling, 1.2, 0.3e-3) == pytest.approx(tau * math.log(10), rel=1e-3)
    rising = 1.2 + 3e-3 * np.exp(-time / tau)
    assert settle_within(time, rising, 1.2, 0.3e-3, start=1e-6) == pytest.approx(
        tau * math.log(10) - 1e-6, rel=1e-3)
    with pytest.raises(MeasureError, match="still outside"):
        settle_within(time, falling, 1.2, 1e-9)


def test_edges_of_a_pulse_train():
    time = np.linspace(0, 10e-6, 1001)
    # 1 V pulses from 2 to 3 us and 6 to 7 us, with 100 ns ramps
    pulse = np.interp(time, [0, 2e-6, 2.1e-6, 3e-6, 3.1e-6, 6e-6, 6.1e-6, 7e-6, 7.1e-6, 10e-6],
                      [0, 0, 1, 1, 0, 0, 1, 1, 0, 0])
    rising, falling = edges(time, pulse, 0.5)
    assert rising == pytest.approx([2.05e-6, 6.05e-6], abs=1e-12)
    assert falling == pytest.approx([3.05e-6, 7.05e-6], abs=1e-12)
    rising, falling = edges(time, pulse, 0.25)
    assert rising == pytest.approx([2.025e-6, 6.025e-6], abs=1e-12)
    assert falling == pytest.approx([3.075e-6, 7.075e-6], abs=1e-12)
    rising, falling = edges(time, 1 - pulse, 0.5)
    assert rising == pytest.approx([3.05e-6, 7.05e-6], abs=1e-12)


def test_value_at_log_frequency():
    frequency = np.array([100.0, 10e3])
    gain = np.array([-60.0, -20.0])
    # halfway in log frequency, far from halfway in frequency
    assert value_at_log_frequency(frequency, gain, 1e3) == pytest.approx(-40.0)
    assert value_at_log_frequency(frequency, gain, 100.0) == pytest.approx(-60.0)
    with pytest.raises(MeasureError, match="does not reach 100000 Hz"):
        value_at_log_frequency(frequency, gain, 100e3)
    with pytest.raises(MeasureError, match="does not reach 10 Hz"):
        value_at_log_frequency(frequency, gain, 10.0)
    with pytest.raises(MeasureError, match="complex"):
        value_at_log_frequency(frequency, gain + 1j, 1e3)
    with pytest.raises(MeasureError, match="rise"):
        value_at_log_frequency(frequency[::-1], gain, 1e3)


def test_band_limited_density():
    frequency = np.logspace(0, 7, 15)
    # 1 / root f: log-log interpolation is exact at the band's ends
    density = 1e-6 / np.sqrt(frequency)
    axis, values = band_limited(frequency, density, 10.0, 1e6)
    assert axis[0] == pytest.approx(10.0) and axis[-1] == pytest.approx(1e6)
    assert np.all((axis >= 10.0) & (axis <= 1e6))
    assert values == pytest.approx(1e-6 / np.sqrt(axis), rel=1e-9)
    axis, values = band_limited(frequency, density, 3.0, 3e5)
    assert values[0] == pytest.approx(1e-6 / math.sqrt(3.0), rel=1e-9)
    assert values[-1] == pytest.approx(1e-6 / math.sqrt(3e5), rel=1e-9)
    with pytest.raises(MeasureError, match=r"not 0.1 to 1e\+06 Hz"):
        band_limited(frequency, density, 0.1, 1e6)
    with pytest.raises(MeasureError, match=r"not 10 to 1e\+08 Hz"):
        band_limited(frequency, density, 10.0, 1e8)
