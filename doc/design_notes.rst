Design notes
============

These notes keep each design failure met while building Corbit, with its cause
and its fix, and the one-off runs that the plan asks for. Every figure is from
the schematic and names the command that made it. All runs were made on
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

Figures against the plan
------------------------

Noise
   ``signoff sim signoff/corbit.toml noise --corner tt`` gives 60.3 µV rms from
   0.1 to 10 Hz, against the 20 µV stretch goal and the plan's estimate of
   45 µV for the diodes alone. The diodes' share is 53.3 µV. Their base current
   at tt is about 0.33 µA, not the 0.26 µA of the plan, and the flicker noise
   grows with it. The amplifier adds 19.7 µV (15.2 µV of it from the input
   pair) and the mirrors 12.9 µV. The row is a stretch goal and gates nothing.

Line regulation at the fast corner
   With PM0 to PM2 at W/L = 200/4, ``signoff sim signoff/corbit.toml line
   --corner fast`` gave 1.96, 3.35 and 5.34 mV/V at codes 0, 8 and 15, a miss
   of 0.34 mV/V at code 15. An operating-point run at ff, 85 C, code 15 showed
   that the amplifier's input moved by only 23 µV/V. PM2's current rose by
   0.28 % over 1.62 to 1.98 V while PM0's rose by 0.01 %. PM2's drain is VREF,
   so it runs at 0.36 to 0.72 V of VSD against more than 1 V for PM0 and PM1,
   and at L = 4 µm its output conductance there was 1.5 times theirs.

   The mirrors are now W/L = 300/6, the same inversion level with 2.25 times the
   gate area. At L = 6 µm the output conductance of these devices is nearly the
   same at both drain voltages (within 4 % in an operating-point run at tt,
   code 8), so VDD moves all three
   currents together. The worst code now gives 2.25, 1.69 and 2.91 mV/V at
   tt, slow and fast (``line --corner C``). The new mirrors give
   PM2 about 2 % less current than PM1 at tt, which moved code 8 from 1.2002 to
   1.1914 V in the same operating-point run, so R2 went from 98 to 100 units to put code 8 back at 1.200 V. The
   larger pgate capacitance lowers the loop's unity-gain frequency from 143 to
   65 kHz at tt and raises the phase margin from 72 to 81 degrees
   (``loop --corner tt``). Start-up
   after the held bias is let go at the slow corner takes 59 µs instead of
   42 µs, still inside 100 µs (``held_bias --corner slow``). The mirror noise
   share fell from 19.5 to 12.9 µV rms (``noise --corner tt``).

Trim ladder
-----------

The segments are stacked with the LSB at vbe, so that a gate's node moves with
the code by at most the segments below it. Gate 3 has 0.6 of the other gates'
width. Its larger on-resistance cancels part of the three lower gates' at the
step from code 7 to 8, which lowered the largest step at 85 C at the slow
corner from 11.6 to 11.2 mV (``steps --corner slow``, with the first mirrors).

Drawn core
----------

layout/corbit_core.py draws corbit_core with gdstk: the PM0 to PM3 mirrors in
five rows of 10 µm fingers, the amplifier with its lvt pair in an isolated
p-well, the power-down devices, a 5 by 7 array of the kit's pnp_05v5 cell with
D0 amid the eight D1, and 125 res_high_po units with R1 spread through R2. The
blocks use metal up to met2. Every net then gets one met4 track and every pad a
met3 stub straight to it, so the wiring between blocks is a table of pads and
track heights, and the script stops if two nets' stubs or tracks touch.
``signoff run signoff/corbit_core.toml`` gave 144.10 by 180.74 µm
(26,045 µm²), no DRC error in Magic or KLayout, an LVS match of 146 devices and
13 ports, and a core loop phase margin of 80.7 to 81.6 degrees with the core
extracted.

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

Recorded runs
-------------

Trim steps at the slow corner
   ``signoff sim signoff/corbit.toml steps --corner slow`` (ss, 1.62 V, the
   ladder at −40 and 85 C) gave a smallest step of 6.04 mV at −40 C and a
   largest of 11.15 mV at 85 C with the first mirrors, and 5.81 and 10.77 mV
   after the mirror change. Both trim step rows are met, so the lvt switches
   hold at the corner that broke the plan's first switches.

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
        - 46.2 µs
        - 43.1 µs
      * - slow
        - 62.5 µA
        - 59.2 µs
        - 52.5 µs
      * - fast
        - 98.3 µA
        - 36.9 µs
        - 36.1 µs

   The settling time runs from the release of the hold until VREF stays within
   1 % of its final value. These figures are with the W/L = 300/6 mirrors. With
   the first mirrors the same runs settled in 26 to 42 µs.
