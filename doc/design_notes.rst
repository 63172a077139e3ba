Design notes
============

These notes keep each design failure met while building Corbit, with its cause
and its fix, and the one-off runs that the design calls for. Every figure names
the command that made it and says whether the core was simulated from its
schematic or from the drawn layout, extracted. All runs were made on
2026-12-25.

Start-up
--------

Reference pfet longer than the kit's bins
   The threshold reference of corbit_startup was first a single pfet_01v8 of
   L = 60 µm. ngspice stopped with no valid model, because the kit's longest
   pfet_01v8 bin is L = 20 µm. The reference is now three L = 20 µm devices in
   series with their gates on PD.

Release threshold too high at the fast corner
   With a 1:1 copy of an L = 40 µm reference, the sense sinks took more current
   at ff and 85 C than the sense mirrors could beat, so the injector never let
   go. The reference now feeds a diode of twice the sinks' width, so that each
   threshold is half the reference current.

Bias with no sense of its own
   The first cut released the injector on the core current alone. A core that
   conducts while the self-biased bias is still at zero would then stop the
   injector and leave the amplifier dead. corbit_bias now has a ``bsense`` port
   carrying half a bias branch, and the injector releases only when both
   ``bsense`` and ``isense`` are up. The held-bias runs below show it.

Logic at transistor level
-------------------------

Flip-flops switching on the wrong edge
   With ngspice's default trapezoidal integration and a relative tolerance of
   1e-3, the kit's flip-flops in corbit_ctrl took wrong values at clock edges.
   The frame counter miscounted and some flops switched on the falling edge. A
   maximum step of 1 ns alone did not help. Gear integration with a relative
   tolerance of 1e-4 fixed it at tt (``frame_errors = 0`` in the ctrl_frame
   bench), but the system bench at the fast corner still miscounted. Its frame
   counter went from 3 to 0 and from 1 to 4 at some edges and not at others,
   so the tester frames slipped and the port picked up the diode voltage. A
   short run of the first three frames counted right with any of a truncation
   error tolerance of 1 (``trtol=1``, default 7), a 5 ns maximum step, a
   relative tolerance of 1e-5 or a charge tolerance of 1e-16, and ``trtol=1``
   ran fastest. Every deck with a running clock now sets
   ``.option method=gear reltol=1e-4 trtol=1``.

Slow clock edges at the cell pins
   The tester's TCK reaches the logic through the pin with an edge of several
   nanoseconds, beyond the 1.5 ns transition that the cell library allows on a
   clock pin. Synthesis therefore puts a sky130_fd_sc_hd__clkbuf_4 in front of
   the flip-flops' clock pins.

System bench read window
   The last read window of the system bench ended a fraction of a picosecond
   past the end of the transient, by rounding, so its mean was taken over an
   empty window. The run now stops one bit period after the last window.

Logic row left out of the whole run
   The ctrl_frames row was met in single-bench runs but failed the whole
   ``signoff run``, because corbit_ctrl was configured with a netlist and no
   schematic, and a deck's row needs the schematic of the cells it uses. The
   synthesised netlist in build/ is now corbit_ctrl's schematic, and the system
   bench gave the same figure with it (−0.58 mV at tt).

OpenROAD flow of the tester port
   With 1.5 ns edges on the inputs in the flow's SDC, OpenSTA reported a max
   slew miss of 0.0001 ns at each input buffer and at the first clock buffer,
   the wire's share above the kit's 1.5 ns limit. The SDC now gives the pins
   1 ns edges, as a pad buffer would, and the violator report is empty at both
   corners. The transistor-level benches still drive TCK with slower edges
   through the source impedance, which is why synthesis puts a clock buffer
   at the pin. TRIM first had only a false path and no input delay, so
   check_setup listed four unconstrained ports. TRIM now has an input delay
   as well, and the flow script refuses a report with such a warning.

Clock-tree dummy load without a parasitic
   With sel_buf added, the flow's sign-off timing refused the routed port with
   "1 drivers unannotated". Clock-tree synthesis had placed a dummy load cell
   (clkload0) whose output drives no net, so the SPEF holds nothing for it.
   The flow now passes ``-dont_use_dummy_load`` to clock-tree synthesis beside
   its stock arguments (``CTS_ARGS`` in flow/ctrl_config.mk), and the five flow
   rows are met (setup slack 13.863 ns, hold slack 0.2098 ns, in
   ``signoff sim signoff/corbit.toml flow --corner tt``).

Simulation
----------

Trapezoidal ringing in the analog transients
   In the startup bench at slow, sample 4, the supply current alternated from
   one time point to the next between 13.4 and 15.3 µA from 450 to 500 µs. The
   same run with Gear integration is flat at 14.33 µA. ngspice's default
   trapezoidal rule does not damp this point-to-point oscillation, and every
   current and power-down figure is a window mean, so each took the ringing
   in. One power-down sample read −0.00026 µA. Every transient deck now sets
   ``.option method=gear``, as the decks with running logic already did. The
   trim bench has no transient and is unchanged.

   ``signoff sim signoff/corbit.toml startup --corner slow`` over its 30
   samples, before and after:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Trapezoidal
        - Gear
      * - settle_us
        - 18.98 to 22.51
        - 19.35 to 22.35
      * - min_branch_ua
        - 0.664 to 0.736
        - 0.664 to 0.736
      * - pd_idd_ua
        - −0.00026 to 0.00197
        - 0.00036 to 0.00037
      * - pd_vref_mv
        - 0.0000898 to 0.0000948
        - 0.0000898 to 0.0000949
      * - restart_settle_us
        - 11.88 to 13.59
        - 11.76 to 13.30

   The clean power-down current is three decades under its 1 µA limit, and
   signoff takes such a figure for one printed without its unit prefix.
   ``startup --corner fast --at temp=-40 --at vdd=1.62 --samples 4`` reads
   0.00053 µA, and the powerdown_current row said "not measured" until
   ``pd_idd_ua`` joined ``pd_vref_mv`` in the bench's ``as_printed``.

Trim and model runs slowed by the buffer
   With the buffer in the analog part, the trim bench's nominal run at slow
   took 91 s against 37 s before, because every op and every temperature
   point of its DC sweeps starts from scratch in the sign-off's ngspice mode
   and then needs gmin stepping (82 points, 78 of them falling back from
   dynamic to true gmin stepping). The trim deck now keeps BUFEN low, since the
   buffer's only DC load on VREF is its input gate (53 s, tc_ppm 10.145 to
   11.832 against 10.145 to 11.831 with BUFEN high). Each trim deck also
   starts from ``.nodeset`` lines taken from one operating point of the same
   circuit, from which Newton converges directly at most points (30 s, the
   same figures, VREF within 2 nV over the sweep). ``.option noopiter`` saved
   nothing, and ``.option gminsteps=20`` found a wrong solution at code 1, so
   neither is used. All runs are ``signoff sim signoff/corbit.toml trim
   --corner slow --samples 0``, extracted core, with the first cut of the
   buffer. The steps bench, the same 16 operating points as the tester's
   search, now runs from the trim decks' circuit with its own nodesets (7.4 s
   against 16 s, the same 5.9278 and 6.3664 mV at slow).

Production procedure
--------------------

Procedure that trimmed a dead part
   The first procedure took any reading from 0 to 2 V and checked neither order
   nor step, so a part whose pin read 0.6 V at every code, or a table with two
   readings swapped, still got a code. It now takes the table in code order and
   refuses a reading outside 0.9 to 1.5 V, readings that do not rise with the
   code, and a step outside 3 to 13 mV. The window is defined once, with its
   reason, in ``corbit/regulation.py``, and the figure scripts use the same
   one. The step band is the specification's 4 to 12 mV, widened by the test
   pin's 0.5 mV on each of the two readings of a step.

   Real dies still trim, with room on both sides of the band. The steps and
   readings below are read from each sample's search table, and the trimmed
   figures are the bench's own (``signoff sim signoff/corbit.toml trim
   --corner C``, 30 samples at each corner).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Codes picked
        - Steps in the search
        - Readings
        - trimmed_vref
        - tc_trimmed, worst
      * - tt
        - 7 to 9
        - 7.38 to 9.09 mV
        - 1.128 to 1.262 V
        - −4.31 to +3.85 mV
        - 109.9 ppm/C
      * - slow
        - 7 to 9
        - 7.28 to 9.23 mV
        - 1.130 to 1.262 V
        - −4.78 to +4.07 mV
        - 112.3 ppm/C
      * - fast
        - 7 to 9
        - 7.42 to 9.05 mV
        - 1.128 to 1.262 V
        - −4.45 to +3.58 mV
        - 106.1 ppm/C

   The trimmed figures are exactly those recorded before the change, and no
   die was refused.

Noise and line regulation
-------------------------

Noise
   ``signoff sim signoff/corbit.toml noise --corner tt`` gives 60.3 µV rms from
   0.1 to 10 Hz on the schematic, three times the 20 µV stretch goal. The
   diodes give 53.3 µV of it. Our hand estimate of their base-current flicker
   noise was 45 µV, for a base current of 0.26 µA at tt. The simulated base
   current is about 0.33 µA, and the flicker noise grows with it. The amplifier
   adds 19.7 µV (15.2 µV of it from the input pair) and the mirrors 12.9 µV.
   The row is a stretch goal and gates nothing.

Line regulation at the fast corner
   With PM0 to PM2 at W/L = 200/4, ``signoff sim signoff/corbit.toml line
   --corner fast`` gave 1.96, 3.35 and 5.34 mV/V at codes 0, 8 and 15, which
   missed the specification's 5 mV/V by 0.34 mV/V at code 15. An
   operating-point run at ff, 85 C, code 15 showed that the amplifier's input
   moved by only 23 µV/V. PM2's current rose by 0.28 % over 1.62 to 1.98 V,
   while PM0's rose by 0.01 %. PM2's drain is VREF, so it runs at 0.36 to
   0.72 V of VSD against more than 1 V for PM0 and PM1, and at L = 4 µm its
   output conductance there was 1.5 times theirs.

   The mirrors are now W/L = 300/6, the same inversion level with 2.25 times
   the gate area. At L = 6 µm the output conductance of these devices is
   nearly the same at both drain voltages (within 4 % in an operating-point
   run at tt, code 8), so VDD moves all three currents together. The worst
   code now gives 2.25, 1.69 and 2.91 mV/V at tt, slow and fast (``line
   --corner C``).

   The new mirrors give PM2 about 2 % less current than PM1 at tt, which moved
   code 8 from 1.2002 to 1.1914 V in the same operating-point run. R2 went
   from 98 to 100 units to put code 8 back at 1.200 V. The larger pgate
   capacitance lowers the loop's unity-gain frequency from 143 to 65 kHz at tt
   and raises the phase margin from 72 to 81 degrees (``loop --corner tt``).
   Start-up after the held bias is let go at the slow corner takes 59 µs
   instead of 42 µs, still inside 100 µs (``held_bias --corner slow``). The
   mirror noise share fell from 19.5 to 12.9 µV rms (``noise --corner tt``).

Curvature correction
--------------------

Before this step the output branch had its zero slope near 1.23 V, and a die
trimmed to 1.200 V kept about −0.08 mV/K. The nominal die at tt read 64.9 to
66.2 ppm/C over the three supplies, at code 8 (``signoff sim
signoff/corbit.toml trim --corner tt --samples 0``, on the extracted core and on
the schematic alike). The table gives its VREF at 1.80 V, from the ``tc_1.txt``
table of that run and of the runs named below.

.. list-table:: Nominal die at tt, trimmed, VDD 1.80 V
   :header-rows: 1

   * - Core
     - −40 C
     - 0 C
     - 27 C
     - 50 C
     - 85 C
     - tc_ppm, 1.62 to 1.98 V
   * - Before, code 8
     - 1.2022 V
     - 1.2013 V
     - 1.1994 V
     - 1.1971 V
     - 1.1925 V
     - 64.9 to 66.2
   * - Rs of 10 units (0.35 × 39.5 µm) on D2, R2 at 103 units, code 8
     - 1.1966 V
     - 1.1997 V
     - 1.2002 V
     - 1.1998 V
     - 1.1978 V
     - 23.2 to 23.9
   * - Rp and the D3 branch, as built, code 8
     - 1.2002 V
     - 1.2000 V
     - 1.2004 V
     - 1.2005 V
     - 1.2002 V
     - 4.48 to 5.36

The first and last rows are ``signoff sim signoff/corbit.toml trim --corner tt
--samples 0 --schematic`` on the commit before and after this step. The middle
row is the same command on a copy of the project with Rs added. The sweeps
quoted below, which searched sizes, were DC temperature sweeps of corbit_analog
at codes 4, 8 and 12 with the trim interpolated between codes to exactly
1.200 V. They were run outside the project and are not reproduced by any
target.

Rs on D2 left the bow
   A resistor Rs from vbe to VSS moves D2's current from PTAT to nearly linear
   in T, and so moves the zero slope down to 1.200 V. With ten 0.35 × 42 µm
   units (400 kΩ, 38 % of D2's current) the sweeps put the trimmed slope at
   +1 µV/K, but the box stayed at 2.9 mV (19.6 ppm/C), and all of it was bow.
   The reason is that with VREF = VBE + PTAT the zero-slope voltage is
   EG + c VT, where c is the weight of the T ln T term. With the kit's EG of
   1.125 V, zero slope at 1.200 V needs c ≈ 2.9, whatever sets it, so Rs can
   only trade slope for bow. An affine current in D2 also bends VBE2 further,
   which is why the bow grew from 2.45 to 2.9 mV.

A resistor from vbe into the core did not help
   We then tried Rc from vbe to va and to vb, with D2's affine current as the
   curvature source. The correction's linear part is about ten times its
   curvature, and since D2 carries both Rs and Rc, Rs then tilts VREF the wrong
   way through Rc. Into va, with Rc of 20 and 50 kΩ, the bow read 2.64 to
   2.70 mV with the slope within 8 µV/K of zero. Into vb, with Rc of 20 kΩ, no
   Rs from 400 kΩ to 1.9 MΩ brought the trimmed slope above −78 µV/K.

What was built
   Two changes break the tie between slope and bow. Rp, from va to VSS, drains
   a VBE-proportional current from D0 alone. The loop answers with a mirror
   current that holds less of VBE's CTAT part, so the weight of VBE in VREF
   falls below one and the trimmed slope turns upward. Alone, Rp reached zero
   slope at about 2.5 MΩ with 2.5 mV of bow, no better than Rs, but it gives
   the slope knob that the curvature branch needs. D3 runs from PM4, a
   half-branch copy of the mirror, with Rs3 taking about 65 % of its current,
   so its current is affine in T and would reach zero well below −40 C. The
   log of an affine current is concave in T, so VBE3 − VBE0 then
   carries a concave term. Rc feeds it into vb, where a current lowers VREF by
   about 1.5 K R1 per ampere, so VREF gains a convex term. Its linear part
   tilts VREF down, and Rp is sized against it. Scans of the narrow unit's
   length and of the unit counts of Rs3, Rc and Rp gave:

   .. list-table:: Sweeps at tt, trimmed to 1.200 V at 1.80 V (outside the project)
      :header-rows: 1

      * - Unit, Rs3, Rc, Rp
        - Slope
        - Box
      * - 40 µm, 12, 3, 25
        - −2.7 µV/K
        - 1.18 mV (7.8 ppm/C)
      * - 40 µm, 11, 3, 22
        - +4.7 µV/K
        - 1.11 mV (7.4 ppm/C)
      * - 40 µm, 10, 3, 20
        - −8.9 µV/K
        - 1.42 mV (9.5 ppm/C)
      * - 39 µm, 11, 3, 22
        - −0.9 µV/K
        - 0.69 mV (4.6 ppm/C)
      * - 38 µm, 11, 3, 22
        - −7.4 µV/K
        - 0.93 mV (6.2 ppm/C)

   The 39 µm unit with 11, 3 and 22 units was built. Every new resistor is
   res_high_po like R1 and R2, so the slope and bow come from resistor ratios
   and diode laws and hold over the resistor corners. A short Python model of
   the kit's PNP and resistor equations, run outside the project, puts the
   effect of a 1 % error in PM4, Rs3 or Rp at 3 to 5 µV/K of trimmed slope,
   against about 6 µV/K for each 0.2 mV of input offset. The mirror and
   resistor mismatch of the kit is a fraction of that 1 %.

   The trim bench on the nominal die (``signoff sim signoff/corbit.toml trim
   --corner C --samples 0 --schematic``) gives code 8 at every corner, and
   tc_ppm of 4.48 to 5.36 at tt, 6.40 to 7.91 at slow and 9.40 to 10.60 at
   fast. With the trim ladder's bypass pfets resized for the sf corner (see
   "Trim ladder"), the same command reads 3.52 to 4.64 at tt, 10.15 to 11.83 at
   slow and 7.10 to 8.29 at fast, on the schematic and on the extracted core
   alike. Over 30 samples a corner (the same command with 30 samples) the worst
   die reads 23.2 ppm/C at tt, 30.6 at slow and 29.7 at fast, against the
   project's own limit of 40.

The spread of the trimmed TC
   The nominal die is at 4 to 5 ppm/C, but the dice spread much wider than the
   TC budget that the core was designed to (33 ppm/C on the worst die, from the input offset
   alone). With the sign-off's own seeds on the extracted core
   (``signoff sim signoff/corbit.toml trim --corner tt,slow,fast``, 30 samples
   a corner), the worst die reads 44.1 ppm/C at tt, 51.5 at slow and 45.2 at
   fast, and 9 of the 270 values are over the project's 40. The same command
   on the schematic gave 23.2, 30.6 and 29.7, and with ``--seed 7`` and 60
   samples at tt it gave 39.6 on the schematic and 36.7 extracted, so which
   side of 40 the worst die lands on is a matter of the draw. Labelling vd3
   for the model bench renamed a node of the extracted netlist, which changes
   the order in which the dice are drawn. The CI run of commit ce1912d then
   read 35.0 ppm/C at tt, 41.9 at slow (two dice over 40) and 36.4 at fast,
   with medians of 10.9, 11.6 and 13.7 ppm/C.

   Two terms set each die's slope after trim. The trim residue r, within
   ±4 mV of 1.200 V, tilts VREF by about 3.7 µV/K per mV, because the trim
   scales the PTAT term (codes 6 to 10 on the nominal die read −52 to +58 µV/K,
   sweep outside the project). The rest is mismatch. To split it, the trim was
   interpolated to exactly 1.200 V (so r = 0) on 30 seeded samples at tt, with
   the kit's mismatch coefficients set to zero in a copy of its global
   parameters for all but one family of devices (runs outside the project):

   .. list-table::
      :header-rows: 1

      * - Mismatch on
        - σ of the trimmed slope
      * - every device
        - 13.9 µV/K
      * - PNPs only
        - 10.0 µV/K
      * - MOS only
        - 10.2 µV/K (pfet_01v8 8.6, nfet_01v8_lvt 4.4, nfet_01v8 3.0)
      * - resistors only
        - 1.0 µV/K

   Two causes were missing from the budget. The kit ties each PNP's XTI to its
   IS mismatch (XTI = 5 (1 + mm_is)), so one σ of D0 bends VBE0 by ±0.057 mV
   over −40 to 85 C, which ΔVBE carries into VREF with a gain near 9.5. A short
   Python model of the kit's PNP puts that at 9.6 µV/K for D0 and 3.0 for the
   eight D1 together. And a threshold error in a moderate-inversion mirror
   gives a current error that follows gm/ID(T), so PM0, PM1 and PM2 tilt VREF
   directly. Shifting one device's threshold by 0.2 mV through a source in
   series with its gate (sweeps outside the project) and scaling to the kit's
   σ gives per device: PM1 5.1 µV/K, PM2 3.8, PM0 3.2, each fold source 3.3,
   PM4 1.9, each pair device 2.9, each half of the nfet mirror 2.2, and under
   1 µV/K for the cascodes and the resistors of the curvature branch.

   A third attempt was judged on the schematic against the same 30 seeds:

   .. list-table::
      :header-rows: 1

      * - Core
        - σ of the trimmed slope
      * - as built
        - 13.9 µV/K
      * - D0 as two devices, D1 as sixteen, D3 as two
        - 10.4 µV/K
      * - PM0 to PM2 at W = 200, L = 9 µm (gm/ID about 12, same area)
        - 13.4 µV/K
      * - both
        - 10.0 µV/K

   Only the doubled diodes help, and they need a PNP array of 21 matched
   devices inside a ring of dummies, about 1,000 µm² more than the core's
   40,000 µm². Scaled by 10.4 / 13.9, the mismatch part of the worst slow die
   above still leaves it near 41 ppm/C. Larger mirrors or fold sources cost
   more area for less, and the fold sources also slow the late bias release.
   So the project's 40 ppm/C on the worst of 30 dice at every corner was not
   reached, and its row stands on the pending list with these figures. The
   locked 150 ppm/C holds with a wide margin. Taking the PNPs' and the
   amplifier's errors out of the slope needs the offset chopped and the 1:8
   pair rotated, which is later work.

Offset
   Each 0.1 mV of input offset, trimmed out by the PTAT term, leaves about
   3 µV/K of slope, so the amplifier was resized for an input-referred σ near
   0.2 mV. The shares below are hand estimates from the kit's threshold
   mismatch (5.46 mV·µm for nfet_01v8_lvt, 5.86 for pfet_01v8, 3.36 for
   nfet_01v8) and the gm/ID tables. The pair runs at 1 µA a side instead of
   0.5, which halves the share of every device behind it. The pair devices are
   4,000 µm² each (0.12 mV), the fold sources 1,600 µm² a side (0.11 mV), and
   the nfet mirror is unchanged (0.04 mV). PM0 against PM1 adds about 0.09 mV,
   for 0.19 mV in all, against 0.37 mV before. With the earlier amplifier and
   the first D3 sizes (12, 3 and 25 units of 40 µm), 30 samples at tt read up
   to 39.8 ppm/C.

Pair and fold sources longer than the kit's bins
   The first resized pair was nfet_01v8_lvt of L = 40 µm, and the first fold
   sources pfet_01v8 of L = 24 µm. ngspice stopped with no valid model,
   because every MOS bin of the kit ends at L = 20.2 µm. The pair is now
   W = 200, L = 20 µm, and each fold source two L = 20 µm devices in series.

Amplifier collapsed after a late bias release
   With three L = 20 µm devices in each fold source (2,700 µm² a side, for
   0.09 mV), held_bias at slow gave no release figure: VREF was still at VDD
   80 µs after the bias was let go. While the bias is held off, the injector
   drives pgate to VSS and vb rises to 1.59 V. At release the tail turned on
   within a few µs, but vbp had to slew about 60 pF of fold-source gates with
   one bias unit (0.67 µA at slow), so the tail pulled the tail and both fold
   nodes down to 0.19 V. The pair then sat in triode with its 70 pF of
   channel on those nodes, the cascodes were off, and only the 0.66 µA
   difference between the fold sources and the tail was left to lift them.
   The bench's own deck at slow, run by hand on copies of the cells with
   other sizes, gave:

   .. list-table::
      :header-rows: 1

      * - Fold sources, vbp line
        - release_settle_us
      * - 3 × (45 µm × 20 µm), one unit
        - none within the 80 µs window
      * - 3 × (45 µm × 20 µm), two units
        - none within the 80 µs window
      * - 2 × (40 µm × 20 µm), two units
        - 69.6 and 77.5
      * - 2 × (40 µm × 20 µm), three units
        - 57.9 and 65.7
      * - Before this step
        - 55.5 and 59.3

   The fold sources are two 40 µm × 20 µm devices a side, and the vbp line
   runs at three units with a reference stack twice their width. held_bias
   then gives 40.9 to 65.7 µs over tt, slow and fast, and the start-up and
   restart settle in 8.1 to 23.8 µs over 4 samples a corner (``signoff sim
   signoff/corbit.toml startup held_bias --corner tt,slow,fast --schematic
   --samples 4``).

Loop and current
   The pair's doubled gm raised the loop's crossover from about 65 kHz to 93
   to 131 kHz, and the phase margin fell from 81° to 63.3 to 64.4° over the
   three corners (``signoff sim signoff/corbit.toml loop --corner
   tt,slow,fast --schematic``), still clear of 45°. The supply current at tt
   rose from 21.1 to 26.4 µA: 2.5 µA in PM4, 1 µA more in the amplifier and
   2 µA more in the vbp line (``current --corner tt --schematic``).

Buffered output
---------------

corbit_buffer is a folded cascode with an nfet_01v8_lvt pair, whose output
gate drives an lvt pfet common-source stage with a 10 µA sink. The
compensation capacitor runs from VREFBUF into the fold node foldb, so the
output gate stays referred to VDD. A 1.2 V common mode leaves no headroom for
a pfet pair or for an nfet pair on a plain pfet mirror at ss, −40 C and
1.62 V, which is why the fold is used. The block takes its bias from one copy
of vbn into its own pfet diode, so the sampling kick never reaches the core
amplifier's bias line. At tt on the nominal die the pair runs at 3 µA a side
with a gm of 67 µS, the output pfet's gm is 79 µS at the 10 µA of the sink,
and the 6 pF of compensation puts gm/(2π·Cc) at 1.8 MHz, which the loop
bench reads as a unity-gain frequency of 0.9 to 1.5 MHz over the corners
and loads. VREFBUF slews down at about 1 V/µs on 10 pF, set by the sink, and
far faster up, where the pfet sources. The buffer draws 29 µA. Figures in
this section are from ``signoff sim
signoff/corbit.toml BENCH --corner C --schematic --samples 0`` unless they
say otherwise, and the offset spreads are from 30 mismatch samples of an
operating point with fixed seeds.

Cascode in triode
   The first output pfet (lvt, W = 40, L = 0.5) needed only 0.43 V of VSG,
   so the output gate sat above the fold node and the output-side cascode
   left saturation (2.4 mV of offset). The output device is now W = 5,
   L = 0.75 and the cascode-gate diode was resized.

Ringing near 10 MHz
   With its cascodes at 1 µA, the fold node was too weak for the current that
   the compensation capacitor feeds into it, and the loop gain rose back
   above 0 dB near 10 MHz. The cascodes' gm must stay near the pair's, and
   they now carry 3 µA.

Loop gain peaking near 18 MHz at slow
   The pair's gate capacitance tied VREF's 100 kΩ node into the loop, and a
   bulk tied to the tail made it worse. The bulks went to VSS, and a 2 pF
   capacitor on the tail holds it still under the kick. That also cut the
   kick on VREF during a sample from 52 to 33 mV and the slow recovery from
   860 to 280 ns.

Offset of 2.1 mV σ
   The fold sources and the nfet mirror each gave about 1.6 mV σ, because
   their currents are large next to the pair's. They were made much larger
   (fold sources 3,072 µm², mirror 384 µm², pair 1,200 µm² a side), which
   brought σ to 0.33 to 0.38 mV. The offset is split by a fit of each
   device pair's threshold difference to it: the pair 0.22 mV, the fold
   sources 0.235 mV and the mirror 0.18 mV at tt. The lvt pfet's threshold
   spread (16 mV·µm, against about 8 for the pair) makes the fold sources
   the largest term. Three ways to shrink them failed. pfet_01v8 fold
   sources (150/20) gave 0.25 to 0.27 mV but slewed their bias 1.2 V at
   slow, so the enable took 16 µs and recovery from a sample 944 and
   1,090 ns at tt and slow. Series-stacked lvt sources left saturation and
   raised the systematic offset at fast to 0.3 mV. A mirror or a pair of
   twice the area put recovery above 1 µs.

Supply rejection at 100 kHz 6 dB worse than VREF's
   foldb follows VDD through the cascode gate line, so the compensation
   capacitor drew Cc·s·vdd out of the pfet side while VREFBUF stayed quiet.
   Referred to the input this is about vdd·f/GBW, as large as VREF's own
   ripple at 100 kHz. A matched 6 pF capacitor from VDD into nb, the source
   of the output-side nfet cascode, takes the same current off the nfet
   side, so the two cancel by a capacitor ratio at every corner (buffer_psrr
   at 100 kHz, schematic, −6.1 dB at tt before and +0.16 to +0.18 dB at the
   three corners after). Compensating into
   the nfet cascode node instead rang under the sampling kick, because that
   node sat at 0.16 V. Its pole at nb (gm of xnb over 6 pF) first slowed the
   recovery to 1,099 ns at tt, and xna and xnb are now W = 32, L = 1 (696 ns).

Systematic offset and supply rejection at 1 kHz
   The first cut's L = 0.5 cascodes had a gm/gds of 16, and of 10 at fast,
   where they sat near triode. The first stage's gain then let the offset
   move with out, which follows VDD (1.35 mV/V at tt, 1.7 at fast), and the
   1 kHz rejection was 3 dB worse than VREF's. L = 2 cascodes give a
   first-stage gain near 80 dB and 0.1 mV/V, after the cascode gate diode
   was narrowed to keep the fold sources saturated at slow. A 0.2 % skew of
   the mirror that had hidden part of this systematic offset was removed.

Enable time at slow
   The fold sources' bias line carries about 60 pF of gates. With one bias
   unit it came up in 18.6 µs. Four units and a 4 pF capacitor from the
   enable's complement into that line bring it up within the enable time.

Overshoot on enable
   With BUFEN rising at slow, VREFBUF overshot its final value by 419 mV
   (600 and 768 mV at tt and fast), in ``signoff sim signoff/corbit.toml
   buffer_enable --corner tt,slow,fast --samples 0`` on the extracted core,
   read from its tables as are the figures of this note and the next, because ncas, mirrored from pbias, came
   up before nbias and pcas, and xnb pulled out to VSS while xcb was still
   off. The enable took 11.15 µs at slow on the extracted core. A hold now
   keeps out at VDD until pcas carries about 40 % of its current (xhold,
   driven by the ready node, which compares a small pfet on pcas against an
   nfet on nbias and is cleared while off). The overshoot is 27 to 45 mV and
   the enable 8.9 µs at slow. Copying ncas from pcas instead fixed the order
   but put the pcas signal on ncas, and the margin at fast and 20 pF fell to
   39°. A first hold without its clear floated and never asserted, a wider
   hold leaked into out at fast (load regulation 0.66 mV), and a wider sense
   pfet on pcas cost up to 3.4° of margin.

VREF thrown on enable
   The enable still moves VREF by 20 to 129 mV for a few µs (the CI run of
   commit 2db6e8c). The pair's gate
   holds a different charge off and on (about 0.87 pC at slow), and that
   charge passes through VREF's 100 kΩ. None of the attempts held VREF to a
   few mV within the 10 µs enable. A 100 or 200 kΩ resistor in series with
   the gate, with 4 pF on the gate, gave +14 to +55 mV but an enable of 11.5
   to 13 µs. Tying the tail to vbn while off left the wrong level at tt and
   fast and loaded the core's bias line. Clamping the fold nodes to VDD
   while off gave −108 mV at slow. A 12 pF tail capacitor cut the margin at
   20 pF to 13°. The datasheet states the disturbance, and BUFEN should be
   set before VREF is used, or left high.

Off-state nodes left floating
   With BUFEN low, the mirror's nodes (diode, na and nb) floated between
   devices that were off. The trim decks keep the buffer off, and most of
   their DC points then fell back to gmin stepping (31 s for the nominal
   trim run at slow on the extracted core, against 13.8 s with the buffer
   left out). Three small
   nfets now tie those nodes to VSS while off (17.7 s). Tying the fold nodes
   to VDD as well made it 13.3 s, but moved the enable at slow to 9.3 µs and
   is not used.

Margin read at the first unity crossing only
   With 5 pF and 100 µA of load, the buffer's loop gain rises back to about
   +2 dB between 20 and 35 MHz. The phase-margin figure took the first unity
   crossing alone and read 55°. It now takes every crossing, judging later
   ones by their distance from −180° modulo 360, and reads 50.8° at tt on the
   extracted core (``signoff sim signoff/corbit.toml buffer_loop --corner
   tt --samples 0``). Our first version of that change folded a later
   crossing's phase into −180 to 180° the wrong way round, and read −112°
   for a crossing at −292°, which lies 112° from −180. A test with such a
   crossing now holds the fold.

Planted fault on a margin that moved
   The buffer's planted fault (the compensation capacitor on folda) first
   read −57 to −101° at 5 pF at the three corners with the second cut. With the
   third cut and the corrected margin, the CI run of commit 2db6e8c reads
   22.9° at slow, 52.6° at tt and 46.9° at fast at 5 pF, and 13.6° at tt and
   20 pF, so the fault is still caught, at slow. The patch's own text had
   said that no margin was left, and now says that the margin falls below
   45° at some corners and loads.

Offset and load in one sweep
   The buffer_dc bench first took both the offset and the load regulation
   from a 21-point sweep of the load, and every point started from scratch
   with gmin stepping, about 29 s a run. Over the offset row's 30 samples a
   corner that came to 2,600 s of CPU. The offset now comes from one
   operating point a sample (buffer_offset, about 3.5 s), and the load sweep
   runs on the nominal die with five points, from which the end points give
   the same 0.0925 mV at slow.

Dead buffer hidden in the noise ratio
   The noise bench's tables held only spectra, so a buffer that was off would
   have little noise of its own and pass the ratio. The bench now writes its
   operating point first, and the figure is refused unless VREF regulates and
   VREFBUF is driven.

Refused VREFBUF reading in the system bench
   The system bench first printed a refused reading of VREFBUF through TEST
   and went on, so a dead buffer left the function rows standing. It now
   fails the run.

Trim ladder
-----------

The segments are stacked with the LSB at vbe, so that a gate's node moves with
the code by at most the segments below it. Each bypass is a transmission gate
of lvt devices, and the pfet carries most of the current, because its VSG is
the node voltage and does not move with VDD. That VSG is lowest at 85 C, where
VBE is lowest, and the pfet is weakest at sf, so the pfets are sized at sf,
85 C and 1.62 V with the resistors low, where the unit (the LSB segment) is
smallest. Every pfet alone must stay at or below 0.15 of a unit there.

Gate 3's pfet has half the width of the others. The step from code 7 to 8
adds Ron0 + Ron1 + Ron2 − Ron3 to one unit, and the step from 3 to 4 adds
Ron0 + Ron1 − Ron2, about one Ron. With Ron3 at twice the others' Ron the two
excesses are equal, which is the smallest largest step for a given Ron.

The runs in this section simulate the schematic core (``--schematic``),
because the drawn core does not yet carry the curvature correction. Every
other block is a schematic in any case.

Bypass pfets too weak at sf and 85 C
   The first gates had pfets of 180 µm (gate 3, 108 µm) at L = 0.35 µm, sized
   at ss, −40 C. At the kit's sf corner (fast nfet, slow pfet), 85 C and
   resistors low, gate 3's pfet alone reached 0.24 of a unit and the whole
   gate 0.21 (table below), and ``signoff sim crossings/corbit_crossings.toml
   steps --corner sf_passives_low --schematic --samples 30`` gave a largest
   step of 11.99 mV at 85 C against the specification's 12 mV. In all 30
   samples it was the step from code 7 to 8. The pfets of gates 0 to 2 are
   now 396 µm (44 fingers of 9 µm) and gate 3's 198 µm (22 fingers), with
   the nfets unchanged. Gates 0 to 2 then present about 1.3 pF, so the
   inverter that drives each of their pfet gates doubled to 4 and 2 µm.

The block bench gives each gate's Ron, the largest of them over a unit with
the nfet (``ron_ratio_max``) and for the pfet alone (``pfet_ratio_max``), the
summed Ron change over VDD 1.62 to 1.98 V at the worst code (``ron_line_ohm``),
and the slowest pfet gate edge, from the code pin at half VDD to within 10 %
of VDD of the new level (``pgate_switch_ns``). The table below is from
``signoff sim crossings/corbit_crossings.toml trim_switches --corner
slow,sf_passives_low,sf_passives_high,fs_passives_low,fs_passives_high,tt
--at temp=-40,85 --schematic --samples 0`` (nominal die, 1.62 V, and 1.80 V
at tt), with the first gates and then with the present ones.

.. list-table::
   :header-rows: 1

   * - Case
     - pfet_ratio_max
     - ron_ratio_max
     - ron_line_ohm
     - pgate_switch_ns
   * - ss, −40 C
     - 0.106, now 0.058
     - 0.101, now 0.056
     - 40.8, now 11.1
     - 1.74, now 1.69
   * - ss, 85 C
     - 0.153, now 0.084
     - 0.138, now 0.079
     - 40.4, now 11.6
     - 1.61, now 1.54
   * - sf, −40 C, resistors low
     - 0.178, now 0.098
     - 0.163, now 0.093
     - 59.3, now 17.1
     - 1.75, now 1.71
   * - sf, 85 C, resistors low
     - 0.240, now 0.132
     - 0.209, now 0.122
     - 52.1, now 15.8
     - 1.52, now 1.51
   * - sf, 85 C, resistors high
     - 0.180, now 0.099
     - 0.157, now 0.092
     - 53.5, now 20.1
     - 1.46, now 1.36
   * - fs, 85 C, resistors low
     - 0.112, now 0.061
     - 0.106, now 0.059
     - 14.5, now 3.9
     - 1.59, now 1.54
   * - tt, 85 C
     - 0.126, now 0.069
     - 0.113, now 0.065
     - 23.7, now 6.5
     - 1.29, now 1.18

The nfet gates now switch in 0.84 ns at ss, −40 C (0.80 ns before), since
their inverter also drives the larger second stage. At sf, 85 C, resistors
low, gate 3 now cancels 178 of the 271 Ω of Ron0 + Ron1 + Ron2 (303 of 550 Ω
before), which leaves 0.064 of a unit on the step from 7 to 8 against 0.169
before, and 0.062 on the step from 3 to 4.

The trim step rows, from ``signoff sim signoff/corbit.toml steps --corner
tt,slow,fast --schematic -j 2`` over 30 samples, each at −40 and 85 C, and
for sf from the 30-sample crossing run below (1.62 and 1.98 V). The smallest
step is at −40 C and the largest at 85 C everywhere.

.. list-table::
   :header-rows: 1

   * - Corner
     - trim_step_min (≥ 4 mV), first gates
     - now
     - trim_step_max (≤ 12 mV), first gates
     - now
   * - tt
     - 5.74
     - 5.88
     - 11.12
     - 10.55
   * - slow
     - 5.66
     - 5.84
     - 11.33
     - 10.62
   * - fast
     - 5.77
     - 5.89
     - 11.06
     - 10.53
   * - sf, resistors low
     - 5.45 (1.62 V only)
     - 5.72
     - 11.99 (1.62 V only)
     - 10.99

Read from each sample's code sweep, the largest step is now the step from 7
to 8 in 15 to 23 of the 30 samples and the step from 3 to 4 in the rest,
where before it was 7 to 8 in 21 to 30 of them. What is left above the mean
step is mostly the mismatch of the resistor units.

Line regulation and TC
   ``signoff sim signoff/corbit.toml line --corner tt,slow,fast --schematic
   -j 2`` gives 2.18, 1.59 and 2.98 mV/V at the worst code (15, with every
   gate open) before and after. At code 0 the figures rose from 0.71, 0.45
   and 0.92 to 0.93, 0.73 and 1.13 mV/V, because the nfets' fall in Ron with
   VDD used to offset part of the rest of the circuit's rise. ``signoff sim
   signoff/corbit.toml trim --corner tt --schematic --samples 0`` picks
   code 8 both times. tc_ppm at 1.62, 1.80 and 1.98 V went from 4.48, 5.11
   and 5.36 to 4.63, 3.66 and 3.52 ppm/C, and the trimmed error from +0.06,
   +0.37 and +0.53 mV to −0.66, −0.32 and −0.13 mV. ``signoff sim
   signoff/corbit.toml loop --corner tt,slow,fast --schematic -j 2`` gives
   64.4, 63.7 and 63.3 degrees of phase margin with either set of gates.

Test pin row read as not measured
   With TEST read in its own frame against VREF with the mux open, the
   test_pin figure at fast is 0.0075 to 0.0077 mV against 0.5 mV, and signoff
   took it for a figure printed without its unit prefix and reported the row
   as not measured. ``error_mv`` is now in the testpin bench's ``as_printed``.

Fuse code changed while running
   With the wider pfets, VREF dips further when the fuse code steps from 7 to
   8 while the part runs. ``signoff sim signoff/corbit.toml fuse_change
   --corner C`` on the extracted core read 99, 92 and 95 mV beyond the new
   level at tt, slow and fast with the first gates (before the curvature
   correction), and reads 174, 202 and 162 mV now, back within 1 % in 0.91,
   1.07 and 0.77 µs. The wider gates most likely couple more charge into the
   ladder's nodes as they switch, but we did not separate that from the core's
   own change. The fuse code is static in the application, so the gates were
   left as sized, and the datasheet states the figure. A break-before-make
   drive of the gates would lower it.

Drawn core
----------

layout/corbit_core.py draws corbit_core with gdstk: the PM0 to PM3 mirrors in
six rows of 8.335 µm fingers, the amplifier with its lvt pair in an isolated
p-well, PM4 and the power-down devices beside it, a 5 by 7 array of the kit's
pnp_05v5 cell with D0 amid the eight D1 and D2 and D3 below, 125 res_high_po
units of 2.85 µm with R1 on a lattice through R2, and a row of 38 narrow units
of 0.35 µm for the curvature branches. The blocks use metal up to met2, and
the resistor array met3 as well for R1's channels. Every net then gets one
met4 track and every pad a met3 stub straight to it, so the wiring between
blocks is a table of pads and track heights, and the script stops if two
nets' stubs or tracks touch or a stub comes near the array's met3. vd1 is the
exception, on a 2 µm met3 strap under the blocks. ``signoff run
signoff/corbit_core.toml -j 2`` on this layout (outside CI) gave 153.42 by
259.14 µm (39,758 µm²), no DRC error in Magic or KLayout, an LVS match of 185
devices and 13 ports, 6,249 fF of wiring capacitance and a core loop phase
margin of 63.7 to 64.8 degrees with the core extracted. ``signoff sim
signoff/corbit.toml trim --corner tt --samples 0`` on the extracted core gave
the nominal die code 8 and 4.5 to 5.4 ppm/C, as on the schematic.

The script measures three things on every build that DRC and LVS do not see,
and stops if any is off (layout/checks.py). The first is the cover of
every resistor body by li and by each metal, which must be the same for every
unit, and zero for met2 to met4. Metal over poly shifts its sheet resistance
and its drift, so a cover that differed between R1 and R2 would move R2/R1
by an amount that no simulation shows and that trim removes only at 27 C. On
this layout li covers 2.7 % of every body (the heads' li reaches 0.08 µm into
it) and no metal covers any. The second is the first and second moments of
the mirror fingers about their common centroid, which must be equal for PM0,
PM1 and PM2, so that a parabolic gradient moves all three alike. The third
is the implants' enclosure of diffusion and tap, 0.125 µm by nsdm or psdm
(the kit's nsd.5a and psd.5a), with no enclosure needed across a butted
junction. Magic reads the implants into its own diffusion types and writes
them back from those, so its DRC never sees an implant that stops short, and
the kit's KLayout deck (sky130A_mr.drc) has no such rule. The check takes the
ring of 0.125 µm round each implant's diffusion, round at the corners, and
fails on any part of it that the implant does not cover. In the CI run of
commit e2e244b, ``python3 layout/corbit_core.py`` found all 196 diffusion and
tap shapes of the drawn GDS enclosed.

Implant short at the fold tap's cut
   The n-tap strip between the fold groups is cut where the cascodes' trunk
   passes, and each piece's nsdm stopped flush with the tap at the cut: 0 µm
   against nsd.5a's 0.125 µm at two tap ends. Magic's DRC and the kit's
   KLayout deck do not check the rule, so signoff passed the layout; a
   KLayout check of nsd.5a on the GDS of commit 75814c9 found it. Every
   straight tap strip is now drawn by one function, tap_strip, whose implant
   reaches 0.125 µm past every edge, and the implant check above stops the
   build on a short end.

Metal over the resistor bodies
   The first array joined R1 through met1 stubs into the bodies and met2
   tracks along them, turned R2 between rows on met2 runs up a column, and let
   the top cell's met3 stubs cross it. Measured on its GDS with the cover
   check, met1 covered 13 to 25 % of each R1 unit against 0.8 % of R2's and
   the dummies', met2 covered 12 to 29 % of R1's units and up to 53 % of 85 of
   R2's, and met3 crossed 3 units of R1, 6 of R2 and a dummy. The array now
   has 2 µm between its rows. R1 is joined head to head, in met2 and met3
   channels between the rows, two to a gap so that links can pass each other,
   and R2 crosses an R1 unit in met3 over the inner edge of the heads. R2 turns
   between rows straight across a gap or past the row ends, and the pads of
   vref and vb leave at the top edge, those of ladtop and vd1 at the bottom.
   The array grew from 56 to 62 µm in height.

PM1 off the second moment
   With five rows, each device took each of the triples (0, 4, 8),
   (1, 5, 6) and (2, 3, 7) of pair places once or twice, and PM1 took (0, 4, 8)
   only once, so its summed squared distance from the centre was 88 pair
   pitches squared against 106 for PM0 and PM2. Six rows give each device each
   triple twice. PM0, PM1 and PM2 each need 300 µm of width in 36 fingers, so
   a finger is 8.335 µm (300.06 µm in all, within LVS's 1 %), and PM3, whose
   30 µm no longer fits the rows, is an island of 7.5 µm beside each of the
   four middle rows. The first island failed KLayout's psdm.1 (0.38 µm)
   because its p+ implant stopped 0.02 µm from the row's. The implant now
   spans the gap.

Wire in R1's path
   The extracted netlist has no wire resistance, yet every ohm between the
   amplifier's inputs and the diodes that is not matched on the va side adds
   to R1, with met3's and met4's 3.9e-3/K in place of the poly's 0.51e-3/K.
   ``python3 layout/wire_resistance.py build/gds/corbit_core.gds`` runs
   Magic's resistance extraction of the core and reads vb and va at the
   amplifier's gates. On the first layout it gave 20.1 Ω for vb, 162.9 Ω for
   R1's twelve inner links (10.3 to 15.9 Ω each, where R2's averaged 8.6 Ω),
   30.1 Ω for vd1 and 35.9 Ω for va. Most of R1's path went up to the met4
   band and back through one-cut vias. With R1 joined in its channels, vd1 on
   the strap and va and vb on 1.5 µm stubs and tracks, the present layout
   gives 2.4 Ω for vb, 20.8 Ω for the links (1.73 Ω each on average, R2's
   1.41 Ω), 6.5 Ω for vd1 and 26.6 Ω for va. Most of va's figure and part of vd1's are the emitter
   contacts inside the kit's PNP cells, one emitter for D0 against eight in
   parallel for D1. The figures are Magic's tile-by-tile estimate, and the
   same li and met1 bridges of R2 read 6 to 11 Ω in the first layout and
   1.1 to 1.2 Ω in this one, so they compare better within a layout than
   between two.

Capacitors in another order on every extraction
   Magic writes the same capacitors in another order on every extraction,
   ngspice then loads its matrix in another order, and the rounding moves
   transients: the fast start-up's settling read 17.36, 17.38 and 17.09 µs on
   three builds of one GDS, while one build run twice was bit-identical.
   flow/reduce_extracted.py now sorts every device and capacitor by its nets
   and values and renames them, so every build of one GDS gives the same
   netlist byte for byte. Two extractions of this layout reduced to identical
   files.

The curvature correction's devices
   The correction added D3, PM4 (150 µm), 36 narrow units of 0.35 by 39 µm
   and a 101st unit of R2, and grew the input pair to 4,000 µm² a device and
   the fold sources to 1,600 µm² a side. At the pair's 20 µm length a row of
   six long gates is as wide as the amplifier, so the pair has four rows of
   16.665 µm fingers with short (0.5 µm) dummies at the row ends in place of
   full-length ones, and the nfet mirror's dummies shrank to 2 µm to make room
   for the tail's second finger. The narrow units share the resistor array's
   ring, to its right, with a tap strip between the two, and D3 took a dummy's
   place in the PNP array. PM4 could not join the mirror rows without a
   seventh row, which the 40,000 µm² goal did not allow, so it stands beside
   the amplifier, in fingers of PM0's width. Its current enters VREF only
   through the curvature term, so its matching to PM0 matters far less than
   PM0's to PM1.

PM4 in fingers of its own width
   PM4 was first drawn as two 75 µm fingers. LVS passed, since it compares the
   total width, but ``signoff sim signoff/corbit.toml trim --corner tt
   --samples 0`` gave the nominal die 60 ppm/C on the extracted core against
   5 ppm/C with ``--schematic``. The kit's models are binned by the width
   of a finger, so PM4 no longer carried half of PM0's current. PM4 now has
   18 fingers of 8.335 µm, the fingers of PM0 to PM2, and the extracted core
   gives 4.5 to 5.4 ppm/C, as the schematic does.

Floating met2 in the extracted core
   The upper group of fold sources has no cascodes, yet its rows first kept
   the diode and out tracks, which then joined nothing. LVS does not see a
   net without devices, but ngspice found a singular matrix on them, the
   trim search's operating points failed and VREF fell with the code. Those
   tracks are gone from the upper group.

Latch-up spacing in the grown pair and fold
   With rows of 16.665 µm and fold rows of 20 µm, Magic found n-diffusion of
   the pair more than 15 µm from a p-tap (LU.2.1) and p-diffusion of the fold
   more than 15 µm from an n-tap (LU.3). Tail p-tap strips now run between
   all four rows of the pair, so rows 1 and 2 have their own gate bars on
   either side of the middle strip, and the fold sources are two groups of
   two 10 µm rows with an n-tap strip between them. A p+ tap must keep
   0.235 µm from a poly contact (licon.9 with psdm.5a), where an n-tap may
   come within 0.19 µm, so the pair's middle gap is wider than the mirror's.

Pair bars at the outer pairs
   Each row of the pair has three bars, and the outer two belong to one input
   with the other's between them. The first trunks reached one outer pair
   only, and LVS found five lvt devices where there are two. Each input now
   has a trunk over each outer pair and one over the middle pair, joined in
   met2 along a bar row.

Cut arrays off the grid
   The first resistor array failed KLayout's DRC with 181 mcon spacing errors
   (ct.2, 0.185 µm against 0.19 µm). The cut-array helper centred the array and
   then snapped each cut on its own, so where the slack was an odd number of
   5 nm steps some spaces came out one step short. The array's corner is now
   snapped once and every cut is placed at exact multiples of the pitch.

Latch-up spacing in the mirror array
   Magic's full rule deck checks that every p+ diffusion lies within 15 µm of
   an n-tap (LU.3). The mirror rows are 143 µm long, so an n-tap ring around the
   array was not enough. Tap strips run between the rows.

p+ taps beside poly contacts
   A p+ tap placed at the diffusion spacing from a gate's poly contact failed
   the DRC. The p+ implant around the tap must clear the poly contact as it
   does around a pfet's diffusion, so taps keep 0.235 µm from poly contacts.

Extracted core too slow to simulate
   Magic writes each finger as its own transistor, so the extracted core has
   312 of them against 40 in the schematic. ngspice took 25.4 s to run the steps
   deck at tt with that netlist, against 1.1 s with the schematic, nearly all
   of it in setting up the kit's model of each finger. The build now runs its
   own Magic extraction (flow/extract_core.tcl) and merges the fingers that
   share all four nets, model and length into one device with the summed
   width, nf and junction geometry (flow/reduce_extracted.py). Dummies, whose
   terminals are all on one net, are dropped. Every capacitor is kept. The same
   deck then ran in 1.2 s and gave the same steps to 0.1 µV. Both sign-off
   configurations simulate this netlist (``extracted``), which signoff holds to
   the schematic and to Magic's own capacitance.

Noise split lost in the extracted core
   In the whole run with the drawn core, the noise bench gave 27.7 µV rms to
   "other" and nothing to the input pair, the mirrors or the amplifier. The
   split went by instance name (xamp.xinp, xpm0), and the extracted core keeps
   none of them. Devices of the core are now grouped by kind, model and nets,
   read from the netlist that the run simulated: lvt nfets are the input
   pair, pfets gated by pgate with a drain on va, vb or vref are PM0 to PM2,
   and the rest of the core's transistors count as amplifier.
   ``signoff sim signoff/corbit.toml noise --corner tt`` then gave 53.3 µV
   from the diodes, 15.0 µV from the input pair, 12.9 µV from the mirrors,
   19.3 µV from the amplifier's other devices and PM3, and 0.4 µV from the
   resistors, 60.1 µV in all.

Model
-----

A block alone draws another die
   The kit draws each instance's mismatch as the netlist is expanded, so a
   deck with fewer devices gives a device another draw. On sample 19 at tt,
   D2 at a forced 5 µA read 0.7219236 V inside the whole corbit_analog deck
   and 0.7217793 V in a deck of corbit_core alone. With mismatch off the two
   agreed within 5 nV. Every block run of the model bench therefore uses the
   whole closed-loop circuit of the trim search, with forcing sources that
   start off and are connected to inner nets (xdut.pgate, xdut.xcore.va).
   Each block deck first reads the test pin at the picked code and fails
   unless it is within 1 µV of the search.

Gmin stepping in the mirror sweeps
   DC sweeps with the mirrors on fell back to gmin stepping at every point,
   about 0.1 s a point. Taking out the four devices of the test mux's
   transmission gates made it go away, and either leg alone brought it back.
   We did not find the mechanism, which is likely the same one that slows
   the trim bench's temperature sweeps. The mirror and amplifier runs use
   slow transient ramps instead, which agree with operating points at the
   same gate voltage to 2e-5 in mirror ratio and 3 µV in offset.

Ringing on the forced nodes
   The first ramps used the trapezoidal rule, which rang from step to step
   on the forced nodes. Two of 30 samples failed or were wrong, one by
   13.6 mV of agreement. Those transients now use Gear integration.

Fits of the block runs
   Mirror currents interpolated linearly between ramp points biased PM2/PM1
   by 3e-4 (about 0.1 mV of VREF), because the currents change twofold from
   point to point. The ratios are interpolated instead. A quadratic in ln I
   left 8 µV of error in ΔVBE (about 70 µV of VREF), and a cubic leaves about
   1 µV. Forcing the ladder's top at vbe plus an estimate of its units gave
   zero drop at code 0, which left Ron uncertain by 26 Ω. VREF and vbe are now
   held, so that R2's current runs through the ladder.

Diode ratio of the kit's PNP
   The fitted ratio exp(ΔVBE / VT) of D0 against the eight D1 is 8.26 on the
   nominal die, so ΔVBE sits 0.82 mV above VT ln 8 at 5 µA and 27 C (checked
   with the bare devices as well). Through the PTAT gain of 8.75 that is
   about 7 mV of VREF, four times the 1.8 mV that the design review expected,
   so a model that assumed VT ln 8 would miss the 3 mV agreement row by
   itself.

Curvature branches in the model's block runs
   The model now solves the loop with Rp, D3, Rs3 and Rc, each fitted from
   block runs of the same die. Three failures were met on the way. Cancelling
   the shunts in the diode sweep with the resistor values named in the netlist
   left a net negative conductance on vd3, because the simulated resistors sit
   about 6 % above the named ones, and the sweep settled at −0.66 V. Each
   cancelling conductance is now 95 % of the die's own resistor measured at
   27 C. VREF was still forced during the diode sweep, so current flowed
   through R2 into D2 and the model was 18 mV off, so that forcer is released
   before the sweep. In the yield run a temperature that had settled stopped
   the iteration for the others, and a settled temperature now stays put
   while the rest converge.

Node forced by the model bench missing from the extracted core
   On the extracted core every model run stopped with "the decks drew
   different dice": the test pin read 1.1979 V in the search and 1.1351 V in a
   block deck at code 8. vd3 was not labelled in the layout, so the extracted
   netlist named it a_…, and the bench's forcers on ``xcore.vd3`` landed on a
   node of their own. vd3 is now a probe label like va, vb and vd1, and
   ``signoff sim signoff/corbit.toml model --corner tt,slow,fast`` gives an
   agreement of 0.19 mV at most over 90 samples.

Reset of the tester port in RTL and in gates
   A bit counter left out of the clear passes the reset test on the RTL with
   no unknown output, but leaves 453 unknown output bits in the synthesised
   netlist. The RTL's ``if (frame_end)`` takes an unknown count as false, while
   the kit's flip-flop and mux models pass the unknown on. The reset test
   therefore runs on the gate netlist as well as on the RTL.

Recorded runs
-------------

Trim steps at the slow corner
   ``signoff sim signoff/corbit.toml steps --corner slow`` (ss, 1.62 V, the
   ladder at −40 and 85 C) gave a smallest step of 6.04 mV at −40 C and a
   largest of 11.15 mV at 85 C with the first mirrors, and 5.81 and 10.77 mV
   after the mirror change. Both trim step rows are met, so the lvt switches
   hold at the corner that broke the first switch sizes.

Start-up with the bias held at zero
   ``signoff sim signoff/corbit.toml held_bias --corner C`` for C = tt, slow
   and fast, at 1.62 V. A pfet holds the bias block's kick node at VDD while
   the core conducts, from the start of the supply ramp to 60 µs, and again
   from 140 to 260 µs across a power-down from 150 to 200 µs. The injector
   stays fully on through both holds at every corner (injector gate at 1.00 of
   VDD), so the core current alone never releases it.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Core current while held
        - Settling after the ramp hold
        - Settling after the power-down hold
      * - tt
        - 78.5 µA
        - 46.4 µs
        - 43.4 µs
      * - slow
        - 62.5 µA
        - 59.5 µs
        - 52.9 µs
      * - fast
        - 98.3 µA
        - 36.9 µs
        - 36.1 µs

   The settling time runs from the release of the hold until VREF stays within
   1 % of its final value. These figures are with the W/L = 300/6 mirrors and
   Gear integration (the trapezoidal rule gave 0.2 to 0.4 µs less). With the
   first mirrors the same runs settled in 26 to 42 µs.

Crossings
---------

Each block's shortest bench is run once at the crossings of the
specification's ranges, outside CI, by ``make crossings`` (``crossings/run``).
``SCHEMATIC=1 make crossings`` adds ``--schematic`` to every run, so that the
core is simulated from its schematic and not from its extraction. The
temperature and supply crossings use the sign-off configuration with ``--at``.
The cases with the passives against the transistors, and the kit's skewed MOS
corners (sf is a fast nfet with a slow pfet, fs the reverse), need corners of
their own, which ``crossings/corbit_crossings.toml`` adds to it. They are kept
out of signoff/, because every row there without a corners list would bind at
them. The slow crossing, ss at −40 C and 1.62 V, is the slow corner itself and
runs in CI.

.. list-table::
   :header-rows: 1

   * - Case
     - Command, for each BENCH
   * - ss, 85 C, 1.62 V
     - ``signoff sim signoff/corbit.toml BENCH --corner slow --at temp=85 --at vdd=1.62 --samples 4``
   * - ff, 85 C, 1.62 V
     - ``signoff sim signoff/corbit.toml BENCH --corner fast --at temp=85 --at vdd=1.62 --samples 4``
   * - ff, −40 C, 1.62 and 1.98 V
     - ``signoff sim signoff/corbit.toml BENCH --corner fast --at temp=-40 --at vdd=1.62,1.98 --samples 4``
   * - ss, resistors and capacitors low, −40 C, 1.62 V
     - ``signoff sim crossings/corbit_crossings.toml BENCH --corner slow_passives_low --samples 4``
   * - ff, resistors and capacitors high, 85 C, 1.98 V
     - ``signoff sim crossings/corbit_crossings.toml BENCH --corner fast_passives_high --samples 4``
   * - sf or fs, resistors and capacitors low or high, T = −40 or 85 C, 1.62 and 1.98 V, every bench but steps
     - ``signoff sim crossings/corbit_crossings.toml BENCH --corner P_passives_R --at temp=T --at vdd=1.62,1.98 --samples 4``
   * - sf or fs, resistors and capacitors low or high, steps
     - ``signoff sim crossings/corbit_crossings.toml steps --corner P_passives_R --at vdd=1.62,1.98 --samples 30``

P is sf or fs and R is low or high. The line bench gets no ``--at vdd``
because it sweeps its own supply. Note that ``--at`` takes one name a flag,
and a comma sweeps that name. A name given with ``--at`` replaces the row's
own ``at`` for that name only, so the steps bench runs at −40 and 85 C at
every corner of crossings/corbit_crossings.toml, and the startup bench at
1.98 V as well as 1.62 V wherever the case sets both.

The last run, ``SCHEMATIC=1 make crossings``, simulated the schematic core
with the present trim gates, because the drawn core does not yet carry the
curvature correction. Its 87 runs took 35 minutes on two cores (61
core-minutes). Every row held at every crossing and no block stopped
working, so no row was added and nothing was mended. Each figure below is
the worst that the row judged, over the nominal die for rows without samples
and over the 4 samples for rows with them, and over both supplies where the
case has two.

.. list-table:: Rows at the crossings, schematic core
   :header-rows: 1

   * - Case
     - line_regulation, worst code (≤ 5 mV/V)
     - loop_phase_margin (≥ 45°)
     - startup_settle (≤ 100 µs)
     - startup_alive (≥ 0.5 µA)
     - powerdown_current (≤ 1 µA)
     - restart_settle (≤ 100 µs)
   * - ss, 85 C
     - 2.93
     - 62.9
     - 26.0
     - 0.92
     - 0.0073
     - 11.2
   * - ff, 85 C
     - 2.98
     - 63.3
     - 23.9
     - 1.21
     - 0.22
     - 9.3
   * - ff, −40 C
     - 1.52
     - 64.8
     - 18.9
     - 0.87
     - 0.0024
     - 8.4
   * - ss, RC low
     - 1.54
     - 63.6
     - 20.2
     - 0.93
     - 0.0015
     - 9.4
   * - ff, RC high
     - 2.93
     - 63.5
     - 21.2
     - 0.87
     - 0.22
     - 10.4
   * - sf, −40 C, RC low
     - 1.51
     - 64.5
     - 19.8
     - 0.88
     - 0.0016
     - 8.8
   * - sf, 85 C, RC low
     - 2.94
     - 63.2
     - 25.4
     - 1.23
     - 0.016
     - 9.5
   * - sf, −40 C, RC high
     - 1.57
     - 64.6
     - 22.1
     - 0.63
     - 0.0016
     - 10.2
   * - sf, 85 C, RC high
     - 2.88
     - 63.4
     - 21.5
     - 0.88
     - 0.016
     - 10.7
   * - fs, −40 C, RC low
     - 1.53
     - 64.0
     - 19.3
     - 0.92
     - 0.0023
     - 8.9
   * - fs, 85 C, RC low
     - 3.08
     - 62.8
     - 27.9
     - 1.27
     - 0.25
     - 12.7
   * - fs, −40 C, RC high
     - 1.59
     - 64.0
     - 21.5
     - 0.66
     - 0.0023
     - 10.0
   * - fs, 85 C, RC high
     - 3.02
     - 63.0
     - 26.8
     - 0.91
     - 0.25
     - 10.9

The 4 samples of the rows without samples stayed inside their limits too
(line regulation at most 3.14 mV/V and phase margin at least 62.7°, both at
fs, 85 C, resistors low). VREF in power-down stayed at or below 0.016 mV.
The loop's phase margin is about 17° below the figures of the run with the
extracted core further down, at every case alike. The same loop runs at tt,
slow and fast give the same margin with the first and the present trim
gates (see the trim ladder), so the drop comes with the curvature-corrected
core and not with the ladder.

The trim step rows, smallest and largest step in mV, the worst of the
nominal die and the samples (4 at the first five cases, 30 at sf and fs):

.. list-table:: Trim steps at the crossings, schematic core
   :header-rows: 1

   * - Case
     - Temperatures
     - trim_step_min (≥ 4 mV)
     - trim_step_max (≤ 12 mV)
   * - ss, 1.62 V
     - 85 C
     - 9.07
     - 10.17
   * - ff, 1.62 V
     - 85 C
     - 9.18
     - 10.09
   * - ff, 1.62 and 1.98 V
     - −40 C
     - 5.91
     - 6.38
   * - ss, RC low, 1.62 V
     - −40 and 85 C
     - 5.84
     - 10.39
   * - ff, RC high, 1.98 V
     - −40 and 85 C
     - 5.92
     - 10.00
   * - sf, RC low, 1.62 and 1.98 V
     - −40 and 85 C
     - 5.72
     - 10.99
   * - sf, RC high, 1.62 and 1.98 V
     - −40 and 85 C
     - 5.76
     - 10.73
   * - fs, RC low, 1.62 and 1.98 V
     - −40 and 85 C
     - 5.90
     - 10.53
   * - fs, RC high, 1.62 and 1.98 V
     - −40 and 85 C
     - 5.90
     - 10.39

The block benches have no rows. Their figures are held here against the
design's own budgets: every trim pfet at most 0.15 of a unit resistor, at
most 90 Ω of summed Ron change over 1.62 to 1.98 V, and at most 1 nA of
injector leakage into pgate. Each cell is the range over the nominal die and the 4 samples, and
over both supplies where the case has two. corbit_startup and corbit_testmux
hold no kit resistor or capacitor, so their figures at sf and fs are the same
with the passives low and high, and are given once.

.. list-table:: Trim and test mux benches at the crossings, schematic core
   :header-rows: 1

   * - Case
     - trim_switches pfet_ratio_max
     - trim_switches ron_line_ohm
     - trim_switches pgate_switch_ns
     - testmux_switches ron_vref_ohm
     - testmux_switches ron_vbe_ohm
     - testmux_switches leak_na
   * - ss, 85 C
     - 0.083 to 0.084
     - 11.5 to 11.6
     - 1.47 to 1.61
     - 158
     - 97 to 98
     - 0.018 to 0.022
   * - ff, 85 C
     - 0.064
     - 4.3
     - 1.30 to 1.42
     - 122
     - 73 to 74
     - 0.16 to 0.17
   * - ff, −40 C
     - 0.041 to 0.042
     - 3.6
     - 1.07 to 1.59
     - 101 to 102
     - 37 to 101
     - 0.0025 to 0.0035
   * - ss, RC low
     - 0.077 to 0.078
     - 10.8 to 11.1
     - 1.75 to 1.87
     - 146
     - 209 to 215
     - 0.0035
   * - ff, RC high
     - 0.048
     - 4.3
     - 0.85 to 0.92
     - 122 to 123
     - 48
     - 0.065 to 0.080
   * - sf, −40 C, RC low
     - 0.097 to 0.099
     - 16.9 to 17.3
     - 1.15 to 1.74
     - 159 to 171
     - 43 to 148
     - 0.0025 to 0.0035
   * - sf, 85 C, RC low
     - 0.131 to 0.133
     - 15.7 to 15.9
     - 1.15 to 1.55
     - 163 to 170
     - 52 to 85
     - 0.081 to 0.100
   * - sf, −40 C, RC high
     - 0.073 to 0.074
     - 17.0 to 17.4
     - 0.99 to 1.61
     -
     -
     -
   * - sf, 85 C, RC high
     - 0.099 to 0.100
     - 17.5 to 24.6
     - 0.96 to 1.39
     -
     -
     -
   * - fs, −40 C, RC low
     - 0.039 to 0.040
     - 3.2
     - 1.10 to 1.73
     - 99 to 100
     - 42 to 131
     - 0.0025 to 0.0035
   * - fs, 85 C, RC low
     - 0.061 to 0.062
     - 3.9
     - 1.01 to 1.59
     - 122 to 123
     - 52 to 83
     - 0.014 to 0.35
   * - fs, −40 C, RC high
     - 0.030
     - 3.2
     - 0.85 to 1.55
     -
     -
     -
   * - fs, 85 C, RC high
     - 0.046
     - 3.9
     - 0.93 to 1.47
     -
     -
     -

The largest pfet Ron, 0.133 of a unit, is at sf, 85 C, resistors low, the
case that the pfets are sized at. At sf, 85 C, resistors high the summed Ron
change read 17.5 to 24.6 Ω over the four samples while each gate's Ron moved
by under 1 %. We did not look into that spread. Even at 6.8 µA, the most
that the ladder carries (85 C, resistors low), 24.6 Ω moves VREF by 0.17 mV
over the supply range (0.46 mV/V). The test mux error stayed below
0.00003 mV everywhere.

.. list-table:: Start-up block at the crossings, schematic core
   :header-rows: 1

   * - Case
     - inject_pgate_ua
     - off_leak_pgate_na
     - threshold_isense_ua
     - threshold_bsense_ua
     - idd_ua
     - ramp_pgate (µs)
   * - ss, 85 C
     - 3.74 to 3.78
     - 0.0015 to 0.0016
     - 0.045 to 0.053
     - 0.042 to 0.051
     - 0.19 to 0.21
     - 17.2 to 17.3
   * - ff, 85 C
     - 5.07 to 5.12
     - 0.0019 to 0.0020
     - 0.074 to 0.085
     - 0.069 to 0.083
     - 0.30 to 0.32
     - 14.5 to 14.6
   * - ff, −40 C
     - 7.91 to 13.1
     - 0.0010
     - 0.066 to 0.186
     - 0.060 to 0.182
     - 0.26 to 0.69
     - 11.2 to 11.3
   * - ss, RC low
     - 5.63 to 5.70
     - 0.0010
     - 0.042 to 0.052
     - 0.038 to 0.050
     - 0.19 to 0.21
     - 12.6
   * - ff, RC high
     - 7.76 to 7.81
     - 0.0019 to 0.0020
     - 0.148 to 0.167
     - 0.139 to 0.164
     - 0.61 to 0.65
     - 14.7 to 14.8
   * - sf, −40 C
     - 7.35 to 12.1
     - 0.0010
     - 0.052 to 0.152
     - 0.047 to 0.149
     - 0.21 to 0.57
     - 11.4 to 11.6
   * - sf, 85 C
     - 4.74 to 7.23
     - 0.0022 to 0.0024
     - 0.057 to 0.136
     - 0.053 to 0.133
     - 0.22 to 0.50
     - 14.7 to 15.2
   * - fs, −40 C
     - 6.13 to 10.6
     - 0.0010
     - 0.053 to 0.151
     - 0.048 to 0.148
     - 0.24 to 0.62
     - 12.3 to 12.4
   * - fs, 85 C
     - 4.04 to 6.46
     - 0.0014 to 0.0015
     - 0.059 to 0.137
     - 0.055 to 0.135
     - 0.27 to 0.58
     - 16.8 to 17.0

In the first crossing run, on the core before it was drawn, the start-up
thresholds reached 0.19 µA at ff, −40 C and 1.98 V, above the 0.05 to
0.15 µA then quoted in corbit_startup, because the reference pfets carry more
current at the higher supply. In the startup runs of that case the core
branch carried 4.6 µA and the bias branch 0.91 µA or more, so the senses (a
tenth and a half of those) carried about 0.46 and 0.45 µA, more than twice
the threshold. The threshold comment in corbit_startup now gives the wider
range.

An operating point of the core with the test mux left out of the deck gave
VREF 8 mV high and an erratic supply sweep. That deck had left the tester's
node with no DC path, so ngspice found the matrix singular, fell back to a
transient operating point and returned an unsettled state. A transient of the
same deck settled at 1.1994 V, as with the mux in place. Every bench keeps the
mux, whose switches give the test pin a DC path, so no bench is affected.

With the core drawn, before the curvature correction and with the first
trim gates, ``SIM_JOBS=4 make crossings`` ran the first five cases once, so
that every bench that holds the core simulated its extracted netlist (signoff
lists every other block as schematic, and corbit_core not). Every row held at
every crossing, with the figures below, each the worst of the nominal die and
4 samples.

.. list-table:: Rows at the crossings, extracted core
   :header-rows: 1

   * - Row
     - ss 85 C
     - ff 85 C
     - ff −40 C
     - ss RC low
     - ff RC high
   * - trim_step_min (≥ 4 mV)
     - 8.73
     - 8.92
     - 5.92
     - 5.72
     - 6.00
   * - trim_step_max (≤ 12 mV)
     - 10.77
     - 10.50
     - 6.61
     - 11.19
     - 10.25
   * - line_regulation, worst code (≤ 5 mV/V)
     - 2.80
     - 2.87
     - 1.64
     - 1.60
     - 2.84
   * - loop_phase_margin (≥ 45°)
     - 80.7°
     - 80.7°
     - 81.6°
     - 81.5°
     - 80.9°
   * - startup_settle (≤ 100 µs)
     - 18.5
     - 17.4
     - 21.1
     - 18.5
     - 19.5
   * - startup_alive (≥ 0.5 µA)
     - 0.92
     - 1.22
     - 0.87
     - 0.93
     - 0.87
   * - powerdown_current (≤ 1 µA)
     - 0.0080
     - 0.23
     - 0.0022
     - 0.0016
     - 0.23
   * - restart_settle (≤ 100 µs)
     - 12.1
     - 9.4
     - 11.2
     - 10.4
     - 11.7

CPU time
--------

Each figure below is the CPU time of one run on the schematic core, before
it was drawn, from ``time`` around
``signoff sim -j 1 signoff/corbit.toml BENCH --corner C``. The machine was
shared with other work while we measured (load average 1.5 to 2), so the
figures can read up to a fifth high, and before and after were compared side
by side where it mattered.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in a whole run
     - CPU a run
   * - trim
     - 90 (30 samples at 3 corners)
     - 21 to 24 s
   * - system
     - 3
     - 470 to 550 s (552 s at tt, where the old deck took 710 s beside it)
   * - startup
     - 90 (30 samples at 3 corners)
     - 3.5 to 4.8 s
   * - ctrl_frame
     - 3
     - 64 s at tt, 74 s at fast, 85 s at slow (240 s at tt before)
   * - testpin
     - 1 (fast)
     - 50 s (63 s before)
   * - current
     - 1 (tt)
     - 23 s
   * - line
     - 3
     - 15 s
   * - steps
     - 6 (3 corners at −40 and 85 C)
     - 5.7 s
   * - held_bias
     - 3
     - 4.9 s
   * - loop
     - 3
     - 3.2 s
   * - noise
     - 1 (tt)
     - 2.8 s
   * - startup_block, trim_switches, testmux_switches
     - no row holds them
     - 5.1, 2.1 and 2.2 s

CI with the buffer
   The first whole CI run with the buffer (``bash .ci/run`` in a fresh clone
   of commit 2924511) was green but took 1,798 s on 8 cores, 1,051 s of it
   in the rows and 714 s in the planted faults. The planted D1 fault reran the
   model bench's 30-sample row at every corner, 90 runs of about 16 s that
   the fault phase ran two at a time, for 12 minutes. The fault is now judged
   on model_diode_ratio_nominal, the same ratio on the nominal die, which it
   fails at every corner (7.20 to 7.21 against 7.7, ``signoff sim
   signoff/corbit.toml model --corner tt,slow,fast --samples 0`` on a patched
   copy). The 30-sample row stays as it was. The CI run of commit 2db6e8c,
   in a fresh clone, then took 1,097 s (1,025 s in the rows and 38 s in the
   faults), with the same open rows and every fault caught.

System bench
   Most of a system run is its port run, 16 frames of 20 µs. The table gives
   how long the test pin takes to settle after each frame's 7th edge, against
   its mean over the frame's read window, read from the port runs of ``system
   --corner C`` on commit 48b4997 (schematic core, before the curvature
   correction and the buffer). The read window starts 16.7 µs after the 7th
   edge.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Within 0.1 mV
        - Within 0.01 mV
        - First frame, within 0.01 mV
      * - slow
        - 5.5 to 8.8 µs
        - 9.0 to 12.7 µs
        - 16.3 µs
      * - tt
        - 4.8 to 7.8 µs
        - 8.0 to 11.3 µs
        - 15.4 µs
      * - fast
        - 4.2 to 6.7 µs
        - 7.0 to 9.9 µs
        - 13.9 µs

   The test pin does not settle in a few microseconds. The core loop's own
   settling after each code step sets the time, longest at the step from code
   7 to 8, and the first frame connects the empty 10 pF tester to VREF. At
   slow, the worst corner, the first frame leaves only 0.4 µs before its read
   window, so the frames stay at 20 µs.

   Shorter frames would also save little. The port run spends its time on the
   clock edges, about 150 time points at 5 to 10 ps on each of its 224 TCK
   edges, and not on the settling between them. Two changes cut it instead.
   The time step may now grow to 100 ns between edges (it was held at 20 ns),
   which removed a quarter of the time points and moved no reading by more
   than 0.1 µV in a three-frame run at slow. The decks with running logic now
   use the KLU solver, which was 11 % faster on the same three frames with
   readings equal within 1 nV. Side by side at tt the old deck took 710 s and
   the new one 552 s, with the same code and VREF (code 8, −0.58 mV).

ctrl_frame
   ``tran 1n 35u`` held every step at 1 ns or less, 41,246 time points for
   three frames. The bench now runs ``tran 20n 35u`` like the system bench,
   with KLU, and takes about 8,400 points, with ``frame_errors = 0`` at tt, slow
   and fast.

Trim search
   The trim search needs no transient and has none. It is 16 operating points
   and takes about 4 s of a trim run. Most of the rest is the check deck's
   three 26-point temperature sweeps. ngspice solves every point of them
   afresh by gmin stepping, because a Newton solve from the previous point
   never converges on this circuit, not even with a 20 mV supply step or a
   thousand iterations. We did not find the cause. A coarser sweep would
   weaken the box-method figure, so the trim bench is unchanged.

Whole run
   By these figures a whole run on the schematic core takes about 4,300
   core-seconds: trim 2,000, system 1,550, start-up 380, ctrl_frame 220 and the
   rest 180. The old decks, timed the same way, come to about 5,300.

   With the core drawn, ``.ci/run`` in a fresh clone on 8 cores took 960 s of
   wall time and 5,994 core-seconds (5,924 s user, 70 s system), and ended
   SIGNOFF OPEN on signoff/corbit.toml (only the unbuilt parts open) and
   SIGNOFF PASS on signoff/corbit_core.toml. Read from the run folders, a trim
   run took 36 s on average, a start-up run 7 s, a system run 512 to 530 s and
   a ctrl_frame run 77 to 86 s, all with the other jobs of the run beside
   them. The trim bench is now the largest share (about 3,200 core-seconds),
   its temperature sweeps slower still with the extracted core's nodes. The
   longest single job is still a system run, so on this machine the wall time
   is set by the three system runs and the trim runs around them.

   With the model, logic and flow benches and all four planted faults added,
   ``.ci/run`` in a fresh clone took 1,422 s of wall time and 7,266
   core-seconds, and ended SIGNOFF PASS on both configurations. The spec
   check of signoff/corbit.toml took 754 s and its faults 652 s, most of it
   the seven-diode fault, which rebuilds the core's GDS and extraction and
   reruns the model bench over 90 samples. A model run takes about 13 s and
   the flow about 70 s.

   Two such runs of the same sources, with the same seeds, did not give
   exactly the same figures. Of the figures that the README and the datasheet
   quote, four moved. At the fast corner the worst start-up settling read
   17.36 and then 17.11 µs, and the worst restart 9.44 and then 9.51 µs. The
   model's agreement on the nominal die read 0.056 and then 0.055 mV at tt,
   and 0.005 and then 0.007 mV at slow. The other quoted figures were the
   same, and the rest of the two runs' figures were not compared. The README
   and the datasheet quote the second run, which took 1,424 s and 7,560
   core-seconds and also ended SIGNOFF PASS on both configurations.

   Each run extracts the core afresh, and the extraction is not the same from
   one build to the next. Two builds of the same GDS, each made with ``make -B
   build/pex/corbit_core.spice`` and compared line by line, held the same 922
   capacitors with the same values, in another order and under other names,
   and were otherwise identical. ngspice then loads its matrix in another
   order, and the rounding of a long transient moves with it. We did not rerun
   the whole check to show that this alone explains the four figures. The
   reduction now sorts and renames every device and capacitor, and two
   extractions of one GDS give byte-identical netlists (see "Drawn core").

   With the curvature correction, the two-frame test pin bench (about 71 s
   where the old deck took 51 s) and the trim steps over 30 samples,
   ``.ci/run`` in a fresh clone of commit ce1912d took 1,452 s of wall time
   and 7,991 s of user and 133 s of system CPU. The spec check of
   signoff/corbit.toml took 933 s and its faults 495 s. It ended SIGNOFF OPEN
   on signoff/corbit.toml, with only tc_corrected open, and SIGNOFF PASS on
   signoff/corbit_core.toml.
