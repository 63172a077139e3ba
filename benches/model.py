#!/usr/bin/env python3
"""Corbit model bench: characterise the blocks of one die, then hold the model to its transistors."""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from corbit import ngspice  # noqa: E402
from corbit.figures import regulating  # noqa: E402
from corbit.measure import MeasureError, column, read_wrdata  # noqa: E402
from corbit.procedure import TARGET_V, TrimError, pick_code  # noqa: E402
from corbit.trimdeck import circuit, header, nodesets, search  # noqa: E402
from model.blocks import (BlockPlan, amplifier_offset, diode_currents, diode_ratio,  # noqa: E402
                          diode_tables, ladder_resistances, ladder_units, mirror_ratios, noise_record,
                          operating_gate, resistance, shunt_resistances, temperature_fit)
from model.corbit_model import ROOM_C, CorbitModel  # noqa: E402

# The diode sweep is nested in an even temperature sweep, which restarts the solver less often.
DIODE_TEMPS = (-40, -8.75, 22.5, 53.75, 85)
DIODE_SWEEP = "idiode 1u 10u 1u temp -40 85 31.25"
CURRENTS = 10
FIVE_UA = 4                # row of the diode sweep
BLOCK_TEMPS = (-40, 27, 85)
ROOM = BLOCK_TEMPS.index(27)
FORCE_GAIN = 1000          # siemens, so a forced node sits within nanovolts of its set value
SOFT_GAIN = 1e-5           # pgate held through 100 kohm while the amplifier's noise is read
GATE_HIGH = 0.4            # pgate below VDD at the ends of its ramps
GATE_LOW = 1.4
DRAIN_STEP = 0.06
INPUT_STEP = 0.004
RAMP_STEP = 0.02
R1_UNITS = 13
SAME_DIE_V = 1e-6

FORCED = {"pgate": "xdut.pgate", "va": "xdut.xcore.va", "vb": "xdut.xcore.vb",
          "vd1": "xdut.xcore.vd1", "vd3": "xdut.xcore.vd3", "vref": "vref", "ladtop": "xdut.ladtop",
          "vbe": "xdut.vbe", "c0": "c0", "c1": "c1", "c2": "c2", "c3": "c3"}

# D3 runs near 1 uA, so it gets less of the sweep than the others
D3_SHARE = 0.3
# Rp, Rs3 and Rc, each from the shunt run at 27 C (Rc carries what the vb forcer takes back)
SHUNT_EXPRESSIONS = {
    "rp": "v(xdut.xcore.va) / i(vmeter_va)",
    "rs3": "v(xdut.xcore.vd3) / (i(vmeter_vd3) + i(vmeter_vb))",
    "rc": "(v(xdut.xcore.vb) - v(xdut.xcore.vd3)) / i(vmeter_vb)",
}
SHUNT_CANCEL = 0.95
DIODE_NODES = {"va": "v(xdut.xcore.va)", "vd1": "v(xdut.xcore.vd1)", "vbe": "v(xdut.vbe)",
               "vd3": "v(xdut.xcore.vd3)", "vb": "v(xdut.xcore.vb)"}

# Forcers are added to the closed-loop circuit and all start off, so the deck expands
# exactly the devices of the search and every device keeps its mismatch draw.
FORCERS = """
* node forcers: a transconductance toward a set voltage, with an ammeter
{forcers}

* one current forced into D0, the eight D1, D2 and, scaled, D3
idiode 0 diode_master 0
vdiode diode_master 0 0
fdiode_va 0 xdut.xcore.va vdiode 0
fdiode_vd1 0 xdut.xcore.vd1 vdiode 0
fdiode_vbe 0 xdut.vbe vdiode 0
fdiode_vd3 0 xdut.xcore.vd3 vdiode 0

* conductances that cancel most of the shunts on D0 and D3
gcancel_rp 0 xdut.xcore.va xdut.xcore.va 0 0
gcancel_rs3 0 xdut.xcore.vd3 xdut.xcore.vd3 0 0
gcancel_rc 0 xdut.xcore.vd3 xdut.xcore.vd3 xdut.xcore.vb 0

* noise inputs at the branch nodes
inoise_va 0 xdut.xcore.va dc 0 ac 1
inoise_vb 0 xdut.xcore.vb dc 0 ac 1
inoise_vref 0 vref dc 0 ac 1
"""

FORCER = """vset_{name} set_{name} {base} dc {volts} ac 1
gforce_{name} 0 meter_{name} set_{name} {node} 0
vmeter_{name} meter_{name} {node} 0"""

# vb's set voltage rides on a base, so that it can step about va in a deck that finds va itself,
# plus vd1's voltage when etrack_vb is on, so that R1 carries nothing in the diode sweep
BASE = """vbase_vb base_vb track_vb dc 0
etrack_vb track_vb 0 xdut.xcore.vd1 0 0"""

START = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{vectors}
* the closed loop first, to show that this deck holds the searched die
op
wrdata check_reading.txt v(tester)
alter @esv[gain] = 0
op
wrdata check_vref.txt v(vref)
"""

END = """
.endc
.end
"""


def forcers(vdd):
    lines = [FORCER.format(name=name, node=node, volts=vdd if name == "pgate" else 0,
                           base="base_vb" if name == "vb" else 0)
             for name, node in FORCED.items()]
    return FORCERS.format(forcers="\n".join(lines + [BASE]))


def force(name, volts=None, gain=FORCE_GAIN):
    lines = [] if volts is None else [f"alter vset_{name} dc = {volts:.9g}"]
    return "\n".join(lines + [f"alter @gforce_{name}[gain] = {gain}"])


def deck(title, code, control, start, vectors=""):
    vdd = os.environ["SIGNOFF_VDD"]
    return (f"* {title}\n" + header() + circuit(code, 1) + forcers(vdd) + start
            + START.format(vectors=vectors) + control + END)


def check_same_die(folder, readings, code):
    """The closed loop of a block deck must read what the search read at that code."""
    again = float(column(read_wrdata(folder / "check_reading.txt"), "v(tester)")[0])
    if abs(again - readings[code]) > SAME_DIE_V:
        raise MeasureError(f"the test pin read {readings[code]:.7f} V in the search and "
                           f"{again:.7f} V in a block deck at code {code}, so the decks "
                           f"drew different dice")
    return float(column(read_wrdata(folder / "check_vref.txt"), "v(vref)")[0])


# diodes, resistors, switches, mirrors and amplifier

def block_plan(vdd, code):
    return BlockPlan(vdd, code, [TARGET_V + k * DRAIN_STEP for k in (-1, 0, 1)],
                     vdd - GATE_HIGH, vdd - GATE_LOW, INPUT_STEP)


def block_control(vdd, code):
    """Every block run of one die, with no fit between them.

    The resistors come first, so that the diode sweep can cancel most of the shunts on D0
    and D3. The diode runs at 5 uA place the held nodes of the later runs: vbe for the
    ladder, and va, vb and vd3 for the mirrors and the amplifier. The fits find the
    operating point afterwards. VREF is held at 1.2 V for the ladder and PM2, where the
    trimmed die sits.
    """
    held = ("va_5ua", "vbe_5ua", "vd3_5ua")
    vectors = "\n".join([f"let {name} = vector({len(BLOCK_TEMPS)})" for name in held]
                        + [f"let cancel_{name} = 0" for name in SHUNT_EXPRESSIONS])

    # The kit's poly resistors have no voltage coefficient, so these nodes only need to be plausible.
    # vd3 sits at vb while R1 is read, and D0 and D3 are off below 0.3 V while Rp, Rs3 and Rc are.
    steps = ["* R1 and R2, then Rp, Rs3 and Rc, between forced nodes, mirrors off", force("pgate", vdd),
             force("vref", 1.2), force("ladtop", 0.95)]
    for index, temp in enumerate(BLOCK_TEMPS):
        steps += [f"option temp = {temp}", force("vb", 0.78), force("vd1", 0.72), force("vd3", 0.78), "op",
                  f"wrdata resistors_{index}.txt v(xdut.xcore.vb) v(xdut.xcore.vd1) i(vmeter_vb) "
                  f"v(vref) v(xdut.ladtop) i(vmeter_vref)",
                  force("va", 0.2), force("vd3", 0.25), force("vb", 0.05), force("vd1", 0.05), "op",
                  f"wrdata shunts_{index}.txt v(xdut.xcore.va) i(vmeter_va) v(xdut.xcore.vd3) i(vmeter_vd3) "
                  f"v(xdut.xcore.vb) i(vmeter_vb)"]
        if temp == 27:
            steps += [f"let const.cancel_{name} = {SHUNT_CANCEL} / ({expression})"
                      for name, expression in SHUNT_EXPRESSIONS.items()]
    steps += [force(name, gain=0) for name in ("va", "vb", "vd1", "vd3", "vref", "ladtop")]

    # A cancelling conductance just under each shunt's own keeps every node's net conductance positive.
    steps += ["* diodes at forced currents, vb on vd1", "alter @etrack_vb[gain] = 1", force("vb", 0)]
    steps += [f"alter @fdiode_{node}[gain] = 1" for node in ("va", "vd1", "vbe")]
    steps += [f"alter @fdiode_vd3[gain] = {D3_SHARE}"]
    steps += [f"alter @gcancel_{name}[gain] = const.cancel_{name}" for name in SHUNT_EXPRESSIONS]
    steps += [f"dc {DIODE_SWEEP}", "wrdata diodes.txt " + " ".join(DIODE_NODES.values()),
              "wrdata cancel.txt " + " ".join(f"const.cancel_{name}" for name in SHUNT_EXPRESSIONS)]
    for index, temp in enumerate(BLOCK_TEMPS):
        # D0, D2 and D3 at 5 uA of the sweep, between the two nearest temperatures
        low = max(k for k, t in enumerate(DIODE_TEMPS) if t <= temp)
        high = min(low + 1, len(DIODE_TEMPS) - 1)
        share = 0 if high == low else (temp - DIODE_TEMPS[low]) / (DIODE_TEMPS[high] - DIODE_TEMPS[low])
        for name, node in (("va_5ua", "v(xdut.xcore.va)"), ("vbe_5ua", "v(xdut.vbe)"), ("vd3_5ua", "v(xdut.xcore.vd3)")):
            a, b = low * CURRENTS + FIVE_UA, high * CURRENTS + FIVE_UA
            steps.append(f"let const.{name}[{index}] = {node}[{a}] + {share:.6f} * ({node}[{b}] - {node}[{a}])")
    steps += [f"alter @fdiode_{node}[gain] = 0" for node in ("va", "vd1", "vbe", "vd3")]
    steps += [f"alter @gcancel_{name}[gain] = 0" for name in SHUNT_EXPRESSIONS] + ["alter @etrack_vb[gain] = 0"]

    # Gear integration, because the trapezoidal rule rings on the forced nodes from step to step.
    steps.append("option method = gear")
    for index, temp in enumerate(BLOCK_TEMPS):
        plan = block_plan(vdd, code)
        steps += [f"* {temp} C: ladder, mirrors with their drains held, amplifier",
                  f"option temp = {temp}",
                  f"alter @vset_vbe[dc] = const.vbe_5ua[{index}]", f"alter @vset_va[dc] = const.va_5ua[{index}]",
                  f"alter @vbase_vb[dc] = const.va_5ua[{index}]", f"alter @vset_vd3[dc] = const.vd3_5ua[{index}]",
                  *(force(name) for name in ("vbe", "va", "vb", "vd3", "vref", "pgate", "c0", "c1", "c2", "c3")),
                  *(f"alter @vset_{source}[pwl] = [ {plan.pwl(source)} ]" for source in plan.waves),
f"tran {RAMP_STEP} {plan.stop:.6g} 0 {RAMP_STEP}",
                  f"wrdata blocks_{index}.txt v(set_pgate) v(set_vref) v(set_va) v(set_vb) "
                  f"v(xdut.ladtop) v(xdut.vbe) i(vmeter_va) i(vmeter_vb) i(vmeter_vref) i(vmeter_vd3) "
                  f"i(vmeter_pgate)"]
    return vectors, "\n".join(steps)


def block_outputs():
    return (["check_reading.txt", "check_vref.txt", "diodes.txt"]
            + ["cancel.txt"]
            + [f"{kind}_{i}.txt" for kind in ("resistors", "shunts", "blocks") for i in range(len(BLOCK_TEMPS))])


def fit_blocks(folder, vdd, code):
    """Every block parameter of the die, as the record that the model reads."""
    swept, volts = diode_tables(folder / "diodes.txt", DIODE_TEMPS, DIODE_NODES)
    plan = block_plan(vdd, code)
    record = {"diode_temps": list(DIODE_TEMPS), "block_temps": list(BLOCK_TEMPS)}
    rows = {name: [] for name in ("r1_ohm", "r2_ohm", "rp_ohm", "rs3_ohm", "rc_ohm")}
    for index in range(len(BLOCK_TEMPS)):
        table = read_wrdata(folder / f"resistors_{index}.txt")
        rows["r1_ohm"].append(float(resistance(column(table, "v(xdut.xcore.vb)"), column(table, "v(xdut.xcore.vd1)"),
                                               column(table, "i(vmeter_vb)"))[0]))
        rows["r2_ohm"].append(float(resistance(column(table, "v(vref)"), column(table, "v(xdut.ladtop)"),
                                               column(table, "i(vmeter_vref)"))[0]))
        for name, value in shunt_resistances(read_wrdata(folder / f"shunts_{index}.txt")).items():
            rows[name].append(value)
    record.update(rows)
    cancel = read_wrdata(folder / "cancel.txt")
    conductance = {name: float(column(cancel, f"const.cancel_{name}")[0]) for name in SHUNT_EXPRESSIONS}
    shunts = {name: temperature_fit(BLOCK_TEMPS, record[f"{name}_ohm"], 2) for name in SHUNT_EXPRESSIONS}
    currents = diode_currents(swept, volts, DIODE_TEMPS, D3_SHARE, conductance, shunts)
    record["diodes"] = {name: {"currents": currents[name].tolist(), "volts": volts[node].tolist()}
                        for name, node in (("d0", "va"), ("d1", "vd1"), ("d2", "vbe"), ("d3", "vd3"))}

    # The loop with ideal mirrors and no offset sets the operating gate.
    blocks = {"ladder_ohm": [], "gate_v": [], "pm0_ratio": [], "pm4_ratio": [], "pm2_drains": [],
              "pm2_ratio": [], "amp_offset_v": []}
    ideal = CorbitModel({**record, "ladder_ohm": [[ladder_units(c) * 800.0 for c in range(16)]] * 3,
                         "pm0_ratio": [1.0] * 3, "pm4_ratio": [0.5] * 3, "pm2_drains": [[1.1, 1.2, 1.3]] * 3,
                         "pm2_ratio": [[1.0] * 3] * 3, "amp_offset_v": [0.0] * 3})
    for index, temp in enumerate(BLOCK_TEMPS):
        run = read_wrdata(folder / f"blocks_{index}.txt")
        gate = operating_gate(plan, run, float(ideal.core_current(float(temp))))
        pm0, pm2, pm4 = mirror_ratios(plan, run, gate)
        blocks["ladder_ohm"].append(ladder_resistances(plan, run))
        blocks["gate_v"].append(gate)
        blocks["pm0_ratio"].append(pm0)
        blocks["pm4_ratio"].append(pm4)
        blocks["pm2_drains"].append(plan.drains.tolist())
        blocks["pm2_ratio"].append(pm2.tolist())
        blocks["amp_offset_v"].append(amplifier_offset(plan, run, gate))
    record.update(blocks)
    return record


# noise of the blocks, on the nominal die at tt

NOISE_NODES = (("va", "v(xdut.xcore.va)"), ("vb", "v(xdut.xcore.vb)"), ("vref", "v(vref)"))


def noise_control(record):
    gate = record["gate_v"][ROOM]
    common_mode = float(CorbitModel(record).terms(8, 27.0)["va"])
    offset = record["amp_offset_v"][ROOM]
    steps = ["option temp = 27",
             "* branches with pgate held at its operating voltage",
             force("pgate", gate), "op"]
    # After a noise analysis its integrated plot is the current one.
    for name, output in NOISE_NODES:
        steps += [f"noise {output} inoise_{name} dec 10 0.1 10 1", f"wrdata noise_{name}.txt all"]
    # The offset only places vb, so that the amplifier works in its linear range.
    steps += ["* amplifier: inputs held, pgate held softly",
              force("va", common_mode), force("vb", common_mode + offset),
              force("pgate", gate, SOFT_GAIN), "op",
              "noise v(xdut.pgate) vset_vb dec 10 0.1 10 1",
              "wrdata noise_amplifier.txt inoise_total onoise_total"]
    return "\n".join(steps)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # the transistors, trimmed by the tester's search
    table = search(folder, "Corbit model: tester search")
    readings = dict(table)
    code = pick_code(table)

    # every block of the same die
    vectors, control = block_control(vdd, code)
    start = nodesets(folder, "blocks_nodesets", code, 1)
    ngspice.run(deck("Corbit model: blocks", code, control, start, vectors), folder, "blocks",
                block_outputs())
    vref_transistors = check_same_die(folder, readings, code)
    regulating(vref_transistors, "the trimmed die")
    record = fit_blocks(folder, vdd, code)

    # The noise estimate is made once, on the nominal die at tt, where the noise row stands.
    nominal = os.environ.get("SIGNOFF_CORNER") == "tt" and not os.environ.get("SIGNOFF_SEED")
    if nominal:
        ngspice.run(deck("Corbit model: block noise", code, noise_control(record), start), folder, "noise",
                    ["check_reading.txt", "noise_amplifier.txt"] + [f"noise_{n}.txt" for n, _ in NOISE_NODES])
        check_same_die(folder, readings, code)
        record["noise"] = noise_record(folder, [name for name, _ in NOISE_NODES])
    (folder / "model.json").write_text(json.dumps(record, indent=1))
    model = CorbitModel(record)

    # the model at the transistors' code, and its own pick
    terms = model.terms(code, ROOM_C)
    vref_model = float(terms["vref"])
    difference_mv = (vref_model - vref_transistors) * 1e3
    current = float(terms["core_current"])
    delta_vbe = float(model.delta_vbe(current, ROOM_C))
    r1, r2, ladder = record["r1_ohm"][ROOM], record["r2_ohm"][ROOM], record["ladder_ohm"][ROOM]

    # agreement_mv is a magnitude, so the row's lone maximum judges both signs
    print(f"code = {code}")
    print(f"model_code = {model.trimmed_code()}")
    print(f"vref_error_mv = {(vref_transistors - TARGET_V) * 1e3:.4f}")
    print(f"model_vref_error_mv = {(vref_model - TARGET_V) * 1e3:.4f}")
    print(f"model_minus_transistors_mv = {difference_mv:.4f}")
    print(f"agreement_mv = {abs(difference_mv):.4f}")
    print(f"diode_ratio = {float(diode_ratio(delta_vbe, ROOM_C)):.5f}")
    print(f"delta_vbe_mv = {delta_vbe * 1e3:.5f}")
    print(f"delta_vbe_5ua_mv = {float(model.delta_vbe(5e-6, ROOM_C)) * 1e3:.5f}")
    print(f"core_current_ua = {current * 1e6:.5f}")
    print(f"vbe2_mv = {float(terms['vbe2']) * 1e3:.5f}")
    print(f"vbe2_5ua_mv = {float(model.vbe2(5e-6, ROOM_C)) * 1e3:.5f}")
    print(f"r1_kohm = {r1 / 1e3:.5f}")
    print(f"r2_over_r1 = {r2 / r1:.6f}")
    print(f"ladder_unit_ratio = {ladder[-1] / ladder_units(15) / (r1 / R1_UNITS):.6f}")
    print(f"ron_code0_ohm = {model.ron_ohm(0, ROOM_C):.3f}")
    print(f"ron_code_ohm = {model.ron_ohm(code, ROOM_C):.3f}")
    print(f"ptat_gain = {float(terms['ptat_gain']):.5f}")
    print(f"mirror_ratio = {float(terms['mirror_ratio']):.6f}")
    print(f"pm0_ratio = {record['pm0_ratio'][ROOM]:.6f}")
    print(f"pm4_ratio = {record['pm4_ratio'][ROOM]:.6f}")
    print(f"amp_offset_mv = {record['amp_offset_v'][ROOM] * 1e3:.5f}")
    print(f"vos_mv = {float(terms['vos']) * 1e3:.5f}")
    for name in ("rp", "rs3", "rc"):
        print(f"{name}_over_r1 = {record[f'{name}_ohm'][ROOM] / r1:.6f}")
    print(f"vbe3_1ua_mv = {float(model.d3.voltage(1e-6, ROOM_C)) * 1e3:.5f}")
    print(f"rp_current_ua = {float(terms['rp_current']) * 1e6:.5f}")
    print(f"d3_current_ua = {float(terms['pm4_current'] - terms['rs3_current'] - terms['curvature_current']) * 1e6:.5f}")
    cold, room, hot = (float(model.terms(code, temp)["curvature_current"]) * 1e9 for temp in (-40.0, ROOM_C, 85.0))
    print(f"curvature_current_na = {room:.4f}")
    # the curvature current less its straight line through -40 and 85 C, at 27 C
    print(f"curvature_bow_na = {room - (cold + (hot - cold) * (ROOM_C + 40) / 125):.4f}")
    print(f"model_tc_ppm = {model.tc_ppm(code):.3f}")
    if nominal:
        referred, total = model.noise(code)
        for name, value in sorted(referred.items()):
            print(f"noise_{name}_uv_rms = {value * 1e6:.4f}")
        print(f"model_noise_uv_rms = {total * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (MeasureError, TrimError) as error:
        print(f"model: no figure: {error}")
        sys.exit(1)
