"""Tests of the model's fits and of its readers of the block runs."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from corbit.measure import MeasureError
from model.blocks import (BlockPlan, DiodeCurve, amplifier_offset, diode_ratio, diode_tables,
                          ladder_resistances, ladder_units, mirror_ratios, noise_record,
                          operating_gate, resistance, temperature_fit, thermal_voltage)
from model.corbit_model import CorbitModel, Deviation, load, ptat

CASES = Path(__file__).parent / "cases" / "model"
TEMPS = (-40, 27, 85)


def diode_curves(ratio):
    currents, volts = diode_tables(CASES / f"diodes_{ratio}.txt", TEMPS)
    return currents, volts, {name: DiodeCurve(TEMPS, currents, volts[name]) for name in volts}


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
        diode_tables(CASES / name, TEMPS)


def test_diode_tables_must_share_currents():
    with pytest.raises(MeasureError, match="other currents"):
        diode_tables(CASES / "diodes_other_currents.txt", TEMPS)


def test_diode_table_must_split_by_temperature():
    with pytest.raises(MeasureError):
        diode_tables(CASES / "diodes_8.txt", (-40, 0, 27, 85))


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


# the block transient

VDD = 1.8
CODE = 8
PLAN = BlockPlan(VDD, CODE, [1.14, 1.2, 1.26], VDD - 0.4, VDD - 1.4, 0.004)
LADDER = [300 + 800 * ladder_units(code) + 5 * code for code in range(16)]
PM0, PM2 = 1.012, (0.985, 0.98, 0.975)
OFFSET = 0.0007
NOISE_FREE = 0.0


def pm1_current(gate):
    """An exponential mirror current, 5 uA at pgate 0.76 V."""
    return 5e-6 * np.exp((0.76 - gate) / 0.04)


def synthetic_run(offset=OFFSET, ring=NOISE_FREE, pm0=PM0, pm2=PM2):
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
        "i(vmeter_vb)": 5e-6 + 1e-4 * step - on * (1 + ring * np.cos(np.arange(time.size) * math.pi)),
        "i(vmeter_vref)": branch + 1e-5 * (drain - 1.2) - np.interp(drain, PLAN.drains, pm2) * on,
        "i(vmeter_pgate)": -1e-5 * (step - offset) * np.sqrt(on / 5e-6),
    }
    return table


def test_ladder_known_answer():
    assert ladder_resistances(PLAN, synthetic_run()) == pytest.approx(LADDER, rel=1e-6)


@pytest.mark.parametrize("pm0, pm2", [(PM0, PM2), (0.988, (1.015, 1.02, 1.025)), (1.0, (1.0, 1.0, 1.0))])
def test_mirrors_known_answer(pm0, pm2):
    run = synthetic_run(pm0=pm0, pm2=pm2)
    gate = operating_gate(PLAN, run, 4e-6)
    assert float(pm1_current(gate)) == pytest.approx(4e-6, rel=0.01)
    read_pm0, read_pm2 = mirror_ratios(PLAN, run, gate)
    assert read_pm0 == pytest.approx(pm0, abs=1e-4)
    assert read_pm2 == pytest.approx(pm2, abs=1e-4)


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
R2 = 7.7 * R1
UNIT = 800.0
DRAINS = (1.14, 1.2, 1.26)


def switch_ohm(code):
    """Switch resistance of the synthetic ladder, zero at code 15 so that the fitted unit is exact."""
    return 20.0 * (15 - code)


def synthetic_record(offset=0.0, pm2=0.98, pm0=1.0):
    """An ideal-diode die; pm2 is one ratio or one for each of PM2's drain voltages."""
    currents, volts, _ = diode_curves(8)
    pm2 = [pm2] * 3 if np.isscalar(pm2) else list(pm2)
    return {
        "diode_temps": list(TEMPS), "diode_currents": currents.tolist(),
        "vbe": {"d0": volts["va"].tolist(), "d1": volts["vd1"].tolist(), "d2": volts["vbe"].tolist()},
        "block_temps": list(TEMPS),
        "r1_ohm": [R1] * 3, "r2_ohm": [R2] * 3,
        "ladder_ohm": [[UNIT * ladder_units(code) + switch_ohm(code) for code in range(16)]] * 3,
        "pm0_ratio": [pm0] * 3, "pm2_drains": [list(DRAINS)] * 3, "pm2_ratio": [pm2] * 3,
        "amp_offset_v": [offset] * 3,
    }


def solved_vref(code, temp=27.0, offset=0.0, pm2=0.98, pm0=1.0, vbe2=0.0, delta_vbe=0.0,
                r2=0.0, unit=0.0, mirror=0.0):
    """The loop of an ideal-diode die solved directly, without the model's linear offset term.

    The amplifier holds vb - va at its offset, so I1 R1 = VT ln(8 PM0/PM1) + offset, and
    PM2 mirrors I1 into D2 and the output resistors. The last five arguments are the
    yield's deviations, with the saturation-current terms growing as absolute temperature.
    """
    vt = float(thermal_voltage(temp))
    kelvin = (temp + 273.15) / 300.15
    current = (vt * math.log(8 * pm0) + offset + delta_vbe * kelvin) / R1
    r_out = R2 * (1 + r2) + UNIT * ladder_units(code) * (1 + unit) + switch_ohm(code)
    ratios = [pm2] * 3 if np.isscalar(pm2) else list(pm2)
    _, _, curves = diode_curves(8)
    vref = 1.2
    for _ in range(30):
        ratio = float(np.polyval(np.polyfit(DRAINS, ratios, 1), vref)) * (1 + mirror)
        vref = float(curves["vbe"].voltage(current * ratio, temp)) + vbe2 * kelvin + r_out * current * ratio
    return vref


# Each case puts one mismatch term on either side of its ideal value. The model's offset
# term is linear, and leaves at most 5 uV against the solved loop for these offsets.
MISMATCH = [
    {},
    {"pm0": 1.01}, {"pm0": 0.99},
    {"pm2": 1.02}, {"pm2": 0.96},
    {"pm2": (0.97, 0.98, 0.99)}, {"pm2": (0.99, 0.98, 0.97)},
    {"offset": 0.001}, {"offset": -0.001},
    {"pm0": 1.01, "pm2": 0.97, "offset": -0.0008},
    {"pm0": 0.99, "pm2": 1.03, "offset": 0.0008},
]


@pytest.mark.parametrize("case", MISMATCH, ids=lambda case: ",".join(f"{k}={v}" for k, v in case.items()) or "ideal")
def test_model_equation_known_answer(case):
    model = CorbitModel(synthetic_record(**case))
    for code in (0, 8, 15):
        assert float(model.vref(code)) == pytest.approx(solved_vref(code, **case), abs=10e-6)


@pytest.mark.parametrize("pm0", [1.01, 0.99])
def test_pm0_term_sign_and_gain(pm0):
    # PM0 above PM1 raises va by VT ln(PM0/PM1), which the loop answers by raising I1
    model = CorbitModel(synthetic_record(pm0=pm0))
    ideal = CorbitModel(synthetic_record())
    vt = float(thermal_voltage(27.0))
    gain = float(ideal.terms(8, 27.0)["ptat_gain"]) + 1 / math.log(8)
    assert float(model.equivalent_offset(5e-6, 27.0)) == pytest.approx(vt * math.log(pm0), rel=1e-3)
    shift = float(model.vref(8) - ideal.vref(8))
    assert shift == pytest.approx(gain * vt * math.log(pm0), rel=0.01)


@pytest.mark.parametrize("pm2", [1.02, 0.98])
def test_pm2_term_sign_and_gain(pm2):
    # PM2 scales the PTAT term and D2's current together
    model = CorbitModel(synthetic_record(pm2=pm2))
    ideal = CorbitModel(synthetic_record(pm2=1.0))
    terms = ideal.terms(8, 27.0)
    ptat = float(terms["ptat_gain"] * terms["delta_vbe"])
    expected = ptat * (pm2 - 1) + float(thermal_voltage(27.0)) * math.log(pm2)
    assert float(model.vref(8) - ideal.vref(8)) == pytest.approx(expected, rel=0.01)


DEVIATIONS = [
    {"vbe2": 0.001}, {"vbe2": -0.001},
    {"delta_vbe": 0.0005}, {"delta_vbe": -0.0005},
    {"r2": 0.01}, {"r2": -0.01},
    {"unit": 0.02}, {"unit": -0.02},
    {"mirror": 0.01}, {"mirror": -0.01},
    {"offset": 0.001, "pm0": 1.0}, {"offset": -0.001, "pm0": 1.0},
]
FIELDS = {"vbe2": "vbe2_v", "delta_vbe": "delta_vbe_v", "r2": "r2_relative", "unit": "unit_relative",
          "mirror": "mirror_relative", "offset": "vos_v"}


@pytest.mark.parametrize("case", DEVIATIONS, ids=lambda case: ",".join(f"{k}={v}" for k, v in case.items()))
def test_yield_deviation_known_answer(case):
    # 85 C tells a deviation that grows as absolute temperature from a flat one
    deviation = Deviation(**{FIELDS[name]: value for name, value in case.items() if name in FIELDS})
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
    record = synthetic_record()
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
