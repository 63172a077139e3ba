Corbit datasheet
================

Corbit is a 1.200 V bandgap reference for a SKY130 microcontroller, trimmed
once in production at 27 C and 1.80 V through a 4-bit code. A PTAT current,
set by the difference of two diode voltages (one pnp_05v5 against eight in
parallel) across R1, is mirrored into an output branch, where

    VREF = VBE2 + (R2 + Rladder(code) + Ron) / R1 · ΔVBE · PM2 / PM1

The trim ladder sits at the diode end of the output branch, so the code
scales the PTAT term only and VREF can be trimmed without adding slope. A
three-wire tester port overrides the fuse code and routes VREF or the diode
voltage to an analog test pin, and the production procedure picks the code
from readings of that pin.

::

   PD ------+--------------------+--------------------------------+
            v                    v                                v
        [startup] --kick--> [bias] --vbn vbnc vbp vbpc--> [core: amp, PM0-PM2, D0 | 8 x D1, R1, R2, D2]
            ^   ^              |                           |  amp_out == pgate
            |   +-- bsense ----+                           |
            +------ isense --------------------------------+
            +-------------- pulls pgate low ---------------+
                                                           | VREF ----------+-----> VREF (2 pF)
                                                           | ladtop         |
                                                      [trim ladder] <- code[3:0]   [test mux] -> TEST (1 kohm, 10 pF)
                                                           | vbe -----------+------^   ^ sel_vref, sel_vbe
   TRIM[3:0], TEN, TCK, TDI -------------------------> [ctrl, logic] -- code, sel ----+

The core loop is closed by a folded-cascode amplifier with an
nfet_01v8_lvt input pair, which holds D0's emitter (va) and the top of R1 (vb)
at the same voltage by driving the gates of the matched pfet mirrors PM0 to
PM2. A self-biased cascode bias feeds the amplifier. The start-up circuit
injects current into the bias and pulls the mirror gates low until both the
bias and the core currents are up, and then lets go.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - PD
     - in
     - high powers every block down, with the mirror gates at VDD and VREF at VSS
   * - TRIM[3:0]
     - in
     - fuse code, straight binary; VREF rises with the code
   * - TEN
     - in
     - test mode; low holds the tester port cleared, so the fuse code drives the ladder
   * - TCK, TDI
     - in
     - tester clock and data, up to 20 MHz
   * - VREF
     - out
     - 1.200 V after trim, unbuffered, for a 2 pF load
   * - TEST
     - out
     - analog test pin, for a tester load of 10 pF behind 1 kΩ

In the application TEN is tied low, so no power-on reset is needed.

Tester protocol
---------------

With TEN high, TDI is shifted in on each rising edge of TCK, first bit first.
A frame is 7 bits, and the outputs change only on its 7th edge, never while
bits are shifting.

.. list-table::
   :header-rows: 1

   * - Bits, in the order shifted
     - Name
     - Meaning
   * - 1 and 2
     - sel[1:0]
     - 01 routes VREF to TEST, 10 routes the diode voltage vbe, 00 and 11 leave TEST open
   * - 3
     - override
     - 1 lets the frame's code drive the ladder, 0 leaves the fuse code on it
   * - 4 to 7
     - code[3:0]
     - trim code, most significant bit first

Taking TEN low or PD high clears every register at once. A frame that is cut
off by either is lost, and the next frame starts from its first bit. The
tester should change TDI, TEN and PD on the falling edge of TCK, which is
what the flow's timing constraints assume.

To trim a part, the tester shifts one frame for each code with sel 01 and
override set, reads TEST after it settles, and writes the 16 readings to a
table of ``code,volts`` lines. The production procedure is then run from the
project's root, with the table's path in place of TABLE::

   python3 -m corbit.procedure TABLE

It prints the code whose reading is nearest 1.200 V and exits with status 0.
It refuses a table with a missing, repeated or non-numeric reading, a reading
outside 0.9 to 1.5 V, readings that do not rise with the code, or a step
outside 3 to 13 mV, so that a dead part or a garbled frame never gets a code.
A refused table exits with status 1 and the reason on standard error. The
picked code is then blown into the fuses.

Results
-------

Unless a row says otherwise, the figures come from the whole sign-off run of
``bash .ci/run`` in a fresh clone on 2026-12-25 (``signoff run
signoff/corbit.toml``), read from its run folders with ``make plots``. In
that run every row simulated the drawn corbit_core as Magic extracted it,
with the other analog blocks as schematics and the logic as kit-cell
transistors. Each row below says whether its figure is from the extracted
core, the schematic or the model.

Corners are tt (1.80 V, 27 C), slow (ss, 1.62 V, −40 C, resistors and
capacitors high) and fast (ff, 1.98 V, 85 C, resistors and capacitors low).
Rows that name a temperature or a supply hold the process corner and move
that condition. Mismatch rows hold 30 fixed-seed samples at each corner.

Reference before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - VREF − 1.200 V at code 8, untrimmed, mean and σ of 30 (27 C, 1.80 V)
     -
     - +1.09 mV, σ 4.99 mV
     - +1.77 mV, σ 5.02 mV
     - +0.85 mV, σ 4.94 mV
     - extracted, trim search
   * - Untrimmed range at code 8
     -
     - −7.08 to +10.50 mV
     - −6.44 to +11.21 mV
     - −7.22 to +10.19 mV
     - extracted, trim search
   * - Codes picked (code: samples)
     -
     - 7: 10, 8: 14, 9: 6
     - 7: 10, 8: 16, 9: 4
     - 7: 9, 8: 15, 9: 6
     - extracted, trim search
   * - VREF − 1.200 V after trim, 27 C, VDD 1.62 to 1.98 V
     - ±10 mV
     - −4.45 to +3.79 mV
     - −3.93 to +3.70 mV
     - −4.65 to +4.38 mV
     - extracted, trim
   * - Temperature coefficient after trim, −40 to 85 C, box method, worst
     - ≤ 150 ppm/C
     - 103.5
     - 105.6
     - 100.0
     - extracted, trim
   * - Temperature coefficient after trim, median of 90 (three supplies)
     -
     - 70.8
     - 73.9
     - 66.3
     - extracted, trim
   * - Whole circuit trimmed through the tester port, run from the fuse code
     - ±10 mV
     - −0.59 mV (code 8)
     - +0.05 mV (code 8)
     - −0.77 mV (code 8)
     - extracted, system

The untrimmed spread is mostly mismatch. The kit's pnp_05v5 model has no
process corners, and R2 / R1 and the ladder are ratios of one resistor unit,
so the three corners centre within 1 mV of each other. The trim range of
codes 0 to 15 spans 120 mV, far more than the ±11 mV that the samples need.

.. image:: plots/untrimmed_vref.png
   :alt: Untrimmed VREF at code 8 and the codes picked, at each corner

.. image:: plots/trimmed_vref_temperature.png
   :alt: Trimmed VREF against temperature, 30 samples at tt, 1.80 V

At tt the trimmed curves bow down at both ends and fall by 6 to 15 mV from −40 to
85 C. The topology's zero-slope voltage is near 1.23 V, so
trimming to 1.200 V leaves a slope of about −0.1 mV/K. This is the design's
largest share of the temperature coefficient, and curvature correction is
later work.

Start-up, power-down and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Settling within 1 % from a 10 µs ramp to 1.62 V, worst of 30
     - ≤ 100 µs
     - 19.1 µs
     - 21.5 µs
     - 17.1 µs
     - extracted, startup
   * - Smaller of the bias and core branch currents after start-up, least of 30
     - ≥ 0.5 µA
     - 0.91 µA
     - 0.66 µA
     - 1.21 µA
     - extracted, startup
   * - Restart from PD falling, VDD steady, worst of 30
     - ≤ 100 µs
     - 11.5 µs
     - 13.3 µs
     - 9.5 µs
     - extracted, startup
   * - Supply current of the analog part in power-down, worst of 30, 1.62 V
     - ≤ 1 µA
     - 0.0031 µA
     - 0.0016 µA
     - 0.24 µA
     - extracted, startup
   * - VREF in power-down, worst of 30
     - ≤ 10 mV
     - below 0.002 mV
     - below 0.001 mV
     - 0.012 mV
     - extracted, startup
   * - Restart with the bias held at zero while the core conducts
     - ≤ 100 µs
     - 46.2 µs
     - 59.5 µs
     - 37.1 µs
     - extracted, held_bias
   * - Supply current, settled, with the logic
     - ≤ 60 µA
     - 21.1 µA
     -
     -
     - extracted, current
   * - Line regulation, VDD 1.62 to 1.98 V, worst of codes 0, 8 and 15
     - ≤ 5 mV/V
     - 2.22
     - 1.66
     - 2.87
     - extracted, line

.. image:: plots/startup.png
   :alt: Start-up on a 10 µs ramp to 1.62 V, power-down at 300 µs and restart at 350 µs

The start-up plot shows sample 1 of each corner: the supply ramps to 1.62 V
in 10 µs, PD is high from 300 to 350 µs, and the circuit restarts when PD
falls. The power-down current is largest at the fast corner, at ff and
85 C.

Trim ladder and test pin
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Smallest code step, at −40 and 85 C
     - ≥ 4 mV
     - 5.91 mV
     - 5.81 mV
     - 5.96 mV
     - extracted, steps
   * - Largest code step, at −40 and 85 C
     - ≤ 12 mV
     - 10.57 mV
     - 10.77 mV
     - 10.51 mV
     - extracted, steps
   * - Test pin against internal VREF, 10 pF behind 1 kΩ, 85 C
     - ≤ 0.5 mV
     -
     -
     - 0.000001 mV
     - extracted, testpin

Steps are monotonic at every corner. They are 5.8 to 6.8 mV at −40 C and
8.7 to 10.8 mV at 85 C, because the PTAT term grows with absolute
temperature and the resistors' own coefficient adds to it.

Loop, noise and output
~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Phase margin of the core loop, broken at the amplifier output
     - ≥ 45°
     - 81.2°
     - 81.6°
     - 80.7°
     - extracted, loop
   * - Output noise, 0.1 to 10 Hz, .noise estimate
     - ≤ 20 µV rms (stretch)
     - 60.1 µV rms, missed
     -
     -
     - extracted, noise
   * - Output noise density at 1 Hz
     -
     - 27.9 µV/√Hz
     -
     -
     - extracted, noise
   * - Output resistance of VREF at code 8
     -
     - 99.1 kΩ
     - 109.2 kΩ
     - 87.6 kΩ
     - extracted, output (``signoff sim signoff/corbit.toml output --corner C``)

.. list-table:: Noise contributors at tt, 0.1 to 10 Hz, referred to VREF
   :header-rows: 1

   * - Contributor
     - Closed loop (noise bench, extracted)
     - Model (block noise runs)
   * - D0, D1 and D2, base-current flicker
     - 53.3 µV
     - 53.5 µV (D0, D1) and 4.6 µV (D2)
   * - Amplifier input pair
     - 15.0 µV
     - 24.7 µV for the whole amplifier
   * - Amplifier's other devices and PM3
     - 19.3 µV
     -
   * - Mirrors PM0 to PM2
     - 12.9 µV
     - 11.0 µV (PM0, PM1) and 7.0 µV (PM2)
   * - Resistors
     - 0.4 µV
     - 0.4 µV (resistors) and 0.03 µV (switches)
   * - Total
     - 60.1 µV
     - 60.5 µV

.. image:: plots/noise_density.png
   :alt: Output noise density of VREF at tt

The noise is flicker noise throughout the band. Contributors add as powers,
so the diodes set the total.

Supply rejection and the fuse code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section are not from the CI run. Each comes from one run
of its bench, ``signoff sim signoff/corbit.toml BENCH --corner C`` with C = tt,
slow and fast, in which the drawn corbit_core was simulated as Magic extracted
it and the other blocks as schematics.

The psrr bench puts a small signal on VDD and reads it at VREF, with code 8,
the test mux open and VREF loaded by its 2 pF.

.. list-table::
   :header-rows: 1

   * - Supply rejection of VREF
     - tt
     - slow
     - fast
     - Source
   * - at 10 Hz
     - 58.6 dB
     - 54.3 dB
     - 60.9 dB
     - extracted, psrr
   * - at 1 kHz
     - 52.6 dB
     - 50.3 dB
     - 54.2 dB
     - extracted, psrr
   * - at 100 kHz
     - 18.2 dB
     - 18.1 dB
     - 18.6 dB
     - extracted, psrr
   * - at 1 MHz
     - 17.2 dB
     - 17.2 dB
     - 17.2 dB
     - extracted, psrr

Above the loop's unity-gain frequency, about 65 kHz, the rejection flattens at
17 to 18 dB, so supply noise in that range reaches VREF divided by only about 7.

The fuse code is static in the application. It is blown once after trim and
must not change while the part runs. The fuse_change bench shows why. It
powers the whole IP up with TEN low and the fuse pins at code 7, and at 40 µs
moves all four pins to code 8 at once, with 5 ns edges through 1 kΩ. VREF
leaves its level by about 0.1 V before it settles at the new one. At tt the
excursion is a dip below the new level, deepest 0.1 µs after the change.

.. list-table::
   :header-rows: 1

   * - Fuse code 7 to 8 while running
     - tt
     - slow
     - fast
     - Source
   * - Settled step from code 7 to code 8
     - 8.71 mV
     - 6.76 mV
     - 10.50 mV
     - extracted, fuse_change
   * - Largest excursion of VREF beyond its new level
     - 99.1 mV
     - 92.0 mV
     - 95.0 mV
     - extracted, fuse_change
   * - Time from the change until VREF stays within 1 % of its new level
     - 0.64 µs
     - 0.69 µs
     - 0.55 µs
     - extracted, fuse_change

Model
~~~~~

The model (``model/corbit_model.py``) writes VREF(code, T) from the equation
at the top of this sheet, with an offset term Vos · (K + 1/ln 8). Its
parameters come from block runs of the same die inside one command bench:
the diodes at forced currents and five temperatures, R1, R2 and the ladder
between forced nodes at every code, the mirrors with forced drains and the
amplifier's offset. It is compared with the transistors at the code that
the production procedure picked on them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Model against transistors, trimmed VREF at 27 C, 1.80 V, nominal die
     - ≤ 3 mV
     - 0.055 mV
     - 0.007 mV
     - 0.122 mV
     - model and extracted, model
   * - The same over 30 samples, largest
     -
     - 0.25 mV
     - 0.19 mV
     - 0.34 mV
     - model and extracted, model
   * - Fitted diode ratio exp(ΔVBE / VT), 30 samples
     - 7.7 to 8.8 (project's own)
     - 8.20 to 8.30
     - 8.20 to 8.29
     - 8.21 to 8.31
     - model, model
   * - PTAT gain K, nominal die
     -
     - 8.75
     -
     -
     - model
   * - Equivalent input offset, σ over 30 samples
     -
     - 0.46 mV
     -
     -
     - model

In this run the model picked the transistors' code on all 90 samples. With
``make yield``, run once on 2026-12-25, it drew 10,000 dice at tt from the
sigmas of the fitted parameters over 30 samples (seed 1), trimmed each with
the production procedure on its model readings, and judged it at 27 C and
1.80 V and over −40 to 85 C.

.. list-table:: Predicted yield, model, tt, 10,000 dice
   :header-rows: 1

   * - Figure
     - Result
   * - Trimmed yield, ±10 mV and ≤ 150 ppm/C
     - 100.00 % (no die refused by the procedure)
   * - Worst trimmed error
     - 4.43 mV
   * - Untrimmed at code 8
     - −0.71 mV mean, σ 4.75 mV, −19.5 to +18.4 mV
   * - Temperature coefficient, median and worst
     - 64.6 and 116.1 ppm/C
   * - Codes picked (code: dice)
     - 6: 29, 7: 1361, 8: 5980, 9: 2526, 10: 103, 11: 1

The model has no supply term, so its yield is judged at 1.80 V only, and the
dice are independent Gaussian draws around the nominal die.

Logic
~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Source
   * - Mismatches against the reference model, RTL and synthesised gates
     - 0
     - 0 (18,608 checks over 908 frames)
     - Icarus, logic
   * - Outputs unknown after reset
     - 0
     - 0 (384 checks)
     - Icarus, logic
   * - Worst setup slack, ss Liberty at −40 C and 1.60 V, 5 % derate, TCK 50 ns
     - ≥ 0 ns
     - +13.89 ns
     - OpenROAD, flow
   * - Worst hold slack, ff Liberty at −40 C and 1.95 V, 5 % derate
     - ≥ 0 ns
     - +0.21 ns
     - OpenROAD, flow
   * - Detailed-route violations
     - 0
     - 0
     - OpenROAD, flow
   * - Routed netlist in the logic bench and reset test
     - 0
     - 0 and 0
     - Icarus, flow
   * - Tester-port frames at transistor level, between frame ends
     - 0
     - 0 at tt, slow and fast
     - kit-cell transistors, ctrl_frame

The routed block holds 81 cells (16 flip-flops) on 57 by 57 µm.

Layout
~~~~~~

.. image:: corbit_core_layout.png
   :alt: Layout of corbit_core
   :width: 400

The drawn core is 144.10 by 180.74 µm, 26,045 µm², with no Magic or KLayout
DRC violation and an LVS match of 146 devices and 13 ports in netgen
(``signoff run signoff/corbit_core.toml`` of the same CI run). The other
blocks are not drawn yet.

Known limits
------------

The stretch noise goal of 20 µV rms from 0.1 to 10 Hz is missed by three
times. Most of the noise is the base-current flicker noise of the pnp_05v5
diodes, which the 1:8 ratio and the branch currents of the plan fix, and
which reaches VREF with the offset gain K + 1/ln 8, about 9.2.

The kit's pnp_05v5 model has no process corners, only mismatch. Every
corner of this sheet therefore holds the same diode, and the spread of VBE
from wafer to wafer is not covered by any row. The trim range leaves at
least 45 mV of room on each side of the samples to absorb it.

VREF is unbuffered, with an output resistance of about 100 kΩ (87.6 to
109.2 kΩ over the corners). A load draws its current through that
resistance: 1 GΩ of tester input costs about 0.1 mV, but a 10 MΩ meter on
VREF would read about 12 mV low. The test pin has the same source, so the
production tester must read TEST with an input resistance of 1 GΩ or more.
Any resistive load on VREF in the application needs a buffer, which is
later work.

Only corbit_core is drawn. The bias, start-up, trim ladder, test mux and
the logic are simulated as schematics (the logic as kit-cell transistors),
and the core is extracted with capacitance only.
