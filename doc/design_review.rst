Design review
=============

The plan was reviewed before any circuit was drawn, by reading the
specification, the plan and the kit's model files and by hand calculation.
A second reading of the plan later added two cases on start-up and power-down.
Nothing in either review was simulated. Each finding below holds a failing
case, and each was fixed in the plan and then in the circuit. The last column
names the bench or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Trim switches at ss, −40 C, 1.62 V. The ladder nodes sit near 0.9 V,
       where body effect leaves both halves of a standard-threshold
       transmission gate off. The LSB step collapses and VREF moves with VDD.
     - high
     - lvt switches in wells tied to the segment nodes, the nfet in an
       isolated p-well, sized for Ron ≤ 0.15 Ru at ss, −40 C, 1.62 V. The
       test mux legs get the same check.
     - steps bench at the slow corner (run first), line bench, trim_switches
       and testmux_switches block benches
   * - 2
     - Trimmed temperature coefficient on the worst of 90 samples. The first
       budget had no margin, used the wrong offset gain and left out the trim
       residue and the threshold mismatch of the mirrors.
     - high
     - One equivalent-offset budget of σ ≤ 0.5 mV for the amplifier, its fold
       sources and PM0 to PM2, stacked with the trim residue at 3.25σ.
     - tc_trimmed over 30 samples at each corner. The model bench, which will
       prints the equivalent offset of every sample (vos_mv, σ 0.46 mV at
       tt over 30 samples in ``signoff sim signoff/corbit.toml model
       --corner tt``).
   * - 3
     - With VBE of 0.716 V at 5 µA and 27 C, R2 sized from the hand value of
       K puts the typical die at code 6 with 49 mV of downward range.
     - medium
     - R2 sized from a VBE run of the diode, so that code 8 gives 1.200 V at
       tt.
     - trim and system benches, which print the picked code
   * - 4
     - With codes 7 and 8 straddling 1.200 V, a small model error flips the
       model's own pick and costs a whole step against the 3 mV agreement row.
     - medium
     - The model is compared at the code that the procedure picked on the
       transistors, and prints its own pick beside it.
     - model bench, which prints ``code`` and ``model_code`` side by side
       (model_agreement)
   * - 5
     - Start-up at ss, −40 C and at power-down release. The mirrors conduct
       near 1.2 V of VDD while the self-biased bias needs about 1.45 V. If
       injection stops on core current alone, the bias can stay at zero and
       VREF freezes unregulated.
     - high
     - Injection stops only when both the bias and the core currents pass
       their thresholds. startup_alive judges the smaller branch current at
       the end of the run.
     - startup bench over 30 samples at each corner, held_bias bench
   * - 6
     - Base-current flicker noise of the pnp_05v5 diodes alone gives about
       45 µV rms from 0.1 to 10 Hz at VREF, against the 20 µV stretch goal.
     - medium (stretch)
     - None in the circuit, because the 1:8 diode ratio is the
       specification's. The noise bench prints each contributor.
     - noise bench
   * - 7
     - CPU time. Start-up runs carrying the logic at transistor level would
       take most of the 30-minute CI budget.
     - medium
     - Start-up runs use corbit_analog with the code pins following VDD
       through 1 kΩ. The logic's power-up is shown by the system bench.
     - CI wall time printed by .ci/run
   * - 8
     - Mirrors in strong inversion at ss, −40 C, 1.62 V put pgate near 0.17 V,
       below the floor of the folded-cascode output.
     - high
     - PM0 to PM2 in moderate inversion (W/L = 300/6), matched by area, so
       that pgate stays above 0.3 V.
     - loop and line benches at the slow corner
   * - S1
     - corbit_startup had no input that reports the bias current. On a slow
       ramp the core current could pass its threshold before the bias
       latched, injection would stop, and the amplifier would stay dead with
       VREF near VDD.
     - high
     - corbit_bias has a ``bsense`` port carrying a mirrored copy of its
       current. The injector releases only when both ``bsense`` and
       ``isense`` pass.
     - held_bias bench with rows held_bias_inject and held_bias_release at
       each corner, startup bench
   * - S2
     - No bench raised PD, so a wrong power-down gate or a bias that cannot
       wake without supply-ramp coupling would pass every row.
     - high
     - A PD pulse is appended to every start-up run.
     - startup bench with rows powerdown_current, powerdown_vref and
       restart_settle, 30 samples at each corner

The held_bias bench holds the bias off with a pfet from VDD onto the
injection node while the core conducts, once on the supply ramp (hold to
60 µs) and once across a power-down release (hold from 140 to 260 µs, with
PD high from 150 to 200 µs). It checks that the injector stays on for the
whole hold and that VREF settles within 100 µs of the bias being let go.

Review of the first cut
-----------------------

The first cut was run whole in a fresh clone, its netlists, benches and
start-up waveforms were read, and a few runs were repeated outside CI. The
rows are numbered on from the plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Startup bench at slow, sample 4. From 450 to 500 µs the supply current
       alternates from one time point to the next between 13.4 and 15.3 µA,
       where a Gear run is flat at 14.33 µA. Every current and power-down
       figure was averaged over this trapezoidal ringing, and one power-down
       sample read −0.00026 µA. With Gear, the clean power-down figure at ff,
       −40 C (0.00075 µA) is taken for a figure without its unit prefix, and
       the row reads "not measured".
     - medium
     - Gear integration in every transient deck, and ``pd_idd_ua`` listed in
       the startup bench's ``as_printed``.
     - startup bench at slow over 30 samples (``signoff sim`` on the
       schematic: powerdown_current now 0.00036 to 0.00037 µA), the startup
       crossing run at ff, −40 C (schematic: 0.00053 and 0.00096 µA at 1.62
       and 1.98 V, read as printed), and the whole CI run with the core
       extracted
   * - 10
     - The production procedure accepts any reading from 0 to 2 V and checks
       neither order nor step. A dead part reading 0.6 V at every code, or a
       table with two readings swapped, still gets a code.
     - medium
     - The procedure checks the table in code order and refuses readings
       that do not rise with the code, a step outside 3 to 13 mV (0.5 to 1.5
       times the nominal 8 mV, widened by the test pin's 0.5 mV on each
       reading), and a reading outside 0.9 to 1.5 V, the window in which the
       core regulates. The figure scripts take the same window from the same
       module.
     - procedure tests (a swapped pair, a flat table, a dead part, a step of
       twice the nominal and the band's edges, each in both row orders); trim
       bench at tt, slow and fast over 30 samples (``signoff sim`` on the
       schematic), where every die still trims with steps of 7.3 to 9.2 mV;
       system bench
   * - 11
     - The README's two commands are both tests, so a new user has no command
       that runs the IP's main job.
     - low
     - ``make run`` builds every view and runs the whole circuit once at tt,
       trimmed through the tester port and then run from the fuse code, and
       prints the code, VREF and the supply current of that run. No other
       target depends on it, so CI does not run the whole circuit twice.
     - ``make run`` (on the schematic: code 8, VREF 1.19942 V, 21.1 µA at
       tt; the system bench of the CI run, extracted: code 8, 1.199414 V,
       21.12 µA)

Review of the plan for the drawn core
-------------------------------------

The plan for the drawn core and the model was read once more before the core
was drawn, and three benches were timed. Nothing else was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - CPU time. A whole run took about 4,000 core-seconds on the schematic,
       over 30 minutes on two cores before any extraction, and a main-job
       target inside ``check`` would have added whole-circuit runs in series.
     - high
     - ``make run`` stands outside ``all``, ``check`` and ``signoff``. The
       decks with running logic take larger steps between clock edges and
       the KLU solver. The extracted core is simulated with its fingers
       merged, which ngspice sets up about 20 times faster than Magic's
       finger-by-finger netlist.
     - CI wall and CPU time printed by .ci/run and kept in the design notes
   * - 13
     - Crossing corners added to signoff/corbit.toml would make every row
       without a corners list bind there, and run the system bench eight
       times in CI.
     - high
     - Temperature and supply crossings run with ``signoff sim --at``. The
       two opposite-passive corners live in crossings/corbit_crossings.toml,
       which only ``make crossings`` reads.
     - ``make crossings``, figures in the design notes
   * - 14
     - A layout fault judged in the models configuration. An open in R2
       leaves VREF near VDD, every figure script refuses to print, and a run
       that prints nothing is no catch.
     - high
     - The layout fault (vias left out of R2's row turns) lives in
       signoff/corbit_core.toml with ``fails = "lvs"``. va, vb and vd1 are
       labelled in the top cell, so a simulated row can still probe them.
     - fault_layout, caught by LVS in the core's configuration
   * - 15
     - D1 drawn as seven diodes moves code 8 down by about 29 mV, the
       procedure picks code 12, and every transistor row still passes. A
       model that assumes VT ln 8 carries about 1.8 mV of error on a clean
       die.
     - medium
     - The model fits ΔVBE and prints the fitted diode ratio, held by a row
       of the project's own to a window that seven and nine diodes leave.
     - model_diode_ratio over 30 samples at each corner (8.20 to 8.31,
       window 7.7 to 8.8) and fault_circuit_model, which draws seven D1 in
       the schematic and the layout and gives 7.16 to 7.24. The fitted
       ratio of the kit's diode is 8.26, not 8, so ΔVBE sits 0.82 mV above
       VT ln 8 at 5 µA and 27 C, which is about 7 mV of VREF, not 1.8 mV.
   * - 16
     - PM3's 30 µm cannot be built from 20 µm fingers within LVS's 1 % on
       sizes.
     - medium
     - PM0 to PM3 are drawn in fingers of one width, so LVS merges them to
       the schematic's sizes (now 36, 36, 36 and 4 fingers of 8.3 µm, with
       PM3 in islands beside the middle rows).
     - LVS of the core (185 devices and 13 ports match)

Review of the signed-off design
-------------------------------

The signed-off design was run again in a fresh clone, and its netlists, drawn
core, model, logic and flow reports, tests and planted faults were read. Some
cases were run on the extracted core outside the project. The repairs below
came with the curvature correction.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Metal over the resistor bodies differed between R1 and R2 (met1 over
       25 % of each R1 unit against 1 % of R2's, met2 and met3 tracks across
       R1). Cover shifts poly resistance and its drift, which trim removes
       only at 27 C.
     - medium
     - No metal over any resistor body, dummies included. R1 is joined head
       to head in channels between the rows, as R2 is.
     - ``layout/checks.py`` on every build (met1 to met4 cover 0 % of all
       163 bodies) and its tests
   * - 18
     - The test_pin row read TEST against VREF in the same run, so a shift
       of VREF caused by the mux could not show and the row could not fail.
     - medium
     - The testpin bench takes VREF with sel 00 and TEST with sel 01 at the
       same code.
     - test_pin row (0.0077 mV at fast, extracted, in the CI run of commit
       ce1912d), testpin tests with a known difference and swapped frames
   * - 19
     - PM1 took the places of the common centroid less often than PM0 and
       PM2, so a parabolic gradient moved it against them.
     - low
     - Six mirror rows, in which PM0, PM1 and PM2 each take each place twice.
     - ``layout/checks.py`` asserts equal first and second moments (120 for
       each)
   * - 20
     - model_agreement was judged on the nominal die, where every mismatch
       term is zero. A flipped sign of the PM0 term passed every test.
     - high
     - The row is held over 30 samples a corner. The model solves the loop
       as the circuit stands, with tests of mirror ratios above and below 1.
     - model_agreement over 30 samples at tt, slow and fast, model tests,
       and the mutants listed in the design notes
   * - 21
     - The yield could not fail on its ±10 mV criterion, its parameters were
       drawn as independent, and σ from 30 samples was taken as exact.
     - medium
     - The yield is reported as the trim range's headroom in σ and the TC
       tail, from the samples' joint covariance with σ at its 95 % upper
       bound. The model's TC is printed beside the trim bench's for each die.
     - ``make yield``, yield tests
   * - 22
     - The model's noise, its noise record and the yield script had no tests,
       and mutants (noise gain doubled, noise summed linearly, yield σ
       doubled, PTAT inverted) passed.
     - medium
     - Known-answer tests for each, and a missing or garbled record that
       must fail.
     - model and yield tests, each mutant caught
   * - 23
     - The flow took setup slack at slow and hold slack at fast only, and a
       slew violation appended to a real report still passed.
     - medium
     - Setup and hold at both corners, worst taken. Any line of the violator
       section fails the run.
     - flow rows, flow report tests with each kind of violator
   * - 24
     - The trim-step rows ran on the nominal die only.
     - medium
     - The rows are held over 30 samples a corner.
     - trim_step_min and trim_step_max over 30 samples at −40 and 85 C
   * - 25
     - The documented production command stopped with ModuleNotFoundError.
     - low
     - One documented command, ``python3 -m corbit.procedure TABLE``, and a
       clear message from the other form.
     - a test that runs the command in a subprocess
   * - 26
     - Changing the fuse code while running moves VREF by about 90 mV beyond
       the new level for about 2 µs.
     - low
     - The datasheet states it, because the fuse code is static in the
       application.
     - fuse_change bench (datasheet)
   * - 27
     - The wire resistance in R1's path was not extracted (about 10 to 20 Ω
       of met3 and met4 in series with 10.8 kΩ).
     - low
     - R1's path and the D1 return are wired short on low metal, and one
       resistance extraction of those nets is recorded.
     - ``layout/wire_resistance.py`` (Magic's resistance extraction) and its
       tests, figures in the design notes
   * - 28
     - Documents that cited the plan, files that opened with a summary of
       their ports, facts strung along with semicolons, plots that named
       neither run nor view.
     - low
     - Rewritten in the project's own terms.
     - reading of the changed files

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Rs alone on D2 puts the zero slope at 1.200 V but bends VBE2 further,
       and 90 dice were estimated at 43 ppm/C, 49 with switch drift.
     - high
     - Not Rs. Rp on D0 lowers the weight of VBE in VREF, and D3 on an
       affine current feeds a curvature term into vb. The input offset was
       brought near 0.2 mV σ. The project's row holds the trimmed TC to
       40 ppm/C on the worst of 30 samples a corner.
     - tc_corrected (missed, on the pending list with its analysis in the
       design notes: the kit's PNP XTI mismatch and the mirrors' threshold
       mismatch spread the dice wider than the budget assumed), the nominal
       die at 3.5 to 11.8 ppm/C over the three corners (3.5 to 4.6 at tt,
       ``signoff sim signoff/corbit.toml trim --corner C --samples 0``,
       extracted)
   * - 30
     - An RC filter between VREF and the buffer. VREF's noise is mostly
       flicker, so a useful filter needs a corner below 250 Hz, which takes
       milliseconds to settle after a power-down, and a capacitor charged
       from VREF's 100 kΩ fails the start-up row unless the filter resistor
       is above about 11 MΩ.
     - high
     - No filter. VREFBUF's noise is held to at most 1.1 times VREF's from
       10 Hz to 1 MHz, and a filtered mode is left for later.
     - buffer_noise at tt, buffer_startup_settle and buffer_restart_settle
       over 30 samples a corner
   * - 31
     - A Miller-compensated buffer within 20 µA. Its supply rejection follows
       GBW/f and is under 20 dB at 100 kHz, 45° at 100 pF caps GBW near
       0.95 MHz, and recovery from the 200 mV kick of a 2 pF sample takes
       about 1.1 µs, longer than the 1 µs period. pfet_01v8 needs about
       1.25 V of VSG at ss and −40 C.
     - high
     - A folded-cascode first stage with an nfet_01v8_lvt pair drives an
       lvt pfet output, compensated from VREFBUF into the low-impedance fold
       node, so the output gate stays referred to VDD. Phase margin is judged
       at 5 and 20 pF, recovery before the next sample, and PSRR against
       VREF's in the same run.
     - buffer_margin_5pf, buffer_margin_20pf, buffer_sampling,
       buffer_psrr_1khz and buffer_psrr_100khz at tt, slow and fast; the
       planted fault_buffer
   * - 33
     - At sf, 85 C, 1.62 V with resistors low, the largest trim step reached
       11.97 mV against 12, because the bypass pfets' Ron was 0.18 to 0.21 of
       a unit.
     - medium
     - The bypass pfets are sized for at most 0.15 of a unit there, and the
       crossings gain sf and fs at −40 and 85 C with both resistor extremes.
     - ``make crossings`` (largest step 10.99 mV at sf, schematic), the
       trim_switches block bench
   * - 34
     - The enable figures held only from the buffer's DC state, and the
       protocol gave no wait before reading TEST.
     - medium
     - The datasheet and README state that condition and a 16.7 µs wait.
     - datasheet, "Buffered output" and "Tester protocol"
