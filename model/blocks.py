"""Fits of the block runs: diodes, resistors and switches, mirrors and the amplifier's offset."""

import math
from pathlib import Path

import numpy as np

from corbit.figures import device_noise
from corbit.measure import MeasureError, column, read_wrdata

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# diode curves are fitted about this current, in ln(I / I_REF)
I_REF = 5e-6
LOG_DEGREE = 3
# a cubic in ln I follows the kit's PNP over 1 to 10 uA to about a microvolt
DIODE_RESIDUAL_V = 50e-6


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def temperature_fit(temps, values, degree=4):
    """Polynomial in temperature (about 27 C, per 100 C) through values at a few temperatures."""
    temps = np.asarray(temps, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.size != values.shape[0]:
        raise MeasureError(f"{values.shape[0]} values for {temps.size} temperatures")
    if temps.size < 2 or len(set(temps.tolist())) != temps.size:
        raise MeasureError("a temperature fit needs two or more distinct temperatures")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value to fit over temperature is not finite")
    degree = min(degree, temps.size - 1)
    return np.polyfit((temps - 27.0) / 100.0, values, degree)


def at_temperature(coefficients, temp_c):
    return np.polyval(coefficients, (np.asarray(temp_c, dtype=float) - 27.0) / 100.0)


class DiodeCurve:
    """VBE of one diode against emitter current and temperature, from forced-current runs.

    At each temperature VBE is a cubic in ln(I / 5 uA), which keeps the emission
    coefficient, the recombination current and the series resistances of the kit's model.
    Each coefficient is then a polynomial in temperature.
    """

    def __init__(self, temps, currents, volts):
        """currents are one list for every temperature, or one row for each."""
        temps = np.asarray(temps, dtype=float)
        volts = np.asarray(volts, dtype=float)
        currents = np.asarray(currents, dtype=float)
        if currents.ndim == 1:
            currents = np.tile(currents, (temps.size, 1))
        if volts.shape != currents.shape or volts.shape[0] != temps.size:
            raise MeasureError(f"diode table of shape {volts.shape} for {temps.size} temperatures "
                               f"and currents of shape {currents.shape}")
        if currents.shape[1] <= LOG_DEGREE or np.any(currents <= 0) or not np.all(np.isfinite(currents)):
            raise MeasureError(f"the diode needs {LOG_DEGREE + 1} or more positive currents")
        if not np.all(np.isfinite(volts)):
            raise MeasureError("a diode voltage is not finite")
        for row, flow, temp in zip(volts, currents, temps):
            if np.any(np.diff(row) <= 0) or np.any(np.diff(flow) <= 0):
                raise MeasureError(f"VBE does not rise with the current at {temp:g} C")
        per_temp = []
        for row, flow, temp in zip(volts, currents, temps):
            x = np.log(flow / I_REF)
            fit = np.polyfit(x, row, LOG_DEGREE)
            worst = float(np.max(np.abs(np.polyval(fit, x) - row)))
            if worst > DIODE_RESIDUAL_V:
                raise MeasureError(f"the diode curve at {temp:g} C leaves its fit by {worst * 1e6:.0f} uV")
            per_temp.append(fit)
        per_temp = np.array(per_temp)
        self.coefficients = [temperature_fit(temps, per_temp[:, j]) for j in range(LOG_DEGREE + 1)]

    def voltage(self, current, temp_c):
        x = np.log(np.asarray(current, dtype=float) / I_REF)
        terms = [at_temperature(c, temp_c) for c in self.coefficients]
        return sum(term * x ** (LOG_DEGREE - j) for j, term in enumerate(terms))

    def slope(self, current, temp_c):
        """dVBE / d ln I, the diode's n VT at that current."""
        x = np.log(np.asarray(current, dtype=float) / I_REF)
        terms = [at_temperature(c, temp_c) for c in self.coefficients]
        return sum(term * (LOG_DEGREE - j) * x ** (LOG_DEGREE - j - 1)
                   for j, term in enumerate(terms[:-1]))


def diode_ratio(delta_vbe, temp_c):
    """Area ratio that a VBE difference at equal currents stands for, exp(dVBE / VT)."""
    return np.exp(np.asarray(delta_vbe, dtype=float) / thermal_voltage(temp_c))


def resistance(top_v, bottom_v, current_a):
    """Resistance between two forced nodes from the current that the top forcer delivers."""
    top_v, bottom_v, current_a = (np.asarray(x, dtype=float) for x in (top_v, bottom_v, current_a))
    if np.any(current_a <= 0) or not np.all(np.isfinite(current_a)):
        raise MeasureError("a forced resistor carries no current from its top node")
    return (top_v - bottom_v) / current_a


def ladder_units(code):
    """Resistor units in series at a code: each set bit leaves its segment (2, 4, 8, 16 units) in."""
    if not 0 <= code <= 15:
        raise MeasureError(f"code {code} is outside 0 to 15")
    return 2 * code


class RampPlan:
    """Waveforms of the forced sources for one slow transient, and the windows to read.

    With the mirrors on, each point of a DC sweep of this circuit restarts from gmin
    stepping, so the forced sources are stepped and ramped in a transient instead. A
    ramp of a volt takes 0.6 s: the mirror ratios and the amplifier's offset read from
    it agreed with operating points at the same gate to 2e-5 and 3 uV.
    """

    EDGE = 1e-3
    SETTLE = 0.05
    MARGIN = 0.01

    def __init__(self, start):
        self.waves = {name: [(0.0, value)] for name, value in start.items()}
        self.windows = {}
        self.time = 0.0

    def step(self, name, value):
        wave = self.waves[name]
        if wave[-1][1] == value:
            return
        if wave[-1][0] < self.time:
            wave.append((self.time, wave[-1][1]))
        wave.append((self.time + self.EDGE, value))

    def hold(self, kind, duration):
        """Sources stay put; the window is the second half."""
        self.windows.setdefault(kind, []).append((self.time + duration / 2, self.time + duration))
        self.time += duration

    def ramp(self, kind, name, start, stop, duration):
        self.step(name, start)
        self.time += self.SETTLE
        self.waves[name].append((self.time, start))
        self.windows.setdefault(kind, []).append((self.time + self.MARGIN, self.time + duration - self.MARGIN))
        self.time += duration
        self.waves[name].append((self.time, stop))

    def pwl(self, name):
        return " ".join(f"{t:.6g} {v:.9g}" for t, v in self.waves[name])

    def window(self, table, kind, index):
        start, stop = self.windows[kind][index]
        time = column(table, "time")
        rows = (time >= start) & (time <= stop)
        if not np.any(rows):
            raise MeasureError(f"the run has no point in {kind} window {index}")
        return {name: values[rows] for name, values in table.items()}


class BlockPlan(RampPlan):
    """One temperature's switch, mirror and amplifier runs, in this order.

    Ladder: pgate at VDD, VREF and vbe held, the code pins stepped through 0 to 15.
    Then three settings, each of PM2's drain voltage and of vb's step from va (the
    vb wave is that step): held with the mirrors off, and then with pgate ramped down.
    PM2 is read at three drain voltages, and the amplifier at three input voltages.
    """

    LADDER_HOLD = 0.04
    HOLD = 0.1
    RAMP = 0.6

    def __init__(self, vdd, code, drains, gate_high, gate_low, input_step):
        self.drains = np.asarray(drains, dtype=float)
        self.inputs = np.array([-input_step, 0.0, input_step])
        if self.drains.size != self.inputs.size:
            raise MeasureError("the plan needs one drain voltage for each input step")
        self.middle = self.drains.size // 2
        super().__init__({"pgate": vdd, "vref": self.drains[self.middle], "vb": 0.0,
                          **{f"c{bit}": 0.0 for bit in range(4)}})

        # Gray order, so one pin moves at a time: each edge costs the solver a burst of short steps
        self.ladder_codes = [k ^ (k >> 1) for k in range(16)]
        for ladder_code in self.ladder_codes:
            self.set_code(ladder_code, vdd)
            self.hold("ladder", self.LADDER_HOLD)
        self.set_code(code, vdd)
        for drain, step in zip(self.drains, self.inputs):
            self.step("vref", drain)
            self.step("vb", step)
            self.hold("off", self.HOLD)
        for drain, step in zip(self.drains, self.inputs):
            self.step("vref", drain)
            self.step("vb", step)
            self.ramp("on", "pgate", gate_high, gate_low, self.RAMP)
        self.stop = self.time

    def set_code(self, code, vdd):
        for bit in range(4):
            self.step(f"c{bit}", vdd * ((code >> bit) & 1))


def ladder_resistances(plan, table):
    """ladtop to vbe at codes 0 to 15, with the current that R2 carries down from VREF."""
    values = []
    for code in range(16):
        rows = plan.window(table, "ladder", plan.ladder_codes.index(code))
        current = float(np.mean(column(rows, "i(vmeter_vref)")))
        drop = float(np.mean(column(rows, "v(xdut.ladtop)") - column(rows, "v(xdut.vbe)")))
        values.append(float(resistance(drop, 0.0, current)))
    return values


# PM1 is read within a factor of two of its operating current, clear of the leakage at the
# ramp's top and of the start-up's release near 1 uA
USEFUL_CURRENT = 2
# drains of PM0, PM1, PM2 and the half-branch PM4, each held by a forcer with an ammeter
MIRROR_DRAINS = ("va", "vb", "vref", "vd3")
MIN_GATE_STEP = 1e-3
NEAR_GATE = 0.05
AMPLIFIER_LINEARITY = 0.05


def ramp_rows(plan, table, index):
    """A ramp's rows in rising gate order, one a millivolt or more apart.

    The mirror currents are taken as the drain meters' change from the hold before,
    at the same drain and input voltages, so the diode and resistor currents cancel.
    """
    rows = plan.window(table, "on", index)
    off = plan.window(table, "off", index)
    currents = {node: float(np.mean(column(off, f"i(vmeter_{node})"))) - column(rows, f"i(vmeter_{node})")
                for node in MIRROR_DRAINS}
    currents["pgate"] = column(rows, "i(vmeter_pgate)")
    gate = column(rows, "v(set_pgate)")
    order = np.argsort(gate)
    gate = gate[order]
    currents = {node: values[order] for node, values in currents.items()}
    keep, last = [], -np.inf
    for position, value in enumerate(gate):
        if value - last >= MIN_GATE_STEP:
            keep.append(position)
            last = value
    return gate[keep], {node: values[keep] for node, values in currents.items()}


def steady_pm1(gates, currents, low, high):
    """PM1's current between two gate voltages, which must fall steadily as the gate rises.

    A ramp that rings from step to step, or a start-up that acts on the branch, shows here.
    """
    rows = (gates >= low) & (gates <= high)
    pm1 = currents["vb"][rows]
    if pm1.size < 3 or np.any(pm1 <= 0) or np.any(np.diff(np.log(pm1)) >= 0):
        raise MeasureError(f"PM1's current does not fall steadily as pgate rises from {low:.3f} to {high:.3f} V")
    return gates[rows], pm1


def operating_gate(plan, table, target_a):
    """pgate at which PM1 carries target_a, from the middle drain's ramp."""
    gates, currents = ramp_rows(plan, table, plan.middle)
    above = np.flatnonzero(currents["vb"] >= target_a * USEFUL_CURRENT)
    below = np.flatnonzero(currents["vb"] <= target_a / USEFUL_CURRENT)
    if above.size == 0 or below.size == 0:
        raise MeasureError(f"PM1 does not cover {target_a / USEFUL_CURRENT * 1e6:.3g} to "
                           f"{target_a * USEFUL_CURRENT * 1e6:.3g} uA over the gate ramp")
    gates, pm1 = steady_pm1(gates, currents, gates[above[-1]], gates[below[0]])
    return float(np.interp(-math.log(target_a), -np.log(pm1), gates))


def mirror_ratios(plan, table, gate):
    """PM0 / PM1 and PM4 / PM1 at the middle setting, PM2 / PM1 at each drain, with the gate at gate."""
    pm0, pm4, pm2 = None, None, []
    for index in range(plan.drains.size):
        gates, currents = ramp_rows(plan, table, index)
        near, pm1 = steady_pm1(gates, currents, gate - NEAR_GATE, gate + NEAR_GATE)
        rows = (gates >= gate - NEAR_GATE) & (gates <= gate + NEAR_GATE)
        # The ratios change slowly along the ramp, the currents twofold from point to
        # point, so the ratios are what is interpolated.
        pm2.append(float(np.interp(gate, near, currents["vref"][rows] / pm1)))
        if index == plan.middle:
            pm0 = float(np.interp(gate, near, currents["va"][rows] / pm1))
            pm4 = float(np.interp(gate, near, currents["vd3"][rows] / pm1))
    return pm0, np.array(pm2), pm4


def amplifier_offset(plan, table, gate):
    """Input offset (vb - va) at which the amplifier drives no current into pgate.

    Its output current at the operating gate is read from the three ramps, one for
    each input step, and a line through the three gives the offset. The amplifier is
    linear over these steps, so a middle point off the line means a run not to trust.
    """
    output = []
    for index in range(plan.inputs.size):
        gates, currents = ramp_rows(plan, table, index)
        if not gates[0] <= gate <= gates[-1]:
            raise MeasureError(f"pgate {gate:.3f} V is outside the amplifier's ramps")
        output.append(float(np.interp(gate, gates, currents["pgate"])))
    slope, level = np.polyfit(plan.inputs, output, 1)
    swing = abs(output[-1] - output[0])
    if slope == 0 or swing == 0:
        raise MeasureError("the amplifier's output current does not move with its input")
    if abs(output[plan.middle] - level) > AMPLIFIER_LINEARITY * swing:
        raise MeasureError("the amplifier's output current is not linear over its input steps")
    offset = -level / slope
    if abs(offset) > 3 * plan.inputs.max():
        raise MeasureError(f"the amplifier's offset of {offset * 1e3:.2f} mV is beyond its input steps")
    return float(offset)


def diode_tables(path, temps, nodes):
    """Node voltages against the forced current, from one sweep nested in temperature.

    nodes maps a name to its vector. Returns the swept currents and, for each name, a
    table of volts by temperature and current.
    """
    table = read_wrdata(path)
    sweep = column(table, "i-sweep")
    count = len(temps)
    if sweep.size % count or sweep.size == 0:
        raise MeasureError(f"{path} holds {sweep.size} rows, not a whole sweep at each of {count} temperatures")
    currents = sweep.reshape(count, -1)
    if not np.allclose(currents, currents[0], rtol=1e-9, atol=0):
        raise MeasureError(f"{path} sweeps other currents at some temperature")
    volts = {name: column(table, vector).reshape(count, -1) for name, vector in nodes.items()}
    return currents[0], volts


def shunt_resistances(table):
    """Rp, Rs3 and Rc from a run with D0 and D3 off and vb at vd1, so that R1 carries nothing.

    The vb forcer takes back what Rc brings from vd3, and the vd3 forcer feeds Rs3 and Rc.
    """
    va, vd3, vb = (column(table, f"v(xdut.xcore.{node})")[0] for node in ("va", "vd3", "vb"))
    rc_current = -column(table, "i(vmeter_vb)")[0]
    return {"rp_ohm": float(resistance(va, 0.0, column(table, "i(vmeter_va)")[0])),
            "rc_ohm": float(resistance(vd3, vb, rc_current)),
            "rs3_ohm": float(resistance(vd3, 0.0, column(table, "i(vmeter_vd3)")[0] - rc_current))}


def diode_currents(swept, volts, temps, d3_share, conductance, shunts):
    """Each diode's own current in the diode sweep, by temperature and sweep point.

    D0 and D3 get the forced current (D3 a share of it) plus the cancelling conductances,
    less Rp, Rs3 and Rc at their fitted values (shunts, temperature fits). vb follows vd1
    in the sweep, so D1 and D2 take the forced current as it is.
    """
    temps = np.asarray(temps, dtype=float)[:, None]
    rp, rs3, rc = (at_temperature(shunts[name], temps) for name in ("rp", "rs3", "rc"))
    forced = np.tile(np.asarray(swept, dtype=float), (temps.size, 1))
    rc_current = (volts["vd3"] - volts["vb"]) * (conductance["rc"] - 1 / rc)
    return {"d0": forced + volts["va"] * (conductance["rp"] - 1 / rp),
            "d1": forced, "d2": forced,
            "d3": d3_share * forced + volts["vd3"] * (conductance["rs3"] - 1 / rs3) + rc_current}

# devices that do not reach a node still report a few fV
NOISE_FLOOR_V = 1e-9


def noise_group(device):
    """Contributor of one device of a noise run (q.xdut.xcore.x90.qMODEL, m.xdut.xtrim.xn2.mMODEL)."""
    if device.startswith("q"):
        return "diodes"
    if device.startswith("r"):
        return "resistors"
    if ".xtrim." in device or ".xtestmux." in device:
        return "switches"
    if device.startswith("m"):
        return "mirrors"
    raise MeasureError(f"noise of {device} belongs to no contributor")


def noise_record(folder, nodes):
    """Integrated 0.1 to 10 Hz noise of each contributor at the node where it acts.

    Each node's run (noise_NODE.txt) holds every device's share. va and vb carry an
    error between the amplifier's inputs, vref is the output itself, and the amplifier's
    own noise is its input-referred total (noise_amplifier.txt). Shares of one
    contributor add as powers.
    """
    groups = {}
    for node in nodes:
        at = "output" if node == "vref" else "input"
        for device, value in device_noise(read_wrdata(Path(folder) / f"noise_{node}.txt")).items():
            if value < NOISE_FLOOR_V:
                continue
            key = f"{noise_group(device)}_{at}"
            groups[key] = math.hypot(groups.get(key, 0.0), value)
    amplifier = read_wrdata(Path(folder) / "noise_amplifier.txt")
    groups["amplifier_input"] = float(np.real(column(amplifier, "inoise_total")[0]))
    return {name: {"at": name.rsplit("_", 1)[1], "v_rms": value} for name, value in groups.items()}
