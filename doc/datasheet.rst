Corbit datasheet
================

Corbit is a 1.200 V bandgap reference for a SKY130 microcontroller, trimmed
once in production at 27 C and 1.80 V through a 4-bit code. A PTAT current,
set by the difference of two diode voltages (one pnp_05v5 against eight in
parallel) across R1, is mirrored into an output branch, where

    VREF = VBE2 + (R2 + Rladder(code) + Ron) · PM2 / PM1 · I1,  with  I1 = ΔVBE / R1 − Ic

The trim ladder sits at the diode end of the output branch, so the code
scales the PTAT term only and VREF can be trimmed without adding slope. Two
small branches in the core put the trimmed output's zero slope at 1.200 V
and take out most of its curvature. Rp drains a VBE-proportional current
from D0, and a third diode D3, fed by PM4 (half a branch) with Rs3 across it,
runs on a current that is affine in T. D3's voltage then bends against D0's
by a T ln T term, which Rc feeds into vb as the curvature current Ic. A
unity-gain buffer drives VREF onto a second pin, VREFBUF, for the MCU's ADC,
and is enabled by BUFEN. A three-wire tester port overrides the fuse code and
routes VREF, the diode voltage or VREFBUF to an analog test pin, and the
production procedure picks the code from readings of that pin.

::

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

The core loop is closed by a folded-cascode amplifier with an
nfet_01v8_lvt input pair, which holds D0's emitter (va) and the top of R1 (vb)
at the same voltage by driving the gates of the matched pfet mirrors PM0 to
PM2. PM3 and PM4 share those gates, PM3 for the start-up circuit's sense
current and PM4 for D3. A self-biased cascode bias feeds the amplifier. The
start-up circuit injects current into the bias and pulls the mirror gates
low until both the bias and the core currents are up, and then lets go.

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
     - high powers every block down, with the mirror gates at VDD, and VREF and VREFBUF at VSS
   * - BUFEN
     - in
     - high enables the buffer, low turns it off and pulls VREFBUF to VSS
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
   * - VREFBUF
     - out
     - VREF through the buffer, for an ADC's 10 pF pin and 2 pF sampling capacitor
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
     - 01 routes VREF to TEST, 10 routes the diode voltage vbe, 11 routes VREFBUF, 00 leaves TEST open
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

The tester reads TEST no sooner than 16.7 µs after a frame's 7th edge, as
the system bench does. A frame that changes the code throws VREF, most at
the step from code 7 to 8, and the first frame charges the tester's 10 pF
from VREF's 100 kΩ. At slow TEST settled within 10 µV in up to 16.3 µs
after that edge (system runs of commit 48b4997, schematic core, before the
curvature correction and the buffer: design notes, "System bench").

To trim a part, the tester shifts one frame for each code with sel 01 and
override set, reads TEST after that wait, and writes the 16 readings to a
table of ``code,volts`` lines. The production procedure is then run from the
project's root, with the table's path in place of TABLE::

   python3 -m corbit.procedure TABLE

It prints the code whose reading is nearest 1.200 V and exits with status 0.
It refuses a table with a missing, repeated or non-numeric reading, a reading
outside 0.9 to 1.5 V, readings that do not rise with the code, or a step
outside 3 to 13 mV, so that a dead part or a garbled frame never gets a code.
A refused table exits with status 1 and the reason on standard error. The
picked code is then blown into the fuses.

With the fuses blown, the tester holds BUFEN high, shifts one frame with sel
11 and override clear, and reads TEST again after the same wait. The
procedure takes that reading with the same table::

   python3 -m corbit.procedure TABLE --vrefbuf VOLTS

It prints the code on the first line and, on the second, the buffer's offset
in mV as the VREFBUF reading less the table's reading at that code. The two
readings go through mux legs of the same size, so most of the test pin's own
error cancels. For example, a table that reads 1.2031 V at code 9 with a
VREFBUF reading of 1.2024 V gives code 9 and -0.700 mV. A VREFBUF reading
outside 0.9 to 1.5 V is refused, because the buffer is then off or dead.

Results
-------

The figures come from the runs below, all made on 2026-12-25 on the design
of commit ce1912d, which holds the curvature-corrected core, except those of
the section "Buffered output", which come from the buffer runs. The buffer
was added after commit ce1912d. It leaves VREF's own figures as they were,
but the supply current of the whole IP with the buffer enabled is 55.4 µA at
tt (buffer runs), where the sections below give 26.4 µA without it. Each row names
its run and says whether the core was simulated from its schematic or as
Magic extracted it from the drawn layout. The other analog blocks are schematics
in every run, and the logic is simulated as kit-cell transistors.

.. list-table::
   :header-rows: 1

   * - Run
     - What was run
   * - CI run
     - ``bash .ci/run`` in a fresh clone, which runs the whole ``signoff run
       signoff/corbit.toml`` and ``signoff run signoff/corbit_core.toml``.
       Every row simulated the extracted corbit_core (signoff labels such
       rows "met on the schematic", because the other blocks are
       schematics). It took 1,452 s on 8 cores and ended SIGNOFF OPEN on
       signoff/corbit.toml, with only tc_corrected open and on the pending
       list, and SIGNOFF PASS on signoff/corbit_core.toml. The stretch
       noise row is missed there too, and gates nothing. The plots and most
       tables are read from its folders with ``make plots RUN=RUN_FOLDER``.
   * - Schematic run
     - ``signoff sim signoff/corbit.toml trim startup held_bias line steps
       testpin current noise loop model --corner tt,slow,fast
       --schematic``, the row benches with the schematic core, outside CI.
   * - Nominal runs
     - ``signoff sim signoff/corbit.toml trim --corner C --samples 0`` for
       C = tt, slow and fast, extracted, and the same with ``--schematic``.
   * - Supply runs
     - ``signoff sim signoff/corbit.toml psrr --corner C -j 2`` and the same
       for fuse_change, C = tt, slow and fast, extracted.
   * - Buffer runs
     - ``signoff sim signoff/corbit.toml BENCH --corner tt,slow,fast
       --samples 0`` for each buffer bench, ``buffer_offset --corner
       tt,slow,fast`` and ``startup --corner slow`` over 30 samples, and
       ``current trim --corner tt --samples 0``, on commit 5566f0f,
       extracted, with the buffer as a schematic. The section "Buffered
       output" is made from them.
   * - Yield run
     - ``make yield YIELD_RUNS="--model RUN_FOLDER --trim RUN_FOLDER"``, with
       RUN_FOLDER the CI run's folder of signoff/corbit.toml. It takes the
       model and trim benches' samples from the CI run and runs the model
       bench on the nominal die at tt itself, extracted.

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
     - −0.63 mV, σ 3.36 mV
     - +0.38 mV, σ 3.40 mV
     - −1.21 mV, σ 3.32 mV
     - CI run, extracted, trim search
   * - Untrimmed range at code 8
     -
     - −7.04 to +7.00 mV
     - −6.13 to +8.00 mV
     - −7.60 to +6.42 mV
     - CI run, extracted, trim search
   * - Codes picked (code: samples)
     -
     - 7: 3, 8: 23, 9: 4
     - 7: 4, 8: 22, 9: 4
     - 7: 2, 8: 22, 9: 6
     - CI run, extracted, trim search
   * - VREF − 1.200 V after trim, 27 C, VDD 1.62 to 1.98 V
     - ±10 mV
     - −4.25 to +3.50 mV
     - −4.23 to +4.27 mV
     - −4.52 to +3.97 mV
     - CI run, extracted, trim
   * - Temperature coefficient after trim, −40 to 85 C, box method, worst of
       30 dice at 1.62 to 1.98 V (tc_trimmed)
     - ≤ 150 ppm/C
     - 35.0
     - 41.9
     - 36.4
     - CI run, extracted, trim
   * - The same, against the project's own limit (tc_corrected)
     - ≤ 40 ppm/C
     - 35.0
     - **41.9, missed** (2 of 30 dice)
     - 36.4
     - CI run, extracted, trim
   * - The same, median of the 30 dice, each at its worst supply
     -
     - 10.9
     - 11.6
     - 13.7
     - CI run, extracted, trim
   * - The same, nominal die (code 8 at every corner), 1.62 to 1.98 V
     -
     - 3.5 to 4.6
     - 10.1 to 11.8
     - 7.1 to 8.3
     - nominal runs, extracted and schematic alike within 0.01 ppm/C
   * - Worst and median of 30 dice with the schematic core
     - ≤ 150 and ≤ 40 ppm/C
     - 26.4 and 9.5
     - 33.7 and 14.5
     - 32.9 and 12.7
     - schematic run, trim
   * - Whole circuit trimmed through the tester port, run from the fuse code
     - ±10 mV
     - −0.32 mV (code 8)
     - +0.70 mV (code 8)
     - −0.91 mV (code 8)
     - CI run, extracted, system

The untrimmed spread is mostly mismatch. The kit's pnp_05v5 model has no
process corners, R2 / R1 and the ladder are ratios of one resistor unit, and
Rp, Rs3 and Rc are the same res_high_po, so the three corners centre within
1.6 mV of each other. Codes 0 to 15 span 116 to 120 mV in every search, far more than the
−7.6 to +8.0 mV that the samples need.

The project's own limit of 40 ppm/C on the worst of 30 dice at every corner
is missed at slow in the CI run. Two of the 30 dice, samples 16 and 3, read
41.9 and 41.4 ppm/C at 1.62 V (40.8 and 40.1 ppm/C at 1.80 V), and the same
two are the worst at tt. The dice spread wider than the design's budget,
because the kit ties each PNP's XTI to its IS mismatch and the mirrors'
threshold mismatch tilts VREF as gm/ID moves with temperature. The analysis
and the three attempts at it are in the design notes, section "Curvature
correction". The row stands on the pending list, and the specification's
150 ppm/C holds on every die with a margin of 3.6 times. The schematic run
reads 33.7 ppm/C at worst at slow, and the design notes show the worst die
landing on either side of 40 with other seeds.

.. image:: plots/untrimmed_vref.png
   :alt: Untrimmed VREF at code 8 and the codes picked, at each corner

.. image:: plots/trimmed_vref_temperature.png
   :alt: Trimmed VREF against temperature, 30 samples at tt, 1.80 V

At tt the nominal die stays within 0.55 mV from −40 to 85 C (nominal runs).
The trimmed samples are nearly straight lines, with end-to-end slopes of −41
to +26 µV/K at tt and a box of 0.7 to 5.1 mV. What is left is each die's own
tilt, from its mismatch and from the trim residue of up to half a step, which
tilts VREF because the code scales the PTAT term.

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
     - 19.4 µs
     - 22.6 µs
     - 22.4 µs
     - CI run, extracted, startup
   * - Smaller of the bias and core branch currents after start-up, least of 30
     - ≥ 0.5 µA
     - 0.91 µA
     - 0.66 µA
     - 1.21 µA
     - CI run, extracted, startup
   * - Restart from PD falling, VDD steady, worst of 30
     - ≤ 100 µs
     - 9.9 µs
     - 10.9 µs
     - 9.5 µs
     - CI run, extracted, startup
   * - Supply current of the analog part in power-down, worst of 30, 1.62 V
     - ≤ 1 µA
     - 0.0025 µA
     - 0.0013 µA
     - 0.25 µA
     - CI run, extracted, startup
   * - VREF in power-down, worst of 30
     - ≤ 10 mV
     - 0.0003 mV
     - 0.0001 mV
     - 0.014 mV
     - CI run, extracted, startup
   * - Restart with the bias held at zero while the core conducts, worst of
       the ramp hold and the power-down hold
     - ≤ 100 µs
     - 52.6 µs
     - 67.0 µs
     - 42.8 µs
     - CI run, extracted, held_bias
   * - Supply current, settled, with the logic
     - ≤ 60 µA
     - 26.4 µA
     -
     -
     - CI run, extracted, current
   * - The same at each corner's own supply and temperature
     -
     - 26.4 µA
     - 18.5 µA
     - 36.9 µA
     - schematic run, current
   * - Line regulation, VDD 1.62 to 1.98 V, worst of codes 0, 8 and 15
     - ≤ 5 mV/V
     - 2.18
     - 1.59
     - 2.98
     - CI run, extracted, line

.. image:: plots/startup.png
   :alt: Start-up on a 10 µs ramp to 1.62 V, power-down at 300 µs and restart at 350 µs

The start-up plot shows sample 1 of each corner. The supply ramps to 1.62 V
in 10 µs, PD is high from 300 to 350 µs, and the circuit restarts when PD
falls. The power-down current is largest at the fast corner, at ff and
85 C. The supply current includes PM4's half branch, the amplifier's pair at
1 µA a side and the bias block's vbp line at three units, which came with
the curvature correction (design notes, section "Curvature correction").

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
   * - Smallest code step, at −40 and 85 C, 30 samples
     - ≥ 4 mV
     - 5.87 mV
     - 5.82 mV
     - 5.88 mV
     - CI run, extracted, steps
   * - Largest code step, at −40 and 85 C, 30 samples
     - ≤ 12 mV
     - 10.46 mV
     - 10.54 mV
     - 10.45 mV
     - CI run, extracted, steps
   * - Test pin against VREF with the mux open, 10 pF behind 1 kΩ, 85 C
     - ≤ 0.5 mV
     -
     -
     - 0.0077 mV
     - CI run, extracted, testpin

Steps are monotonic at every corner. They are 5.8 to 6.7 mV at −40 C and
9.0 to 10.5 mV at 85 C, because the PTAT term grows with absolute
temperature and the resistors' own coefficient adds to it. The testpin
bench reads VREF with sel 00 and TEST with sel 01 at the same code, so the
mux's own load on VREF counts.

Loop and noise
~~~~~~~~~~~~~~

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
     - 64.8° at 104 kHz
     - 64.1° at 89 kHz
     - 63.7° at 125 kHz
     - CI run, extracted, loop
   * - Output noise, 0.1 to 10 Hz, .noise estimate
     - ≤ 20 µV rms (stretch)
     - 65.0 µV rms, missed
     -
     -
     - CI run, extracted, noise
   * - Output noise density at 1 Hz
     -
     - 30.2 µV/√Hz
     -
     -
     - CI run, extracted, noise

.. list-table:: Noise contributors at tt, 0.1 to 10 Hz, referred to VREF
   :header-rows: 1

   * - Contributor
     - Closed loop (CI run, extracted, noise)
     - Model of the nominal die (yield run, extracted, model)
   * - Diodes, base-current flicker
     - 62.1 µV
     - 61.4 µV (D0, D1 and D3) and 4.6 µV (D2)
   * - Amplifier input pair
     - 7.1 µV
     - 12.8 µV for the whole amplifier
   * - Amplifier's other devices, PM3 and PM4
     - 10.8 µV
     -
   * - Mirrors PM0 to PM2
     - 13.7 µV
     - 11.7 µV (MOS at va and vb, PM0, PM1 and PM4 among them) and 7.0 µV (PM2)
   * - Resistors
     - 0.4 µV
     - 0.4 µV (R1, Rp, Rs3 and Rc) and 0.1 µV (R2 and the ladder)
   * - Other blocks
     - 0.01 µV
     - 0.01 µV (ladder and mux switches)
   * - Total
     - 65.0 µV
     - 64.3 µV

.. image:: plots/noise_density.png
   :alt: Output noise density of VREF at tt

The noise is flicker noise throughout the band. Contributors add as powers,
so the diodes set the total. The model's shares are read with the mirror
gates held, at the amplifier's inputs (va and vb) or at VREF, and referred
to VREF through the model's gains.

Supply rejection and the fuse code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of this section are from the supply runs, which are not part of
CI. The psrr bench puts a small signal on VDD and reads it at VREF, with
code 8, the test mux open and VREF loaded by its 2 pF.

.. list-table::
   :header-rows: 1

   * - Supply rejection of VREF
     - tt
     - slow
     - fast
     - Source
   * - at 10 Hz
     - 57.7 dB
     - 53.8 dB
     - 59.8 dB
     - supply runs, extracted, psrr
   * - at 1 kHz
     - 55.0 dB
     - 52.2 dB
     - 56.8 dB
     - supply runs, extracted, psrr
   * - at 100 kHz
     - 20.9 dB
     - 20.4 dB
     - 21.6 dB
     - supply runs, extracted, psrr
   * - at 1 MHz
     - 14.1 dB
     - 15.2 dB
     - 13.2 dB
     - supply runs, extracted, psrr

Above the loop's unity-gain frequency, 89 to 125 kHz, the rejection keeps
falling, to 13 to 15 dB at 1 MHz, so supply noise in that range reaches
VREF divided by only about 5.

The fuse code is static in the application. It is blown once after trim and
must not change while the part runs. The fuse_change bench shows why. It
powers the whole IP up with TEN low and the fuse pins at code 7, and at 40 µs
moves all four pins to code 8 at once, with 5 ns edges through 1 kΩ. VREF
dips below its new level by up to 0.2 V before it settles. The dip is
deepest 0.15 to 0.19 µs after the change at every corner, as read from a
copy of each run's deck with a minimum and a maximum measurement added.

.. list-table::
   :header-rows: 1

   * - Fuse code 7 to 8 while running
     - tt
     - slow
     - fast
     - Source
   * - Settled step from code 7 to code 8
     - 8.25 mV
     - 6.37 mV
     - 10.01 mV
     - supply runs, extracted, fuse_change
   * - Largest excursion of VREF beyond its new level
     - 174 mV
     - 202 mV
     - 162 mV
     - supply runs, extracted, fuse_change
   * - Time from the change until VREF stays within 1 % of its new level
     - 0.91 µs
     - 1.07 µs
     - 0.77 µs
     - supply runs, extracted, fuse_change

Buffered output
~~~~~~~~~~~~~~~

VREFBUF is VREF through a unity-gain buffer, for the MCU's ADC. VREF itself
is a node of about 100 kΩ, and a switched-capacitor ADC's sample would pull
it down by more than 100 mV. The buffer is a folded cascode with an
nfet_01v8_lvt pair driving an lvt pfet common-source output with a 10 µA
sink. Its compensation capacitor (6 pF) runs from VREFBUF into the fold node,
so the output gate stays referred to VDD, and a matched capacitor from VDD
into the nfet cascode's source cancels the supply current that the first one
injects. It draws about 29 µA from VDD at tt, and the whole IP 55.4 µA with
it enabled. BUFEN low, or PD high, turns it off and pulls VREFBUF to VSS.
The buffer is simulated as a schematic, and the core extracted.

The figures below are from the buffer runs (``signoff sim
signoff/corbit.toml BENCH --corner tt,slow,fast --samples 0`` for each
bench, and with its 30 samples for buffer_offset and startup, on commit
5566f0f, extracted core). The sampling load is 10 pF on the pin and a 2 pF
capacitor, cleared to 0 V and connected for 100 ns every 1 µs through 1 kΩ,
with ideal switches.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - VREFBUF − VREF, 30 samples
     - ±1 mV
     - −0.90 to +0.71 mV
     - **−1.04** to +0.71 mV
     - −0.81 to +0.71 mV
     - buffer_offset
   * - Change with 0 to 100 µA sourced
     - ≤ 1 mV
     - 0.07 mV
     - 0.09 mV
     - 0.07 mV
     - buffer_dc
   * - Back within 0.3 mV after the switch opens
     - ≤ 900 ns
     - 706 ns
     - 803 ns
     - 841 ns
     - buffer_sampling
   * - Droop during a sample
     -
     - 148 mV
     - 147 mV
     - 148 mV
     - buffer_sampling
   * - Phase margin at 5 pF, 0 and 100 µA
     - ≥ 45°
     - 50.6°
     - 56.8°
     - 51.8°
     - buffer_loop
   * - Phase margin at 20 pF, 0 and 100 µA
     - ≥ 45°
     - 52.3°
     - 54.5°
     - 45.9°
     - buffer_loop
   * - Unity-gain frequency at 5 pF
     -
     - 1.20 MHz
     - 0.93 MHz
     - 1.51 MHz
     - buffer_loop
   * - Start-up from the 10 µs ramp to 1.62 V, within 1 %, 30 samples
     - ≤ 100 µs
     -
     - 22.8 µs
     -
     - startup
   * - Restart from PD, within 1 %, 30 samples
     - ≤ 100 µs
     -
     - 11.1 µs
     -
     - startup
   * - BUFEN rising from the buffer's DC state, within 0.3 mV
     - ≤ 10 µs
     - 5.8 µs
     - 9.0 µs
     - 6.3 µs
     - buffer_enable
   * - Buffer current, enabled
     - ≤ 30 µA at tt
     - 29.0 µA
     - 21.0 µA
     - 39.1 µA
     - buffer_enable
   * - Buffer current, BUFEN low
     - ≤ 10 nA at tt, ≤ 1 µA at fast
     - 0.28 nA
     - 0.02 nA
     - 63 nA
     - buffer_enable
   * - PSRR of VREFBUF at 1 kHz, against VREF's
     - within 3 dB
     - 54.6 dB (−0.34 dB)
     - 51.7 dB (−0.45 dB)
     - 56.4 dB (−0.33 dB)
     - buffer_psrr
   * - PSRR of VREFBUF at 100 kHz, against VREF's
     - within 3 dB
     - 20.8 dB (−0.02 dB)
     - 20.3 dB (−0.05 dB)
     - 21.6 dB (0.00 dB)
     - buffer_psrr
   * - Noise of VREFBUF, 10 Hz to 1 MHz, against VREF's
     - ≤ 1.1 times
     - 335 µV, 1.055
     - 289 µV, 1.078
     - 371 µV, 1.040
     - buffer_noise

The start-up rows run at 1.62 V at every corner, and the table gives the
slow corner's run, the only one made in the buffer runs. The current rows
are limited at tt and fast only, and the other corners are shown for
information. One die of 30 at slow reads −1.04 mV against VREF, so the
offset row stands on the pending list. The largest share of the spread is
the lvt fold sources' threshold mismatch (design notes, "Buffered output").
The tester reads the offset of each part through TEST with sel 11 after the
trim, as the tester protocol describes.

.. image:: plots/buffer_sampling.png

Each sample droops VREFBUF by about 148 mV, and the buffer brings it back
within 0.3 mV in 0.71 to 0.84 µs, before the next sample. The kick also
reaches VREF through the pair's gate capacitance, by −32 to −35 mV and +16
to +28 mV (read from the same tables), and VREF's recovery through its
100 kΩ sets the tail of the curve.

Enabling the buffer disturbs VREF. When BUFEN rises, the input pair's gate
charge changes, and that charge passes through VREF's 100 kΩ. VREF moves by
up to −121 mV at tt, +82 mV at slow and −129 mV at fast, for a few µs, read
from the buffer_enable tables of the CI run of commit 2db6e8c (extracted
core). These figures and the enable row above start from the off buffer's
DC state, the operating point of the buffer_enable bench. With BUFEN raised
soon after power-up (for example 90 µs after a 10 µs ramp), the off
buffer's nodes have not reached that state, VREF moves upward rather than
downward, and VREFBUF misses the 10 µs at slow (the buffer_enable deck run
outside CI with the supply ramped from 0 V in 10 µs and BUFEN raised at
100 µs, nominal die, extracted core). A system that uses VREF directly
should set BUFEN before it reads VREF, or leave it high.

Model
~~~~~

The model (``model/corbit_model.py``) writes VREF(code, T) as the circuit
does. PM2 mirrors PM1's current I1 into the output branch, so VREF =
VBE2(PM2/PM1 · I1) + (R2 + Rladder + Ron) · PM2/PM1 · I1. The loop sets I1:
the amplifier holds vb at va plus its offset, with these loads on its inputs.

.. list-table::
   :header-rows: 1

   * - Node
     - Equation
   * - va
     - va = VBE0(PM0/PM1 · I1 − va/Rp)
   * - vd3
     - vd3 = VBE3(PM4/PM1 · I1 − vd3/Rs3 − Ic), with Ic = (vd3 − vb)/Rc
   * - vb
     - vb = va + Vamp = VBE1(I1 + Ic) + R1 · (I1 + Ic)

Rp takes a VBE-proportional share of D0's current, which puts the zero
slope at 1.200 V. D3 runs on what Rs3 leaves of PM4's current, which is
affine in T, so VBE3 − VBE0 carries a T ln T part, and Rc feeds it into vb as
the curvature current Ic. On the nominal die at tt and 27 C (yield run,
extracted), Rp takes 0.82 µA, D3 carries 1.23 µA and Ic is −271 nA (it flows
from vb into vd3).

Every parameter comes from block runs of the same die inside one command
bench. The diodes are swept at forced currents and five temperatures, with
most of Rp, Rs3 and Rc cancelled by conductances and the rest taken out with
their fitted values. R1, R2, Rp, Rs3, Rc and the ladder at every code are
read between forced nodes. The mirrors PM0, PM2 and PM4 against PM1 are read
with forced drains, and the amplifier's offset with its inputs forced. The
model is compared with the transistors at the code that the production
procedure picked on them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - slow
     - fast
     - Source
   * - Model against transistors, trimmed VREF at 27 C, 1.80 V, worst of 30 samples
     - ≤ 3 mV
     - 0.113 mV
     - 0.190 mV
     - 0.080 mV
     - CI run, model and extracted, model
   * - The same, median of 30 samples
     -
     - 0.047 mV
     - 0.122 mV
     - 0.036 mV
     - CI run, model and extracted, model
   * - The same on the nominal die
     -
     - 0.048 mV
     -
     -
     - yield run, model and extracted, model
   * - Fitted diode ratio exp(ΔVBE / VT), 30 samples
     - 7.7 to 8.8 (project's own)
     - 8.21 to 8.30
     - 8.21 to 8.29
     - 8.21 to 8.31
     - CI run, model
   * - Curvature current Ic at 27 C, 30 samples
     -
     - −277 to −267 nA
     - −255 to −247 nA
     - −309 to −298 nA
     - CI run, model
   * - PTAT gain K, nominal die
     -
     - 8.81
     -
     -
     - yield run, model
   * - Equivalent input offset, σ over 30 samples
     -
     - 0.22 mV
     - 0.23 mV
     - 0.22 mV
     - CI run, model

The model picked the transistors' code on 89 of the 90 samples. On the
other (fast, sample 9) it picked code 8 where the transistors picked 7, and
the agreement row is judged at the transistors' code. With seven D1 (the
planted fault fault_circuit_model, applied to a copy of the project in the
CI run) the fitted diode ratio read 7.17 to 7.25 on all 90 samples, outside
the row's window, while the model still agreed within 0.25 mV.

Trim headroom and TC spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The yield run draws 10,000 dice at tt around the nominal die and trims
each with the production procedure on its model readings. The dice come
from the joint covariance of eleven fitted parameters over the 30 samples
of the model bench at tt (VBE2, ΔVBE and VBE3, R2, the ladder unit, Rp, Rs3
and Rc against R1, PM2/PM1, PM4/PM1 and Vos), so that parameters which
share a device keep their correlation. R2, the ladder unit, Rp and Rs3 all
share R1, for example, and correlate by 0.4 to 0.7. We do not take the 30
samples' σ as exact. Every σ is raised to its 95 % one-sided upper
confidence bound, s · √(29 / χ²₀.₀₅,₂₉), which is 1.28 times the sample's σ.

A die's trimmed error is capped at half a step at the trim point, so the
±10 mV row cannot show a loss of yield there. What can fail is the trim
range, so the headroom is given in σ at each end. At the low end code 15
must still reach 1.200 V, and at the high end code 0 must. The TC tail is
given against the specification's 150 ppm/C and the project's 40 ppm/C.

.. list-table:: Trim headroom and TC spread, yield run, model, tt, 10,000 dice (seed 1)
   :header-rows: 1

   * - Figure
     - Result
   * - Headroom of code 15 (VREF too low), model dice
     - 11.8 σ
   * - Headroom of code 0 (VREF too high), model dice
     - 17.4 σ
   * - The same from the 30 transistor searches of the CI run, σ at its bound
     - 11.4 σ and 17.1 σ
   * - Dice refused by the procedure
     - 0
   * - TC at 1.80 V, median and worst
     - 8.0 and 40.4 ppm/C
   * - Dice over 150 ppm/C
     - 0 of 10,000
   * - Dice over 40 ppm/C
     - 1 of 10,000
   * - Untrimmed at code 8
     - −0.13 mV mean, σ 4.20 mV over the model dice
   * - Codes picked (code: dice)
     - 6: 14, 7: 1526, 8: 6583, 9: 1844, 10: 33

The model has no supply term, so it judges each die at 1.80 V only, and it
covers mismatch at tt and no process spread. Its tail of 1 in 10,000 over
40 ppm/C at tt is in line with the transistors, whose worst of 30 at tt is
35.0 ppm/C, but it says nothing of the slow corner, where the CI run missed
the row.

The same script prints the model's TC beside the trim bench's for every
sample of the CI run, both at the picked code and 1.80 V. The two differ by
1.1 to 2.1 ppm/C at tt, above on some dice and below on others, and by at
most 2.2 ppm/C over all 90 samples (the trim bench's TC at 1.80 V and tt
spans 4.7 to 33.9 ppm/C).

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
     - CI run, Icarus, logic
   * - Outputs unknown after reset
     - 0
     - 0 (384 checks)
     - CI run, Icarus, logic
   * - Worst setup slack, 5 % derate, TCK 50 ns, ss Liberty at −40 C and
       1.60 V, and ff Liberty at −40 C and 1.95 V
     - ≥ 0 ns
     - +13.89 ns at ss, +14.68 ns at ff
     - CI run, OpenROAD, flow
   * - Worst hold slack, 5 % derate, the same two Liberty corners
     - ≥ 0 ns
     - +0.72 ns at ss, +0.21 ns at ff
     - CI run, OpenROAD, flow
   * - Detailed-route violations
     - 0
     - 0
     - CI run, OpenROAD, flow
   * - Routed netlist in the logic bench and reset test
     - 0
     - 0 and 0
     - CI run, Icarus, flow
   * - Tester-port frames at transistor level, between frame ends
     - 0
     - 0 at tt, slow and fast
     - CI run, kit-cell transistors, ctrl_frame

The setup and hold rows take the worse of the two corners. The routed block
holds 81 cells (16 flip-flops) on 57 by 57 µm.

Layout
~~~~~~

.. image:: corbit_core_layout.png
   :alt: Layout of corbit_core
   :width: 400

The drawn core is 153.42 by 259.14 µm, 39,758 µm² against the project's
goal of 40,000 µm², with no violation in Magic's DRC or the kit's KLayout
deck and an LVS match of 185 devices and 13 ports in netgen (``signoff run
signoff/corbit_core.toml`` of the CI run). Neither deck checks the implants'
enclosure of diffusion and tap (nsd.5a and psd.5a, 0.125 µm); the layout
script's own check, run on every build of the GDS, finds it met at all 196
diffusion and tap shapes, or a butted junction (drawn GDS, CI run of commit
e2e244b). Magic extracts 6,249 fF of wiring
capacitance, and the core's own loop row gives 64.8°, 64.1° and 63.7° at tt,
slow and fast without mismatch. The other blocks are not drawn yet.

Known limits
------------

The project's 40 ppm/C on the trimmed TC of the worst of 30 dice is missed at
slow in the CI run (41.9 ppm/C, 2 of 30 dice), as given under "Reference
before and after trim". The specification's 150 ppm/C holds on every die.

The stretch noise goal of 20 µV rms from 0.1 to 10 Hz is missed by more than
three times. Most of the noise is the base-current flicker noise of the
pnp_05v5 diodes, which the 1:8 ratio and the branch currents fix, and which
reaches VREF with the offset gain K + 1/ln 8, about 9.3.

The kit's pnp_05v5 model has no process corners, only mismatch. Every
corner of this sheet therefore holds the same diode, and the spread of VBE
from wafer to wafer is not covered by any row. The trim range leaves at
least 46 mV of room on each side of the samples to absorb it (CI run, code 0
at most 1.144 V and code 15 at least 1.247 V).

VREF itself is unbuffered. Its source resistance is that of the output
branch, R2, the ladder and its switches (96.9 kΩ at code 8 on the nominal die
at tt, from the model bench's fit in the yield run) in series with D2 (about
5 kΩ at 4.9 µA), so about 100 kΩ. A load on VREF draws its current through
that resistance. 1 GΩ of tester input costs about 0.1 mV, but a 10 MΩ meter
on VREF would read about 12 mV low. The test pin has the same source, so the
production tester must read TEST with an input resistance of 1 GΩ or more.
A load in the application belongs on VREFBUF.

The buffer's offset row is missed at slow by one die of 30 (−1.04 mV
against ±1 mV). Enabling the buffer from its DC state moves VREF by up to
129 mV for a few µs (CI run of commit 2db6e8c, extracted). With BUFEN raised
soon after power-up, VREF moves upward instead, and VREFBUF misses the
10 µs at slow (buffer_enable deck with a supply ramp, outside CI, extracted
core), as given under "Buffered output".

Only corbit_core is drawn. The bias, start-up, trim ladder, test mux, buffer
and the logic are simulated as schematics (the logic as kit-cell transistors),
and the core is extracted with capacitance only.
