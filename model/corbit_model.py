"""Corbit's trimmed reference as equations, with every parameter taken from block runs.

PM2 mirrors PM1's current I1 into the output branch:

    VREF(code, T) = VBE2(PM2/PM1 I1) + (R2 + Rladder(code) + Ron(code, T)) PM2/PM1 I1

I1 is set by the core loop. The amplifier holds vb at va plus its offset Vamp, and the
curvature branches load va and vb:

    va  = VBE0(PM0/PM1 I1 - va / Rp)
    vd3 = VBE3(PM4/PM1 I1 - vd3 / Rs3 - Ic),   Ic = (vd3 - vb) / Rc
    vb  = va + Vamp = VBE1(IR1) + R1 IR1,      IR1 = I1 + Ic

Rp takes a VBE-proportional share of D0's current, which sets the slope. Rs3 takes most
of PM4's current, so D3 runs on a current affine in T, and VBE3 - VBE0 carries a T ln T
part that Rc feeds into vb (the curvature current Ic).
"""

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from corbit.measure import MeasureError, box_tc_ppm
from corbit.procedure import CODES, pick_code
from model.blocks import KELVIN, DiodeCurve, at_temperature, ladder_units, temperature_fit

ROOM_C = 27.0
TC_TEMPS = np.arange(-40.0, 85.0 + 1e-9, 5.0)
DIODES = ("d0", "d1", "d2", "d3")
RESISTORS = ("r1", "r2", "rp", "rs3", "rc")


@dataclass
class Deviation:
    """A die's departure from the measured one, for the yield runs.

    VBE errors from saturation current are PTAT, so they are given at 27 C and scale
    with absolute temperature. The rest are flat.
    """
    vbe2_v: float = 0.0
    delta_vbe_v: float = 0.0
    vbe3_v: float = 0.0
    r2_relative: float = 0.0
    unit_relative: float = 0.0
    rp_relative: float = 0.0
    rs3_relative: float = 0.0
    rc_relative: float = 0.0
    mirror_relative: float = 0.0
    pm4_relative: float = 0.0
    vos_v: float = 0.0


def ptat(temp_c):
    return (np.asarray(temp_c, dtype=float) + KELVIN) / (ROOM_C + KELVIN)


def loaded_diode(curve, supply, conductance, temp_c, shift=0.0):
    """V at a node where a diode and a conductance to ground share a supply current.

    Solves VBE(I) + shift = (supply - I) / G for the diode's current I by Newton's method,
    each step kept between a tenth of I and halfway to the supply.
    """
    supply = np.asarray(supply, dtype=float)
    resistance = 1 / np.asarray(conductance, dtype=float)
    current = supply / 2
    for _ in range(60):
        error = curve.voltage(current, temp_c) + shift - (supply - current) * resistance
        new = current - error / (curve.slope(current, temp_c) / current + resistance)
        new = np.clip(new, current / 10, current + (supply - current) / 2)
        done = np.all(np.abs(new - current) < 1e-13 * supply)
        current = new
        if done:
            return curve.voltage(current, temp_c) + shift
    raise MeasureError("a diode node did not settle")


class CorbitModel:
    """One die, built from the parameter record that the model bench writes."""

    def __init__(self, die, deviation=None):
        self.die = die
        self.deviation = deviation or Deviation()
        temps = np.asarray(die["diode_temps"], dtype=float)
        diodes = die["diodes"]
        self.d0, self.d1, self.d2, self.d3 = (
            DiodeCurve(temps, diodes[name]["currents"], diodes[name]["volts"]) for name in DIODES)

        # resistors, switches, mirrors and the amplifier, read at fewer temperatures
        blocks = np.asarray(die["block_temps"], dtype=float)
        self.resistors = {name: temperature_fit(blocks, die[f"{name}_ohm"], 2) for name in RESISTORS}
        ladder = np.asarray(die["ladder_ohm"], dtype=float)
        if ladder.shape != (blocks.size, len(CODES)):
            raise MeasureError(f"the ladder table has shape {ladder.shape}, not "
                               f"{blocks.size} temperatures by {len(CODES)} codes")
        self.ladder = [temperature_fit(blocks, ladder[:, code], 2) for code in CODES]
        self.unit = temperature_fit(blocks, ladder[:, CODES[-1]] / ladder_units(CODES[-1]), 2)
        self.pm0 = temperature_fit(blocks, die["pm0_ratio"], 2)
        self.pm4 = temperature_fit(blocks, die["pm4_ratio"], 2)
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
        """D0 against the eight D1 at equal currents."""
        return (self.d0.voltage(current, temp_c) - self.d1.voltage(current, temp_c)
                + self.deviation.delta_vbe_v * ptat(temp_c))

    def vbe2(self, current, temp_c):
        return self.d2.voltage(current, temp_c) + self.deviation.vbe2_v * ptat(temp_c)

    def resistor_ohm(self, name, temp_c):
        relative = getattr(self.deviation, f"{name}_relative", 0.0)
        return at_temperature(self.resistors[name], temp_c) * (1 + relative)

    def r1_ohm(self, temp_c):
        return self.resistor_ohm("r1", temp_c)

    def r2_ohm(self, temp_c):
        return self.resistor_ohm("r2", temp_c)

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

    def pm4_ratio(self, temp_c):
        return at_temperature(self.pm4, temp_c) * (1 + self.deviation.pm4_relative)

    def amplifier_offset(self, temp_c):
        return at_temperature(self.offset, temp_c) + self.deviation.vos_v

    # the core loop

    def core_nodes(self, current, temp_c):
        """va, vb, vd3 and the branch currents for a PM1 current, with the loop closed on va and vb."""
        rp = self.resistor_ohm("rp", temp_c)
        rs3 = self.resistor_ohm("rs3", temp_c)
        rc = self.resistor_ohm("rc", temp_c)
        va = loaded_diode(self.d0, at_temperature(self.pm0, temp_c) * current, 1 / rp, temp_c,
                          self.deviation.delta_vbe_v * ptat(temp_c))
        vb = va + self.amplifier_offset(temp_c)
        vd3 = loaded_diode(self.d3, self.pm4_ratio(temp_c) * current + vb / rc, 1 / rs3 + 1 / rc, temp_c,
                           self.deviation.vbe3_v * ptat(temp_c))
        curvature = (vd3 - vb) / rc
        return {"va": va, "vb": vb, "vd3": vd3, "rp_current": va / rp, "rs3_current": vd3 / rs3,
                "pm4_current": self.pm4_ratio(temp_c) * current,
                "curvature_current": curvature, "r1_current": current + curvature}

    def loop_error(self, current, temp_c):
        """D1 and R1 at their current, against vb: zero where the loop settles."""
        nodes = self.core_nodes(current, temp_c)
        r1_current = nodes["r1_current"]
        if np.any(r1_current <= 0):
            raise MeasureError("R1 carries no current")
        return self.d1.voltage(r1_current, temp_c) + self.r1_ohm(temp_c) * r1_current - nodes["vb"]

    def core_current(self, temp_c):
        """PM1's current I1 at which the loop settles, by the secant method."""
        shape = np.shape(temp_c)
        low, high = np.full(shape, 4e-6), np.full(shape, 6e-6)
        error_low, error_high = self.loop_error(low, temp_c), self.loop_error(high, temp_c)
        for _ in range(60):
            # a point already on its root has error_high == error_low and stays put
            with np.errstate(divide="ignore", invalid="ignore"):
                slope = np.where(error_high == error_low, np.inf, (error_high - error_low) / (high - low))
            new = np.clip(high - error_high / slope, 0.2 * high, 5 * high)
            low, error_low = high, error_high
            high, error_high = new, self.loop_error(new, temp_c)
            # the nodes are solved to about 1e-13 of their current, so the error floor is near 1e-12 V
            if np.all((np.abs(high - low) < 1e-10 * np.abs(high)) | (np.abs(error_high) < 1e-11)):
                return high
        raise MeasureError("the core current did not settle")

    def equivalent_offset(self, current, temp_c):
        """Amplifier offset plus PM0 against PM1, as a voltage between va and vb."""
        rp = self.resistor_ohm("rp", temp_c)
        matched = loaded_diode(self.d0, current, 1 / rp, temp_c)
        mirrors = loaded_diode(self.d0, at_temperature(self.pm0, temp_c) * current, 1 / rp, temp_c) - matched
        return self.amplifier_offset(temp_c) + mirrors

    # the equation

    def terms(self, code, temp_c):
        """Every term of VREF(code, T), by name."""
        current = self.core_current(temp_c)
        nodes = self.core_nodes(current, temp_c)
        r1 = self.r1_ohm(temp_c)
        r_out = self.r2_ohm(temp_c) + self.rladder_ohm(code, temp_c) + self.ron_ohm(code, temp_c)
        vref = np.full(np.broadcast(r_out, temp_c).shape, 1.2)
        # PM2's ratio depends on its drain, VREF
        for _ in range(30):
            ratio = self.mirror_ratio(temp_c, vref)
            output = current * ratio
            vbe2 = self.vbe2(output, temp_c)
            new = vbe2 + r_out * output
            done = np.all(np.abs(new - vref) < 1e-10)
            vref = new
            if done:
                break
        else:
            raise MeasureError("VREF did not settle against PM2's drain")
        return {"vref": vref, "vbe2": vbe2, "ptat_gain": r_out / r1 * ratio,
                "delta_vbe": self.delta_vbe(current, temp_c), "core_current": current,
                "mirror_ratio": ratio, "vos": self.equivalent_offset(current, temp_c), "r1": r1,
                "r_out": r_out, **nodes}

    def offset_gain(self, code, temp_c=ROOM_C, step=1e-4):
        """dVREF / dVos, how an error between the amplifier's inputs reaches VREF."""
        kept = self.deviation
        try:
            volts = []
            for sign in (1, -1):
                self.deviation = replace(kept, vos_v=kept.vos_v + sign * step)
                volts.append(float(self.vref(code, temp_c)))
        finally:
            self.deviation = kept
        return (volts[0] - volts[1]) / (2 * step)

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
        noise of D0, D1, D3, R1, the curvature resistors, PM0, PM1 and PM4 as the loop
        sees it, an error between the amplifier's inputs, which reaches VREF with the
        model's own dVREF/dVos (about K + 1/ln 8). The amplifier's noise is read at its
        input. D2, R2, the ladder, its switches and PM2 act at VREF directly.
        """
        record = self.die.get("noise")
        if not record or not isinstance(record, dict):
            raise MeasureError("the parameter record holds no noise runs")
        gains = {"input": self.offset_gain(code), "output": 1.0}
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

