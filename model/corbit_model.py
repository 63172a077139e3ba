"""Corbit's trimmed reference as an equation, with every parameter taken from block runs.

    VREF(code, T) = VBE2(T) + (R2 + Rladder(code) + Ron(code, T)) / R1 * dVBE(T) * (PM2 / PM1)
                    + Vos * (K + 1 / ln 8)

K is the PTAT gain (R2 + Rladder + Ron) / R1 * PM2 / PM1. dVBE is D0 against the eight D1
at the core's current, which solves I = dVBE(I) / R1, and VBE2 is D2 at that current times
PM2 / PM1. Vos is the amplifier's input offset plus PM0 against PM1 referred to the input.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from corbit.measure import MeasureError, box_tc_ppm
from corbit.procedure import CODES, pick_code
from model.blocks import KELVIN, DiodeCurve, at_temperature, ladder_units, temperature_fit

ROOM_C = 27.0
TC_TEMPS = np.arange(-40.0, 85.0 + 1e-9, 5.0)
OFFSET_GAIN_VBE2 = 1.0 / math.log(8)


@dataclass
class Deviation:
    """A die's departure from the measured one, for the yield runs.

    VBE errors from saturation current are PTAT, so they are given at 27 C and scale
    with absolute temperature. The rest are flat.
    """
    vbe2_v: float = 0.0
    delta_vbe_v: float = 0.0
    r2_relative: float = 0.0
    unit_relative: float = 0.0
    mirror_relative: float = 0.0
    vos_v: float = 0.0


def ptat(temp_c):
    return (np.asarray(temp_c, dtype=float) + KELVIN) / (ROOM_C + KELVIN)


class CorbitModel:
    """One die, built from the parameter record that the model bench writes."""

    def __init__(self, die, deviation=None):
        self.die = die
        self.deviation = deviation or Deviation()
        temps = np.asarray(die["diode_temps"], dtype=float)
        currents = np.asarray(die["diode_currents"], dtype=float)
        self.d0 = DiodeCurve(temps, currents, die["vbe"]["d0"])
        self.d1 = DiodeCurve(temps, currents, die["vbe"]["d1"])
        self.d2 = DiodeCurve(temps, currents, die["vbe"]["d2"])

        # resistors, switches, mirrors and the amplifier, read at fewer temperatures
        blocks = np.asarray(die["block_temps"], dtype=float)
        self.r1 = temperature_fit(blocks, die["r1_ohm"], 2)
        self.r2 = temperature_fit(blocks, die["r2_ohm"], 2)
        ladder = np.asarray(die["ladder_ohm"], dtype=float)
        if ladder.shape != (blocks.size, len(CODES)):
            raise MeasureError(f"the ladder table has shape {ladder.shape}, not "
                               f"{blocks.size} temperatures by {len(CODES)} codes")
        self.ladder = [temperature_fit(blocks, ladder[:, code], 2) for code in CODES]
        self.unit = temperature_fit(blocks, ladder[:, CODES[-1]] / ladder_units(CODES[-1]), 2)
        self.pm0 = temperature_fit(blocks, die["pm0_ratio"], 2)
        drains = np.asarray(die["pm2_drains"], dtype=float)
        ratios = np.asarray(die["pm2_ratio"], dtype=float)
        if drains.shape != ratios.shape or drains.shape[0] != blocks.size:
            raise MeasureError("PM2's drains and ratios do not match the block temperatures")
        slopes, levels = zip(*(np.polyfit(d - 1.2, r, 1) for d, r in zip(drains, ratios)))
        self.pm2_slope = temperature_fit(blocks, slopes, 2)
        self.pm2_level = temperature_fit(blocks, levels, 2)
        self.offset = temperature_fit(blocks, die["amp_offset_v"], 2)

    # block parameters at a temperature

    def delta_vbe(self, current, temp_c):
        return (self.d0.voltage(current, temp_c) - self.d1.voltage(current, temp_c)
                + self.deviation.delta_vbe_v * ptat(temp_c))

    def vbe2(self, current, temp_c):
        return self.d2.voltage(current, temp_c) + self.deviation.vbe2_v * ptat(temp_c)

    def r1_ohm(self, temp_c):
        return at_temperature(self.r1, temp_c)

    def r2_ohm(self, temp_c):
        return at_temperature(self.r2, temp_c) * (1 + self.deviation.r2_relative)

    def rladder_ohm(self, code, temp_c):
        units = np.vectorize(ladder_units)(code)
        return units * at_temperature(self.unit, temp_c) * (1 + self.deviation.unit_relative)

    def ron_ohm(self, code, temp_c):
        """Switch resistance at a code: the ladder as measured less its resistor units.

        code may be an array at one temperature, or one code at an array of temperatures.
        """
        codes = np.atleast_1d(code)
        measured = np.array([at_temperature(self.ladder[int(c)], temp_c) for c in codes])
        measured = measured.reshape(np.shape(code) + np.shape(measured)[1:])
        return measured - np.vectorize(ladder_units)(code) * at_temperature(self.unit, temp_c)

    def mirror_ratio(self, temp_c, drain_v):
        """PM2 / PM1 with PM2's drain at VREF."""
        level = at_temperature(self.pm2_level, temp_c)
        slope = at_temperature(self.pm2_slope, temp_c)
        return (level + slope * (np.asarray(drain_v) - 1.2)) * (1 + self.deviation.mirror_relative)

    def core_current(self, temp_c):
        """Branch current of D0 and D1, from I = dVBE(I) / R1."""
        current = np.full(np.shape(temp_c), 5e-6, dtype=float)
        for _ in range(50):
            new = self.delta_vbe(current, temp_c) / self.r1_ohm(temp_c)
            if np.any(new <= 0):
                raise MeasureError("dVBE is not positive, so the core has no PTAT current")
            done = np.all(np.abs(new - current) < 1e-12 * np.abs(new))
            current = new
            if done:
                return current
        raise MeasureError("the core current did not settle")

    def equivalent_offset(self, current, temp_c):
        """Amplifier offset plus PM0 against PM1, both as a voltage between va and vb."""
        pm0 = at_temperature(self.pm0, temp_c)
        mirrors = self.d0.voltage(pm0 * current, temp_c) - self.d0.voltage(current, temp_c)
        return at_temperature(self.offset, temp_c) + mirrors + self.deviation.vos_v

    # the equation

    def terms(self, code, temp_c):
        """Every term of VREF(code, T), by name."""
        current = self.core_current(temp_c)
        delta_vbe = self.delta_vbe(current, temp_c)
        r1 = self.r1_ohm(temp_c)
        r_out = self.r2_ohm(temp_c) + self.rladder_ohm(code, temp_c) + self.ron_ohm(code, temp_c)
        vos = self.equivalent_offset(current, temp_c)
        vref = np.full(np.broadcast(r_out, temp_c).shape, 1.2)
        # PM2's ratio depends on its drain, VREF, so the equation is solved a few times
        for _ in range(4):
            ratio = self.mirror_ratio(temp_c, vref)
            gain = r_out / r1 * ratio
            vbe2 = self.vbe2(current * ratio, temp_c)
            vref = vbe2 + gain * delta_vbe + vos * (gain + OFFSET_GAIN_VBE2)
        return {"vref": vref, "vbe2": vbe2, "ptat_gain": gain, "delta_vbe": delta_vbe,
                "core_current": current, "mirror_ratio": ratio, "vos": vos, "r1": r1,
                "r_out": r_out}

    def vref(self, code, temp_c=ROOM_C):
        return self.terms(code, temp_c)["vref"]

    def readings(self, temp_c=ROOM_C):
        """What the tester reads on the test pin at each code; the mux adds no DC error."""
        volts = self.vref(np.array(CODES), temp_c)
        return [(code, float(value)) for code, value in zip(CODES, volts)]

    def trimmed_code(self):
        return pick_code(self.readings())

    def tc_ppm(self, code):
        volts = self.vref(code, TC_TEMPS)
        return box_tc_ppm(TC_TEMPS, volts, float(self.vref(code, ROOM_C)))

    # noise

    def noise(self, code):
        """Each contributor referred to VREF, integrated from 0.1 to 10 Hz, in V rms.

        The densities come from .noise runs of the blocks, so from the kit's own noise
        models, and ngspice integrates them. Those runs hold pgate, so va and vb carry the
        noise of D0, D1, R1, PM0 and PM1 as the loop sees it, an error between the
        amplifier's inputs, which reaches VREF with the offset gain K + 1/ln 8. The
        amplifier's noise is read at its input. D2, R2, the ladder, its switches and PM2
        act at VREF directly.
        """
        record = self.die.get("noise")
        if not record or not isinstance(record, dict):
            raise MeasureError("the parameter record holds no noise runs")
        terms = self.terms(code, ROOM_C)
        gains = {"input": float(terms["ptat_gain"]) + OFFSET_GAIN_VBE2, "output": 1.0}
        referred = {}
        for name, entry in record.items():
            if not isinstance(entry, dict) or entry.get("at") not in gains:
                raise MeasureError(f"noise entry {name} does not say whether it acts at the input or the output")
            value = entry.get("v_rms")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise MeasureError(f"noise entry {name} has no rms voltage")
            referred[name] = value * gains[entry["at"]]
        total = math.sqrt(sum(value ** 2 for value in referred.values()))
        return referred, total


def load(path, deviation=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        return CorbitModel(json.loads(path.read_text()), deviation)
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
    except (KeyError, TypeError) as error:
        raise MeasureError(f"{path} lacks or garbles {error}") from None

