# Corbit

Corbit is a 1.200 V bandgap reference for a SKY130 microcontroller. A PTAT
current, set by VT ln 8 across R1 between a single pnp_05v5 diode and eight in
parallel, is mirrored into an output branch, where VREF = VBE + (R2 + ladder) / R1 ·
VT ln 8. A 4-bit ladder of res_high_po segments at the diode end of that branch
scales the PTAT term, so the production tester can trim VREF once, at 27 C and
1.80 V, without adding slope. Two small branches in the core put the trimmed
output's zero slope at 1.200 V and take out most of its curvature: Rp drains a
VBE-proportional current from D0, and a third diode D3, on an affine current,
feeds a T ln T term into vb through Rc. A unity-gain buffer drives VREF onto a
second pin, VREFBUF, for the MCU's ADC. A three-wire tester port overrides the
fuse code and routes VREF, the diode voltage or VREFBUF to an analog test pin.

```
 PD ------+--------------------+--------------------------------+
          v                    v                                v
      [startup] --kick--> [bias] --vbn vbnc vbp vbpc--> [core: amp, PM0-PM4, D0 + Rp | 8 x D1, R1, R2, D2, D3 + Rs3, Rc]
          ^   ^              |                           |  amp_out == pgate
          |   +-- bsense ----+                           |
          +------ isense --------------------------------+
          +-------------- pulls pgate low ---------------+
                                                         | VREF ---+-------------+------------> VREF (2 pF)
                                                         |         |             v
                                                         |         |         [buffer] <-- BUFEN, PD, vbn
                                                         |         |             |
                                                         |         |             +------------> VREFBUF (10 pF)
                                                         |         v vref        v vrefbuf
                                                         |      [test mux: vref, vbe, vrefbuf] --> TEST (1 kohm, 10 pF)
                                                         |         ^ vbe         ^ sel_vref, sel_vbe, sel_buf
                                                         | ladtop  |             |
                                                    [trim ladder] -+             |
                                                         ^ code[3:0]             |
 TRIM[3:0], TEN, TCK, TDI -------------------------> [ctrl, logic] --------------+
```

Every block is a hand-written SPICE subcircuit on the SKY130 kit in `spice/`,
with the reason for each size beside the device. The logic, `rtl/corbit_ctrl.sv`,
is synthesised by Yosys to sky130_fd_sc_hd cells and written out as a SPICE
netlist, so every bench that uses the whole IP simulates the logic at transistor
level. The core (corbit_core) is drawn and extracted, and every sign-off row
simulates its extracted netlist.

## Results

Each figure below says whether it comes from the schematic or from the drawn
core, extracted. Extracted figures are from the whole `signoff run` of `bash
.ci/run` in a fresh clone of commit 2924511, which holds the buffer, in
which every row simulated the extracted corbit_core with the other blocks as
schematics (signoff labels those rows "met on the schematic" for that
reason). That run took 1,798 s on 8 cores (9,195 s of CPU). It ended SIGNOFF
OPEN on signoff/corbit.toml, with two rows open and on the pending list
(tc_corrected and buffer_offset, below), and SIGNOFF PASS on
signoff/corbit_core.toml. Schematic figures are from `signoff sim
signoff/corbit.toml BENCH --corner tt,slow,fast --schematic` on commit
ce1912d, before the buffer was added, a run outside CI that left out the
system, logic and flow benches. Both were made on 2026-12-25 and 26.

Corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, −40 C, resistors and
capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low).
Rows marked at 27 C, 1.62 V or −40 and 85 C hold the process corner and move
temperature or supply as the row says.

| Row | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Bench |
|---|---|---|---|---|---|---|---|---|
| trimmed_vref, 30 samples, 1.62 to 1.98 V | ±10 mV | −4.42 to +4.00 mV | −3.38 to +3.39 mV | −4.03 to +4.03 mV | −4.25 to +3.50 mV | −4.23 to +4.27 mV | −4.52 to +3.97 mV | trim, 27 C |
| tc_trimmed, worst of 30 samples | ≤ 150 ppm/C | 26.4 | 33.7 | 32.9 | 35.0 | 41.9 | 36.4 | trim, 27 C |
| tc_corrected (own), worst of 30 samples | ≤ 40 ppm/C | 26.4 | 33.7 | 32.9 | 35.0 | **41.9, missed** | 36.4 | trim, 27 C |
| Trimmed TC, median of 30 samples | | 9.5 | 14.5 | 12.7 | 11.0 | 11.6 | 13.7 | trim, 27 C |
| Trimmed TC, nominal die (`--samples 0`) | | 3.5 to 4.6 | 10.1 to 11.8 | 7.1 to 8.3 | 3.5 to 4.6 | 10.1 to 11.8 | 7.1 to 8.3 | trim, 27 C |
| function_typical, function_corners | ±10 mV | | | | −0.32 mV (code 8) | +0.70 mV (code 8) | −0.91 mV (code 8) | system, 27 C |
| startup_settle, worst of 30 | ≤ 100 µs | 20.0 µs | 22.4 µs | 24.4 µs | 19.3 µs | 22.7 µs | 24.7 µs | startup, 1.62 V |
| startup_alive, smallest of 30 | ≥ 0.5 µA | 0.91 µA | 0.66 µA | 1.21 µA | 0.91 µA | 0.66 µA | 1.21 µA | startup, 1.62 V |
| line_regulation, worst of codes 0, 8, 15 | ≤ 5 mV/V | 2.18 | 1.59 | 2.98 | 2.18 | 1.59 | 2.98 | line |
| trim_step_min, 30 samples, −40 and 85 C | ≥ 4 mV | 5.88 mV | 5.84 mV | 5.89 mV | 5.87 mV | 5.82 mV | 5.88 mV | steps |
| trim_step_max, 30 samples, −40 and 85 C | ≤ 12 mV | 10.55 mV | 10.62 mV | 10.53 mV | 10.46 mV | 10.54 mV | 10.45 mV | steps |
| test_pin, against VREF with the mux open | ≤ 0.5 mV | | | 0.0081 mV | | | 0.0071 mV | testpin |
| supply_current, buffer enabled in the extracted run | ≤ 60 µA | 26.4 µA (no buffer) | | | 55.4 µA | | | current |
| noise, 0.1 to 10 Hz (stretch) | ≤ 20 µV rms | 65.0 µV, missed | | | 65.0 µV, missed | | | noise (.noise estimate) |
| loop_phase_margin | ≥ 45° | 64.3° at 109 kHz | 63.7° at 93 kHz | 63.3° at 131 kHz | 64.9° | 64.2° | 63.8° | loop |

The trimmed TC of the nominal die is 3.5 to 4.6 ppm/C at tt over 1.62 to
1.98 V. The project's own limit of 40 ppm/C on the worst of 30 dice holds on
the schematic at every corner, and on the extracted core at tt and fast, but
two dice of 30 at slow read 41.9 and 41.4 ppm/C. Three attempts and the
analysis are in the design notes (section "Curvature correction"). The spread
comes from the kit's PNP mismatch, whose XTI moves with its IS, and from the
mirrors' threshold mismatch, and the trim residue of up to half a step adds
to it. The row stands on signoff/pending with these figures. The
specification's 150 ppm/C holds with a wide margin.

The buffered output, from the same CI run, with the buffer as a schematic
and the core extracted (the buffer runs of commit 5566f0f, outside CI, gave
the same figures; the datasheet's section "Buffered output" has the whole
table):

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| buffer_offset, VREFBUF − VREF, 30 samples | ±1 mV | −0.90 to +0.71 mV | **−1.04 mV, missed** | −0.81 to +0.71 mV | buffer_offset |
| buffer_dc_load, 0 to 100 µA sourced | ≤ 1 mV | 0.07 mV | 0.09 mV | 0.07 mV | buffer_dc |
| buffer_sampling, back within 0.3 mV after the switch opens | ≤ 900 ns | 706 ns | 803 ns | 841 ns | buffer_sampling |
| buffer_margin_5pf, buffer_margin_20pf | ≥ 45° | 50.6°, 52.3° | 56.8°, 54.5° | 51.8°, 45.9° | buffer_loop |
| buffer_startup_settle, buffer_restart_settle, 30 samples, 1.62 V | ≤ 100 µs | 19.3 µs, 10.0 µs | 22.8 µs, 11.1 µs | 24.8 µs, 9.4 µs | startup |
| buffer_enable_settle, from the buffer's DC state | ≤ 10 µs | 5.8 µs | 9.0 µs | 6.3 µs | buffer_enable |
| buffer_current | ≤ 30 µA at tt | 29.0 µA | | | buffer_enable |
| buffer_off_current_typical, buffer_off_current_fast | ≤ 10 nA at tt, ≤ 1 µA at fast | 0.28 nA | | 63 nA | buffer_enable |
| buffer_psrr_1khz, buffer_psrr_100khz, VREFBUF's PSRR less VREF's | ±3 dB | −0.34, −0.02 dB | −0.45, −0.05 dB | −0.33, 0.00 dB | buffer_psrr |
| buffer_noise, VREFBUF's noise over VREF's, 10 Hz to 1 MHz | ≤ 1.1 | 1.055 | 1.078 | 1.040 | buffer_noise |

The offset row is missed by one die of 30 at slow and stands on the pending
list (design notes, "Buffered output"). Enabling the buffer from its DC
state moves VREF by up to 129 mV for a few µs (buffer_enable tables of the
CI run of 2db6e8c, extracted core). With BUFEN raised soon after power-up,
VREF moves upward instead, and VREFBUF misses the 10 µs at slow
(buffer_enable deck with a supply ramp, outside CI, extracted core), as the
datasheet states.

The model and the logic, from the same CI run:

| Row | Limit | Result | Bench |
|---|---|---|---|
| model_agreement, model against the extracted core at the transistors' code, 30 samples a corner | ≤ 3 mV | 0.11, 0.19 and 0.08 mV at most at tt, slow and fast | model |
| model_diode_ratio (own), 30 samples a corner | 7.7 to 8.8 | 8.21 to 8.31 at every corner | model |
| model_diode_ratio_nominal (own), nominal die, from the CI run of 2db6e8c | 7.7 to 8.8 | 8.25 to 8.26 at every corner | model |
| logic_bench, RTL and synthesised gates in Icarus | 0 | 0 failures | logic |
| logic_reset | 0 | 0 unknown output bits | logic |
| flow_setup_slack, worst of the ss and ff Liberty, 5 % derate, TCK 50 ns | ≥ 0 ns | +13.86 ns (at ss) | flow |
| flow_hold_slack, worst of the ss and ff Liberty, 5 % derate | ≥ 0 ns | +0.21 ns (at ff) | flow |
| flow_route | 0 | 0 violations | flow |
| flow_routed_logic, flow_routed_reset (own), routed netlist in the logic bench | 0 | 0 and 0 | flow |

Planted faults, each a patch in tests/faults/ that signoff applies to a copy
of the project (the figures are from the CI runs named in each row, extracted
core):

| Fault | Slip | Caught by |
|---|---|---|
| fault_circuit | the start-up release wired to the core sense alone, so injection stops while the bias is dead | held_bias_inject |
| fault_circuit_model | D1 drawn as seven diodes, in the schematic and the layout together | model_diode_ratio_nominal (7.20 at slow in the CI run of 2db6e8c) |
| fault_layout | vias left out of R2's row turns | LVS of the core |
| fault_logic | the update register loads on the 6th edge of a frame | logic_bench |
| fault_buffer | the buffer's compensation capacitor tied to folda, the diode side of the fold, where the mirror turns its current round | buffer_margin_5pf (22.9° at slow in the CI run of 2db6e8c) |

Rows of the project's own, for power-down, restart and start-up with the bias
held off:

| Row | Limit | Schematic tt | slow | fast | Extracted tt | slow | fast | Bench |
|---|---|---|---|---|---|---|---|---|
| powerdown_current, worst of 30 | ≤ 1 µA | 0.0028 µA | 0.0015 µA | 0.26 µA | 0.0036 µA | 0.0013 µA | 0.40 µA | startup, 1.62 V |
| powerdown_vref, worst of 30 | ≤ 10 mV | 0.0002 mV | 0.0001 mV | 0.014 mV | 0.0011 mV | 0.0001 mV | 0.018 mV | startup, 1.62 V |
| restart_settle, worst of 30 | ≤ 100 µs | 9.8 µs | 10.6 µs | 10.1 µs | 9.9 µs | 11.0 µs | 9.3 µs | startup, 1.62 V |
| held_bias_inject | ≥ 0.9 of VDD | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | held_bias, 1.62 V |
| held_bias_release | ≤ 100 µs | 51.7 µs | 65.8 µs | 42.6 µs | 53.7 µs | 68.7 µs | 43.6 µs | held_bias, 1.62 V |
| ctrl_frames | 0 | | | | 0 | 0 | 0 | ctrl_frame |

The drawn core on its own, from the same CI run (signoff/corbit_core.toml),
from `python3 layout/wire_resistance.py` for the wire, and from `signoff sim
signoff/corbit.toml trim --corner tt --samples 0` for the nominal die:

| Check | Result |
|---|---|
| Area | 153.42 × 259.14 µm, 39,758 µm² (goal ≤ 40,000 µm²) |
| DRC, Magic full rules and the kit's KLayout deck (sky130A_mr.drc) | no violation |
| Implant enclosure of diffusion and tap, nsd.5a and psd.5a, which neither DRC deck checks (layout/checks.py on every build of the GDS; drawn GDS in the CI run of e2e244b) | 0.125 µm or more at all 196 shapes, or a butted junction |
| LVS, netgen | 185 devices and 13 ports match |
| Wiring capacitance, Magic | 6,249 fF |
| core_loop_phase_margin, extracted | 64.8°, 64.1° and 63.7° at tt, slow and fast |
| Metal over the 163 resistor bodies | none from met1 to met4, and li over 2.7 % of every 2.85 µm body and 0.4 % of every narrow one |
| Mirror fingers, second moments about the centroid | equal for PM0, PM1 and PM2 |
| Wire in R1's path, Magic's estimate | vb 2.4 Ω, R1's links 20.8 Ω, vd1 6.5 Ω, and va 26.6 Ω |
| Nominal die trimmed at tt, extracted | code 8, 3.5 to 4.6 ppm/C from 1.62 to 1.98 V |
| fault_layout (vias left out of R2's row turns) | caught by LVS |

The stretch noise goal is missed because of the diodes' base-current flicker
noise, which the 1:8 ratio of the specification fixes. The datasheet
(doc/datasheet.rst) gives each contributor, the errors before and after trim
with their plots, the model's predicted yield and the known limits.

## Layout

![corbit_core layout](doc/corbit_core_layout.png)

`layout/corbit_core.py` draws corbit_core with gdstk. The mirrors PM0 to PM3
are on top. PM0, PM1 and PM2 share six rows of 8.335 µm fingers, in which each
of them holds every place of a row exactly twice, so the three have the same
first and second moments about one centroid. PM3 sits beside the four middle
rows. The folded-cascode amplifier sits below them. Its lvt input pair is
common-centroid in an isolated p-well, in four rows of three drain-sharing
pairs (inp, inn, inp in the outer rows and inn, inp, inn in the inner ones),
with p-tap strips between the rows. The fold sources stand in two groups of
two rows with an n-tap strip between them, and the cascodes in the break of
the lower group. PM4, the curvature branch's half-branch copy, is to the right
of the amplifier in nine rows of two fingers as wide as PM0's, with the
power-down devices below it. Along the bottom are a 5 by 7 array of the kit's
pnp_05v5 cell, with D0 amid the eight D1 and D2 and D3 below them, and the
resistors: 114 res_high_po units of 2.85 by 6 µm with R1's 13 on a lattice
through R2's 101 that is symmetric about both axes, and beside them, in the
same ring, a row of 36 narrow units of 0.35 by 39 µm for Rp (22), Rs3 (11)
and Rc (3). Every row of units has a dummy at each end.

Every resistor unit, dummies included, carries the same metal as the other
units of its size: li and met1 on its heads and nothing over its body. All
the resistors are joined head to head. R1's links run in met2 and met3
channels in the 2 µm gaps between the rows, and R2 crosses an R1 unit in met3
on the inner edge of the heads. vref and vb enter at the top edge of the
array, vd1 leaves at the bottom and ladtop past the row ends, and a 2 µm met3
strap under the blocks takes vd1 to the D1 emitters. On every build the
script measures each layer's cover of every body and the moments of the
mirror fingers, and it stops if two units of one size differ, if any met2,
met3 or met4 crosses a body, or if the moments differ.

The blocks use metal up to met2, and the resistor array met3 as well for its
channels. Each net between the blocks gets one met4 track, and each pad a met3
stub to it, with wide stubs and tracks for va and vb, whose current passes the
amplifier's inputs. The script stops if a stub comes near another net's stub
or the array's met3. The GDS is built by `make` and never committed. The plot
is made by `make doc/corbit_core_layout.png`.

`python3 layout/wire_resistance.py build/gds/corbit_core.gds` runs Magic's
resistance extraction of the core and prints the wire resistance of each part
of the core current's path between the amplifier's inputs and the diodes,
read at the amplifier's gates.

For simulation, `make` extracts the core with Magic (`flow/extract_core.tcl`)
and merges the fingers of each device (`flow/reduce_extracted.py`), keeping
every capacitor. Magic writes the capacitors in another order on every
extraction, so the merge sorts and renames every device and capacitor, and
every build of one GDS gives the same netlist byte for byte. Both sign-off
configurations simulate that netlist, and signoff holds it to the schematic
and to Magic's own capacitance.

| Core port | Net |
|---|---|
| VDD, VSS | supplies; VSS is the substrate |
| PD | power-down, high for off |
| vbn, vbnc, vbp, vbpc | amplifier bias from corbit_bias |
| amp_out, pgate | amplifier output and mirror gates, joined in corbit_analog |
| vref | output branch top, VREF |
| ladtop, vbe | ends of the trim ladder, from R2 and to D2 |
| isense | PM3's sense current to corbit_startup |
| va, vb, vd1, vd3 | labelled for probing only: D0's emitter, R1's top, the D1 emitters and D3's emitter |

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| PD | in | high powers every block down, pgate to VDD, VREF and VREFBUF to VSS |
| BUFEN | in | high enables the buffer, low turns it off and pulls VREFBUF to VSS |
| TRIM[3:0] | in | fuse code, straight binary, VREF rises with the code |
| TEN | in | test mode; low holds the tester port cleared |
| TCK, TDI | in | tester clock and data, up to 20 MHz |
| VREF | out | 1.200 V after trim, unbuffered, for a 2 pF load |
| VREFBUF | out | VREF through the buffer, for an ADC's 10 pF pin and 2 pF sampling capacitor |
| TEST | out | analog test pin, 10 pF behind 1 kΩ |

With TEN high, TDI is shifted in on each rising TCK edge, first bit first. A
frame is 7 bits: sel[1:0], override, code[3:0]. The outputs change on the 7th
edge only. The ladder sees the frame's code when override is set, else the fuse
code. sel 01 routes VREF to TEST, 10 routes vbe, 11 routes VREFBUF, and 00 leaves
TEST open.

In production the tester shifts one frame a code, reads TEST no sooner than
16.7 µs after the frame's 7th edge, as the system bench does, and writes the
16 readings to a table of `code,volts` lines (a header line is allowed). At
slow the test pin settled within 10 µV in up to 16.3 µs after that edge
(system runs of commit 48b4997, schematic core, before the curvature
correction and the buffer: design notes, "System bench"). The production
procedure then picks the code nearest 1.200 V. It is run from the project's
root with the table's path in place of TABLE:

    python3 -m corbit.procedure TABLE

It prints the picked code and exits with status 0. A table that it refuses
gets no code. The reason goes to standard error, and the status is 1.

The procedure checks the table in code order, whatever the order of its rows.
It refuses a missing, repeated or non-numeric reading, a reading outside 0.9 to
1.5 V (the window in which the core regulates), readings that do not rise with
the code, and a step outside 3 to 13 mV. That band is the specification's 0.5
to 1.5 times the nominal 8 mV, widened by the test pin's 0.5 mV on each of the
two readings of a step. A dead part, a swapped pair or a slipped frame is
refused with a message that names the code.

After the fuses are blown, the tester holds BUFEN high, shifts one frame with
sel 11 and override clear, and reads TEST again after the same wait. That
reading goes to the procedure with the same table:

    python3 -m corbit.procedure TABLE --vrefbuf VOLTS

It prints the code on the first line and the buffer's offset on the second, in
mV, as the VREFBUF reading less the table's reading at that code. Both readings
go through mux legs of the same size, so most of the test pin's own error
cancels. For example, a table that reads 1.2031 V at code 9 and a VREFBUF
reading of 1.2024 V give code 9 and -0.700 mV. A VREFBUF reading outside 0.9
to 1.5 V is refused, because it means that the buffer is off or dead.

## Running and checking

Two commands:

    make run      # build every view, then trim and run the whole IP once at tt
    make check    # build, project tests, then signoff run on each configuration

`make run` is the IP's main job. It builds every view (the logic netlist, the
core's GDS and its extraction), powers the whole circuit up at tt (1.80 V,
27 C), trims it through the tester port with the production procedure, sets
the fuse pins to the picked code and runs it from there with TEN low. It
prints the code, VREF and the supply current of that last run (`code`,
`vref_v` and `idd_ua` on the line that starts with `system tt`). It runs the
system bench of the sign-off configuration through `signoff sim`, takes about
10 minutes on one core, and is not part of CI.

`make check` is the test command that CI runs (`bash .ci/run`). It needs
ngspice, Yosys with read_slang, Icarus Verilog, OpenROAD, Magic, netgen,
KLayout, the SKY130 kit under `$PDK_ROOT`, `signoff`, the project's sign-off
command, and the Python packages of requirements.txt, which `.ci/run`
installs. It ends by printing signoff/pending, the list of rows and parts not
met or not built yet, and the wall time.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off.
While rows stand on the pending list, the run ends SIGNOFF OPEN. Today
signoff/corbit.toml ends SIGNOFF OPEN because of the project's own
tc_corrected row, so the design is not signed off. Every row of the
specification is met.

`make test` runs the project's own tests alone. Other targets, outside CI:

| Target | What it does |
|---|---|
| `make logic` | the tester port's self-checking bench and reset test in Icarus, on RTL and gates |
| `make flow` | the tester port through the stock OpenROAD flow, with its slack and route figures |
| `make yield` | the model bench over 30 samples at tt, then trimmed yield and TC spread over 10,000 model dice |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges and at the skewed sf and fs corners (`SCHEMATIC=1` for the schematic core, figures in the design notes) |
| `make plots RUN=build/signoff/corbit` | the datasheet's plots and tables from the folders of a whole run |

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the two levels above (corbit_analog, corbit) |
| rtl/ | tester port and code select |
| layout/ | gdstk script of the drawn core, and the plot script |
| flow/ | synthesis of the logic to a kit-cell SPICE netlist, the OpenROAD flow of the logic, and the core's extraction |
| benches/ | ngspice decks, the command benches (trim, system, model, logic) and the logic's Icarus benches |
| model/ | Python model of VREF(code, T), its fits of the block runs, and the yield script |
| corbit/ | production procedure and the figures that benches print |
| sizing/ | gm/ID sweep and its tables |
| signoff/ | sign-off configurations of the whole IP and of the drawn core, the locked limits, and the pending list |
| crossings/ | the configuration and script of the crossing runs, outside CI |
| doc/ | datasheet with its plots and their script, design review, design notes and the layout plot |
| tests/ | tests of the procedure, the measurements, the model's fits and the yield, the logic and flow reports, the finger merge and the layout checks, and the planted faults |
