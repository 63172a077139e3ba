"""Tests of the model's fits and of its readers of the block runs."""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from corbit.measure import MeasureError
from model.blocks import (BlockPlan, DiodeCurve, amplifier_offset, diode_ratio, diode_tables,
                          ladder_resistances, ladder_units, mirror_ratios, operating_gate,
                          resistance, temperature_fit, thermal_voltage)
from model.corbit_model import CorbitModel, load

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


def synthetic_run(offset=OFFSET, ring=NOISE_FREE):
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
        "i(vmeter_va)": 5e-6 - PM0 * on,
        "i(vmeter_vb)": 5e-6 + 1e-4 * step - on * (1 + ring * np.cos(np.arange(time.size) * math.pi)),
        "i(vmeter_vref)": branch + 1e-5 * (drain - 1.2) - np.interp(drain, PLAN.drains, PM2) * on,
        "i(vmeter_pgate)": -1e-5 * (step - offset) * np.sqrt(on / 5e-6),
    }
    return table


def test_ladder_known_answer():
    assert ladder_resistances(PLAN, synthetic_run()) == pytest.approx(LADDER, rel=1e-6)


def test_mirrors_known_answer():
    run = synthetic_run()
    gate = operating_gate(PLAN, run, 4e-6)
    assert float(pm1_current(gate)) == pytest.approx(4e-6, rel=0.01)
    pm0, pm2 = mirror_ratios(PLAN, run, gate)
    assert pm0 == pytest.approx(PM0, abs=1e-4)
    assert pm2 == pytest.approx(PM2, abs=1e-4)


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

def synthetic_record(offset=0.0, pm2=0.98):
    currents, volts, _ = diode_curves(8)
    r1 = 10.75e3
    return {
        "diode_temps": list(TEMPS), "diode_currents": currents.tolist(),
        "vbe": {"d0": volts["va"].tolist(), "d1": volts["vd1"].tolist(), "d2": volts["vbe"].tolist()},
        "block_temps": list(TEMPS),
        "r1_ohm": [r1] * 3, "r2_ohm": [7.7 * r1] * 3,
        "ladder_ohm": [[800.0 * ladder_units(code) + 300 for code in range(16)]] * 3,
        "pm0_ratio": [1.0] * 3, "pm2_drains": [[1.14, 1.2, 1.26]] * 3, "pm2_ratio": [[pm2] * 3] * 3,
        "amp_offset_v": [offset] * 3,
    }


def expected_vref(code, offset, pm2):
    """The equation worked by hand for ideal diodes, whose dVBE is VT ln 8 at any current."""
    vt = float(thermal_voltage(27.0))
    current = vt * math.log(8) / 10.75e3
    _, _, curves = diode_curves(8)
    gain = (7.7 * 10.75e3 + 800.0 * ladder_units(code) + 300) / 10.75e3 * pm2
    vbe2 = float(curves["vbe"].voltage(current * pm2, 27.0))
    return vbe2 + gain * vt * math.log(8) + offset * (gain + 1 / math.log(8))


@pytest.mark.parametrize("offset, pm2", [(0.0, 0.98), (0.001, 0.98), (-0.001, 1.02)])
def test_model_equation_known_answer(offset, pm2):
    model = CorbitModel(synthetic_record(offset, pm2))
    for code in (0, 8, 15):
        assert float(model.vref(code)) == pytest.approx(expected_vref(code, offset, pm2), abs=2e-6)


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
