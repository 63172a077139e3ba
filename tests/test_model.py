"""Tests of the model's fits and of its readers of the block runs."""

import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from corbit.measure import MeasureError
from model.blocks import (BlockPlan, DiodeCurve, amplifier_offset, diode_currents, diode_ratio,
                          diode_tables, ladder_resistances, ladder_units, mirror_ratios, noise_record,
                          operating_gate, resistance, shunt_resistances, temperature_fit,
                          thermal_voltage)
from model.corbit_model import CorbitModel, Deviation, load, ptat

CASES = Path(__file__).parent / "cases" / "model"
TEMPS = (-40, 27, 85)
NODES = {"va": "v(xdut.xcore.va)", "vd1": "v(xdut.xcore.vd1)", "vbe": "v(xdut.vbe)"}


def diode_curves(ratio):
    currents, volts = diode_tables(CASES / f"diodes_{ratio}.txt", TEMPS, NODES)
    return currents, volts, {name: DiodeCurve(TEMPS, currents, volts[name]) for name in volts}


def load_cases():
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    cases = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cases)
    return cases


CASE_WRITER = load_cases()


def ideal_vbe(current, temp, area=1):
    """VBE of the ideal diodes that the case tables hold."""
    return CASE_WRITER.vbe(current, temp, area)


# diodes

@pytest.mark.parametrize("ratio", [8, 7])
def test_diode_ratio_known_answer(ratio):
    # ln 7 and ln 8 differ by 3.5 mV of dVBE, a ratio of 7 against 8
    _, _, curves = diode_curves(ratio)
    for temp in (27.0, -10.0, 60.0):
        delta = curves["va"].voltage(5e-6, temp) - curves["vd1"].voltage(5e-6, temp)
        assert float(diode_ratio(delta, temp)) == pytest.approx(ratio, abs=0.01)


def test_diode_ratio_sign():
    # D1 against D0 in place of D0 against D1 gives an eighth, not eight
    _, _, curves = diode_curves(8)
    delta = curves["vd1"].voltage(5e-6, 27.0) - curves["va"].voltage(5e-6, 27.0)
    assert float(diode_ratio(delta, 27.0)) == pytest.approx(1 / 8, rel=1e-3)


def test_diode_slope_is_thermal_voltage():
    _, _, curves = diode_curves(8)
    assert float(curves["va"].slope(5e-6, 27.0)) == pytest.approx(float(thermal_voltage(27.0)), rel=1e-3)


@pytest.mark.parametrize("name", ["diodes_garbled.txt", "absent.txt", "diodes_short.txt"])
def test_bad_diode_tables_are_refused(name):
    with pytest.raises(MeasureError):
        diode_tables(CASES / name, TEMPS, NODES)


def test_diode_tables_must_share_currents():
    with pytest.raises(MeasureError, match="other currents"):
        diode_tables(CASES / "diodes_other_currents.txt", TEMPS, NODES)


def test_diode_table_must_split_by_temperature():
    with pytest.raises(MeasureError):
        diode_tables(CASES / "diodes_8.txt", (-40, 0, 27, 85), NODES)


def test_falling_diode_is_refused():
    currents, volts, _ = diode_curves(8)
    with pytest.raises(MeasureError, match="does not rise"):
        DiodeCurve(TEMPS, currents, volts["va"][:, ::-1])


# resistors and the ladder

def test_resistance_known_answer():
    assert float(resistance(1.2, 0.7, 5e-5)) == pytest.approx(10e3)
    with pytest.raises(MeasureError):
        resistance(1.2, 0.7, 0.0)


def test_ladder_units():
    assert [ladder_units(code) for code in (0, 1, 8, 15)] == [0, 2, 16, 30]
    with pytest.raises(MeasureError):
        ladder_units(16)


def test_temperature_fit_needs_matching_values():
    with pytest.raises(MeasureError):
        temperature_fit(TEMPS, [1.0, 2.0])


# the curvature branches' resistors, and the diodes' own currents in the sweep

def shunt_run(rc_sign=1):
    # Rp 875 kohm, Rs3 437 kohm, Rc 119 kohm; the vb forcer takes back Rc's 0.2 V / Rc
    return {"v(xdut.xcore.va)": np.array([0.2]), "i(vmeter_va)": np.array([0.2 / 875e3]),
            "v(xdut.xcore.vd3)": np.array([0.25]), "v(xdut.xcore.vb)": np.array([0.05]),
            "i(vmeter_vb)": np.array([-rc_sign * 0.2 / 119e3]),
            "i(vmeter_vd3)": np.array([0.25 / 437e3 + 0.2 / 119e3])}


def test_shunt_resistances_known_answer():
    assert shunt_resistances(shunt_run()) == pytest.approx({"rp_ohm": 875e3, "rs3_ohm": 437e3, "rc_ohm": 119e3})
    with pytest.raises(MeasureError):
        shunt_resistances(shunt_run(rc_sign=-1))
    run = shunt_run()
    del run["i(vmeter_vd3)"]
    with pytest.raises(MeasureError):
        shunt_resistances(run)


def test_diode_currents_known_answer():
    # at 27 and 85 C, two sweep points; the cancelling conductances are 95 % of the shunts at
    # 27 C and the shunts grow by 3 % at 85 C
    temps = (27.0, 85.0)
    shunts = {name: temperature_fit(temps, [value, 1.03 * value], 1)
              for name, value in (("rp", 875e3), ("rs3", 437e3), ("rc", 119e3))}
    conductance = {"rp": 0.95 / 875e3, "rs3": 0.95 / 437e3, "rc": 0.95 / 119e3}
    volts = {"va": np.array([[0.70, 0.75], [0.60, 0.65]]), "vd3": np.array([[0.68, 0.72], [0.58, 0.62]]),
             "vb": np.array([[0.66, 0.70], [0.55, 0.59]])}
    currents = diode_currents([1e-6, 5e-6], volts, temps, 0.3, conductance, shunts)
    assert currents["d1"][1, 1] == currents["d2"][1, 1] == 5e-6
    assert currents["d0"][0, 0] == pytest.approx(1e-6 - 0.05 * 0.70 / 875e3, rel=1e-9)
    assert currents["d0"][1, 1] == pytest.approx(5e-6 + 0.65 * (0.95 / 875e3 - 1 / (1.03 * 875e3)), rel=1e-9)
    expected = 1.5e-6 + 0.62 * (0.95 / 437e3 - 1 / (1.03 * 437e3)) + 0.03 * (0.95 / 119e3 - 1 / (1.03 * 119e3))
    assert currents["d3"][1, 1] == pytest.approx(expected, rel=1e-9)


# the block transient

VDD = 1.8
CODE = 8
PLAN = BlockPlan(VDD, CODE, [1.14, 1.2, 1.26], VDD - 0.4, VDD - 1.4, 0.004)
LADDER = [300 + 800 * ladder_units(code) + 5 * code for code in range(16)]
PM0, PM2, PM4 = 1.012, (0.985, 0.98, 0.975), 0.503
OFFSET = 0.0007
NOISE_FREE = 0.0


def pm1_current(gate):
    """An exponential mirror current, 5 uA at pgate 0.76 V."""
    return 5e-6 * np.exp((0.76 - gate) / 0.04)


def synthetic_run(offset=OFFSET, ring=NOISE_FREE, pm0=PM0, pm2=PM2, pm4=PM4):
    """What the meters read over the plan, for a die with known ladder, mirrors and offset."""
    time = np.linspace(0, PLAN.stop, 3001)
    waves = {name: np.interp(time, *zip(*PLAN.waves[name])) for name in PLAN.waves}
    gate, drain, step = waves["pgate"], waves["vref"], waves["vb"]
    code = sum((waves[f"c{bit}"] > VDD / 2).astype(int) << bit for bit in range(4))
    on = np.where(gate < VDD - 0.01, pm1_current(gate), 0.0)
    branch = 4e-6
    table = {
        "time": time, "v(set_pgate)": gate, "v(set_vref)": drain, "v(set_vb)": step,
        "v(xdut.vbe)": np.full_like(time, 0.72),
        "v(xdut.ladtop)": 0.72 + branch * np.array(LADDER)[code],
        # each meter takes its node's own load, which moves with the held voltages, less
        # what the mirror delivers
        "i(vmeter_va)": 5e-6 - pm0 * on,
        "i(vmeter_vd3)": 3e-6 + 2e-5 * step - pm4 * on,
        "i(vmeter_vb)": 5e-6 + 1e-4 * step - on * (1 + ring * np.cos(np.arange(time.size) * math.pi)),
        "i(vmeter_vref)": branch + 1e-5 * (drain - 1.2) - np.interp(drain, PLAN.drains, pm2) * on,
        "i(vmeter_pgate)": -1e-5 * (step - offset) * np.sqrt(on / 5e-6),
    }
    return table


def test_ladder_known_answer():
    assert ladder_resistances(PLAN, synthetic_run()) == pytest.approx(LADDER, rel=1e-6)


@pytest.mark.parametrize("pm0, pm2, pm4", [(PM0, PM2, PM4), (0.988, (1.015, 1.02, 1.025), 0.497),
                                           (1.0, (1.0, 1.0, 1.0), 0.5)])
def test_mirrors_known_answer(pm0, pm2, pm4):
    run = synthetic_run(pm0=pm0, pm2=pm2, pm4=pm4)
    gate = operating_gate(PLAN, run, 4e-6)
    assert float(pm1_current(gate)) == pytest.approx(4e-6, rel=0.01)
    read_pm0, read_pm2, read_pm4 = mirror_ratios(PLAN, run, gate)
    assert read_pm0 == pytest.approx(pm0, abs=1e-4)
    assert read_pm2 == pytest.approx(pm2, abs=1e-4)
    assert read_pm4 == pytest.approx(pm4, abs=1e-4)


@pytest.mark.parametrize("offset", [OFFSET, -OFFSET, 2.5 * OFFSET])
def test_amplifier_offset_known_answer(offset):
    run = synthetic_run(offset)
    gate = operating_gate(PLAN, run, 5e-6)
    assert amplifier_offset(PLAN, run, gate) == pytest.approx(offset, abs=2e-6)


def test_ringing_ramp_is_refused():
    run = synthetic_run(ring=0.3)
    with pytest.raises(MeasureError, match="steadily"):
        operating_gate(PLAN, run, 5e-6)


def test_operating_current_off_the_ramp_is_refused():
    with pytest.raises(MeasureError):
        operating_gate(PLAN, synthetic_run(), 1.0)


# the model

R1 = 10.75e3
R2 = 7.77 * R1
UNIT = 800.0
DRAINS = (1.14, 1.2, 1.26)
# the curvature branches of the core, or so large that they carry nothing
BRANCHES = {"rp": 81.4 * R1, "rs3": 40.7 * R1, "rc": 11.1 * R1}
OPEN = {"rp": 1e15, "rs3": 1e15, "rc": 1e15}


def switch_ohm(code):
    """Switch resistance of the synthetic ladder, zero at code 15 so that the fitted unit is exact."""
    return 20.0 * (15 - code)


def synthetic_record(offset=0.0, pm2=0.98, pm0=1.0, pm4=0.5, branches=BRANCHES):
    """An ideal-diode die; pm2 is one ratio or one for each of PM2's drain voltages. D3 is D0's twin."""
    currents, volts, _ = diode_curves(8)
    pm2 = [pm2] * 3 if np.isscalar(pm2) else list(pm2)
    diodes = {name: {"currents": currents.tolist(), "volts": volts[node].tolist()}
              for name, node in (("d0", "va"), ("d1", "vd1"), ("d2", "vbe"), ("d3", "va"))}
    return {
        "diode_temps": list(TEMPS), "diodes": diodes, "block_temps": list(TEMPS),
        "r1_ohm": [R1] * 3, "r2_ohm": [R2] * 3, **{f"{name}_ohm": [value] * 3 for name, value in branches.items()},
        "ladder_ohm": [[UNIT * ladder_units(code) + switch_ohm(code) for code in range(16)]] * 3,
        "pm0_ratio": [pm0] * 3, "pm4_ratio": [pm4] * 3, "pm2_drains": [list(DRAINS)] * 3, "pm2_ratio": [pm2] * 3,
        "amp_offset_v": [offset] * 3,
    }


def bisect(function, low, high):
    """Root of a rising function between low and high."""
    for _ in range(100):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def solved_vref(code, temp=27.0, offset=0.0, pm2=0.98, pm0=1.0, pm4=0.5, branches=BRANCHES,
                vbe2=0.0, delta_vbe=0.0, vbe3=0.0, r2=0.0, unit=0.0, rp=0.0, rs3=0.0, rc=0.0,
                mirror=0.0, pm4_relative=0.0):
    """The core loop and output branch of an ideal-diode die, solved by bisection alone.

    The amplifier holds vb at va plus its offset. PM0 feeds D0 and Rp, PM4 feeds D3, Rs3
    and Rc into vb, and PM1 with Rc's current feeds R1 and the eight D1. PM2 mirrors PM1
    into D2 and the output resistors. The arguments from vbe2 on are the yield's
    deviations, with the saturation-current terms growing as absolute temperature.
    """
    kelvin = (temp + 273.15) / 300.15
    shunt_p = branches["rp"] * (1 + rp)
    shunt_s = branches["rs3"] * (1 + rs3)
    shunt_c = branches["rc"] * (1 + rc)
    pm4 = pm4 * (1 + pm4_relative)

    def nodes(current):
        va = bisect(lambda v: v - ideal_vbe(max(pm0 * current - v / shunt_p, 1e-30), temp) - delta_vbe * kelvin,
                    0.0, min(pm0 * current * shunt_p, 2.0))
        vb = va + offset
        vd3 = bisect(lambda v: v - ideal_vbe(max(pm4 * current - v / shunt_s - (v - vb) / shunt_c, 1e-30), temp)
                     - vbe3 * kelvin, 0.0, 2.0)
        return vb, current + (vd3 - vb) / shunt_c

    def error(current):
        vb, r1_current = nodes(current)
        return ideal_vbe(r1_current, temp, 8) + R1 * r1_current - vb

    current = bisect(error, 1e-6, 2e-5)
    r_out = R2 * (1 + r2) + UNIT * ladder_units(code) * (1 + unit) + switch_ohm(code)
    ratios = [pm2] * 3 if np.isscalar(pm2) else list(pm2)
    vref = 1.2
    for _ in range(40):
        ratio = float(np.polyval(np.polyfit(DRAINS, ratios, 1), vref)) * (1 + mirror)
        vref = ideal_vbe(current * ratio, temp) + vbe2 * kelvin + r_out * current * ratio
    return vref


def case_id(case):
    return ",".join(f"{k}={v}" if k != "branches" else "open" for k, v in case.items()) or "ideal"


# Each case puts one mismatch term on either side of its ideal value.
MISMATCH = [
    {}, {"branches": OPEN},
    {"pm0": 1.01}, {"pm0": 0.99}, {"pm0": 1.01, "branches": OPEN},
    {"pm2": 1.02}, {"pm2": 0.96},
    {"pm2": (0.97, 0.98, 0.99)}, {"pm2": (0.99, 0.98, 0.97)},
    {"pm4": 0.51}, {"pm4": 0.49},
    {"offset": 0.001}, {"offset": -0.001},
    {"pm0": 1.01, "pm2": 0.97, "pm4": 0.495, "offset": -0.0008},
    {"pm0": 0.99, "pm2": 1.03, "pm4": 0.505, "offset": 0.0008},
]


@pytest.mark.parametrize("case", MISMATCH, ids=case_id)
def test_model_equation_known_answer(case):
    model = CorbitModel(synthetic_record(**case))
    for temp in (27.0, 85.0):
        for code in (0, 8, 15):
            assert float(model.vref(code, temp)) == pytest.approx(solved_vref(code, temp, **case), abs=10e-6)


@pytest.mark.parametrize("term, high, low", [("pm0", 1.01, 0.99), ("pm2", 1.02, 0.96), ("pm4", 0.51, 0.49),
                                             ("offset", 0.001, -0.001)])
def test_mismatch_term_sign_and_gain(term, high, low):
    # PM0 above PM1 or a positive offset raises vb and so I1 and VREF; PM2 scales the output
    # branch; PM4 above half of PM1 pulls more of Rc's current out of vb and lowers VREF
    ideal = float(CorbitModel(synthetic_record()).vref(8))
    shifts = [float(CorbitModel(synthetic_record(**{term: value})).vref(8)) - ideal for value in (high, low)]
    expected = [solved_vref(8, **{term: value}) - solved_vref(8) for value in (high, low)]
    assert shifts == pytest.approx(expected, rel=0.01)
    assert (shifts[0] > 0) == (term != "pm4") and (shifts[1] > 0) == (term == "pm4")


def test_pm0_term_with_the_branches_open():
    # with nothing beside D0, PM0 moves va by VT ln(PM0/PM1)
    model = CorbitModel(synthetic_record(pm0=1.01, branches=OPEN))
    vt = float(thermal_voltage(27.0))
    assert float(model.equivalent_offset(5e-6, 27.0)) == pytest.approx(vt * math.log(1.01), rel=1e-3)


def test_curvature_current_known_answer():
    # Ic = (vd3 - vb) / Rc, from D3 at PM4's current less Rs3's and its own
    model = CorbitModel(synthetic_record())
    terms = model.terms(8, 27.0)
    current = float(terms["core_current"])
    vb, vd3 = float(terms["vb"]), float(terms["vd3"])
    d3 = 0.5 * current - vd3 / BRANCHES["rs3"] - (vd3 - vb) / BRANCHES["rc"]
    assert vd3 == pytest.approx(ideal_vbe(d3, 27.0), abs=2e-6)
    assert float(terms["curvature_current"]) == pytest.approx((vd3 - vb) / BRANCHES["rc"], rel=1e-9)
    assert float(terms["va"]) == pytest.approx(ideal_vbe(current - float(terms["va"]) / BRANCHES["rp"], 27.0), abs=2e-6)


DEVIATIONS = [
    {"vbe2": 0.001}, {"vbe2": -0.001},
    {"delta_vbe": 0.0005}, {"delta_vbe": -0.0005},
    {"vbe3": 0.001}, {"vbe3": -0.001},
    {"r2": 0.01}, {"r2": -0.01},
    {"unit": 0.02}, {"unit": -0.02},
    {"rp": 0.03}, {"rp": -0.03}, {"rs3": 0.03}, {"rs3": -0.03}, {"rc": 0.03}, {"rc": -0.03},
    {"mirror": 0.01}, {"mirror": -0.01},
    {"pm4_relative": 0.02}, {"pm4_relative": -0.02},
    {"offset": 0.001}, {"offset": -0.001},
]
FIELDS = {"vbe2": "vbe2_v", "delta_vbe": "delta_vbe_v", "vbe3": "vbe3_v", "r2": "r2_relative",
          "unit": "unit_relative", "rp": "rp_relative", "rs3": "rs3_relative", "rc": "rc_relative",
          "mirror": "mirror_relative", "pm4_relative": "pm4_relative", "offset": "vos_v"}


@pytest.mark.parametrize("case", DEVIATIONS, ids=case_id)
def test_yield_deviation_known_answer(case):
    # 85 C tells a deviation that grows as absolute temperature from a flat one
    deviation = Deviation(**{FIELDS[name]: value for name, value in case.items()})
    model = CorbitModel(synthetic_record(), deviation)
    for temp in (27.0, 85.0, -40.0):
        for code in (0, 15):
            assert float(model.vref(code, temp)) == pytest.approx(solved_vref(code, temp, **case), abs=10e-6)


def test_ptat_known_answer():
    assert float(ptat(27.0)) == pytest.approx(1.0)
    assert float(ptat(85.0)) == pytest.approx(358.15 / 300.15)
    assert float(ptat(-40.0)) == pytest.approx(233.15 / 300.15)


def test_model_picks_with_the_procedure():
    model = CorbitModel(synthetic_record())
    readings = dict(model.readings())
    assert model.trimmed_code() == min(readings, key=lambda code: abs(readings[code] - 1.2))


def test_garbled_record_is_refused(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"diode_temps": [-40, 27')
    with pytest.raises(MeasureError):
        load(path)
    with pytest.raises(MeasureError):
        load(tmp_path / "absent.json")
    record = synthetic_record()
    record["ladder_ohm"] = record["ladder_ohm"][:2]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        load(path)
    del record["r1_ohm"]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasureError):
        load(path)


# noise

NOISE_EXPECTED = {
    "diodes_input": 5e-6, "mirrors_input": 1e-6, "resistors_input": 0.12e-6,
    "diodes_output": 2e-6, "mirrors_output": 1.5e-6, "switches_output": 0.13e-6,
    "resistors_output": 0.5e-6, "amplifier_input": 4e-6,
}


def test_noise_record_known_answer():
    record = noise_record(CASES / "noise", ["va", "vb", "vref"])
    assert {name: entry["v_rms"] for name, entry in record.items()} == pytest.approx(NOISE_EXPECTED, rel=1e-6)
    assert {name: entry["at"] for name, entry in record.items()} == {
        name: name.rsplit("_", 1)[1] for name in NOISE_EXPECTED}


@pytest.mark.parametrize("case", ["noise_stray", "noise_garbled", "noise_missing", "absent"])
def test_bad_noise_runs_are_refused(case):
    with pytest.raises(MeasureError):
        noise_record(CASES / case, ["va", "vb", "vref"])


def test_noise_record_needs_every_node():
    with pytest.raises(MeasureError):
        noise_record(CASES / "noise", ["va", "vb", "vref", "vd1"])


def noisy_model(noise):
    record = synthetic_record(branches=OPEN)
    record["noise"] = noise
    return CorbitModel(record)


NOISE = {"diodes_input": {"at": "input", "v_rms": 5e-6}, "diodes_output": {"at": "output", "v_rms": 2e-6},
         "amplifier_input": {"at": "input", "v_rms": 4e-6}}


def test_model_noise_known_answer():
    # an error between the amplifier's inputs reaches VREF with K + 1/ln 8, the output as it is
    gain = (R2 + UNIT * ladder_units(8) + switch_ohm(8)) / R1 * 0.98 + 1 / math.log(8)
    referred, total = noisy_model(NOISE).noise(8)
    assert referred == pytest.approx({"diodes_input": 5e-6 * gain, "diodes_output": 2e-6,
                                      "amplifier_input": 4e-6 * gain}, rel=1e-6)
    assert total == pytest.approx(math.sqrt((41 * gain ** 2 + 4)) * 1e-6, rel=1e-6)


def test_model_noise_gain_follows_the_code():
    low, _ = noisy_model(NOISE).noise(0)
    high, _ = noisy_model(NOISE).noise(15)
    ratio = ((R2 + UNIT * 30 + switch_ohm(15)) / R1 * 0.98 + 1 / math.log(8)) / (
        (R2 + switch_ohm(0)) / R1 * 0.98 + 1 / math.log(8))
    assert high["diodes_input"] / low["diodes_input"] == pytest.approx(ratio, rel=1e-6)
    assert high["diodes_output"] == low["diodes_output"]


@pytest.mark.parametrize("noise", [
    None, {}, [], {"diodes_input": {"v_rms": 1e-6}}, {"diodes_input": {"at": "inptu", "v_rms": 1e-6}},
    {"diodes_input": {"at": "input", "v_rms": "1e-6"}}, {"diodes_input": {"at": "input", "v_rms": -1e-6}},
    {"diodes_input": {"at": "input", "v_rms": float("nan")}}, {"diodes_input": {"at": "input"}},
    {"diodes_input": 1e-6},
])
def test_missing_or_garbled_noise_is_refused(noise):
    with pytest.raises(MeasureError):
        noisy_model(noise).noise(8)


def test_noise_record_from_the_bench_reads_back(tmp_path):
    record = synthetic_record()
    record["noise"] = noise_record(CASES / "noise", ["va", "vb", "vref"])
    path = tmp_path / "model.json"
    path.write_text(json.dumps(record))
    referred, _ = load(path).noise(8)
    assert set(referred) == set(NOISE_EXPECTED)
