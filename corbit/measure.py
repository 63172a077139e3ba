"""Figures of the Corbit benches, computed from ngspice's wrdata tables."""

import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """A table or waveform that no figure can honestly be taken from."""


def read_wrdata(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames.

    A vector named twice in the header is complex (real, then imaginary column).
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name):
    """One vector of a table, failing with its name when it is absent."""
    if name not in table:
        raise MeasureError(f"vector {name} was not written (have {sorted(table)})")
    return table[name]


def window_mean(time, values, start, stop):
    """Time-weighted mean of a waveform between start and stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")
    grid = np.linspace(start, stop, 1001)
    return float(np.mean(np.interp(grid, time, values)))


def window_samples(time, values, start, stop):
    """Samples of a waveform from start to stop, refusing a window that holds fewer than two."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"the window {start:g} to {stop:g} s holds "
                           f"{np.count_nonzero(inside)} samples, fewer than two")
    return values[inside]


def sampled_mean(time, values, start, stop):
    """Time-weighted mean over a window that holds two or more samples of the run."""
    window_samples(time, values, start, stop)
    return window_mean(time, values, start, stop)


def settle_time(time, values, final, band, start=0.0, stop=None):
    """Time after start at which the waveform last enters final +- band * |final|.

    Raises when the waveform is outside the band at the end of the window,
    because it then never settled within the run.
    """
    return settle_within(time, values, final, band * abs(final), start, stop)


def settle_within(time, values, final, tolerance, start=0.0, stop=None):
    """Time after start at which the waveform last enters final +- tolerance (volts)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = time[-1] if stop is None else stop
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:g} and {stop:g} s")
    window_time = time[inside]
    error = np.abs(values[inside] - final) - tolerance
    if error[-1] > 0:
        raise MeasureError(f"the waveform is still outside the band at {stop:g} s")
    outside = np.flatnonzero(error > 0)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    # interpolate the crossing back into the band
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = error[last], error[last + 1]
    return float(t0 + (t1 - t0) * e0 / (e0 - e1) - start)


def code_steps_mv(vref_by_code):
    """Steps VREF(k + 1) - VREF(k) in mV, from a {code: volts} map of all 16 codes."""
    codes = sorted(vref_by_code)
    if codes != list(range(16)):
        raise MeasureError(f"codes {codes} are not exactly 0 to 15")
    return [1000.0 * (vref_by_code[code + 1] - vref_by_code[code]) for code in range(15)]


def box_tc_ppm(temps, volts, nominal):
    """Box-method temperature coefficient: (max - min) / (nominal * span) in ppm/C."""
    temps = np.asarray(temps, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if temps.size < 2 or temps.size != volts.size:
        raise MeasureError("the temperature sweep needs two or more matching points")
    span = temps.max() - temps.min()
    if span <= 0 or nominal <= 0:
        raise MeasureError("the sweep has no temperature span or no reference level")
    return float((volts.max() - volts.min()) / (nominal * span) * 1e6)


def line_regulation_mv_per_v(supplies, volts):
    """Peak-to-peak change of VREF over a supply sweep, per volt of the sweep, in mV/V."""
    supplies = np.asarray(supplies, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if supplies.size < 2 or supplies.size != volts.size:
        raise MeasureError("the supply sweep needs two or more matching points")
    span = supplies.max() - supplies.min()
    if span <= 0:
        raise MeasureError("the supply sweep has no span")
    return float((volts.max() - volts.min()) / span * 1000.0)


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from a two-run probe (Tian): a series AC voltage, then a shunt AC current.

    Each argument is the complex node voltage or probe current of one run,
    taken on the driving side of the probe.
    """
    v_voltage, i_voltage, v_current, i_current = (
        np.asarray(x, dtype=complex) for x in (v_voltage, i_voltage, v_current, i_current))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i_voltage * v_current - v_voltage * i_current)
                                + v_voltage + i_current))


def phase_margin(frequency, loop):
    """Phase margin in degrees, unity-gain frequency in Hz and low-frequency gain in dB.

    The loop gain is positive real at low frequency for negative feedback. The margin is
    the worst over every crossing of unity gain: 180 degrees plus the phase at the first,
    and the distance of the phase from -180 degrees, modulo 360, at any later one, where
    the loop gain rises back above one at high frequency. The unity-gain frequency is the
    first crossing.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency axis must rise")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if not np.any(magnitude < 1):
        raise MeasureError("the loop gain never falls below one")
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError("the loop gain is not positive at low frequency (positive feedback)")
    above = magnitude >= 1
    crossings = np.flatnonzero(above[1:] != above[:-1]) + 1
    margins = []
    for index in crossings:
        x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
        y0, y1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
        fraction = y0 / (y0 - y1)
        at = 10 ** (x0 + fraction * (x1 - x0))
        degrees = math.degrees(phase[index - 1] + fraction * (phase[index] - phase[index - 1]))
        if not margins:
            margin = 180.0 + degrees
        else:
            margin = 180.0 - abs((degrees + 180.0) % 360.0 - 180.0)
        margins.append((margin, at))
    ugf = margins[0][1]
    margin = min(value for value, _ in margins)
    return float(margin), float(ugf), float(20 * math.log10(magnitude[0]))


def edges(time, values, level):
    """Rising and falling crossings of a level, in seconds, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    above = values >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    slope = (time[change + 1] - time[change]) / (values[change + 1] - values[change])
    crossing = time[change] + (level - values[change]) * slope
    rising = above[change + 1]
    return crossing[rising], crossing[~rising]


def value_at_log_frequency(frequency, values, at):
    """A real quantity read at one frequency by interpolation in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if np.iscomplexobj(values):
        raise MeasureError("a complex vector where a real one (such as a gain in dB) was expected")
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the frequency axis must be positive and rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"the axis covers {frequency[0]:g} to {frequency[-1]:g} Hz "
                           f"and does not reach {at:g} Hz")
    return float(np.interp(math.log10(at), np.log10(frequency), values))


def band_limited(frequency, density, low, high):
    """A noise density cut to low and high Hz, with both ends read in log-log.

    The axis must span the band. Small rounding of ngspice's end points
    (1 part in 1e6) is taken as reaching them.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.abs(np.asarray(density))
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the noise spectrum needs a positive, rising frequency axis")
    if density.shape != frequency.shape:
        raise MeasureError(f"the noise density has {density.size} points for "
                           f"{frequency.size} frequencies")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise MeasureError(f"the spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"not {low:g} to {high:g} Hz")
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    inside = (frequency > low) & (frequency < high)
    log_frequency = np.log10(frequency)
    log_density = np.log10(np.maximum(density, 1e-300))

    def at(point):
        return 10 ** np.interp(math.log10(point), log_frequency, log_density)

    axis = np.concatenate([[low], frequency[inside], [high]])
    values = np.concatenate([[at(low)], density[inside], [at(high)]])
    return axis, values
