* corbit_core: PTAT core, mirrors, output branch and error amplifier

.include corbit_amp.spice

* one resistor unit, shared by R1, R2 and the trim ladder so that their ratios hold
.subckt corbit_runit a b sub
xr a b sub sky130_fd_pr__res_high_po w=2.85 l=6.0 $ 828 ohm at 27 C
.ends corbit_runit

* four units in series
.subckt corbit_runit4 a b sub
x1 a n1 sub corbit_runit
x2 n1 n2 sub corbit_runit
x3 n2 n3 sub corbit_runit
x4 n3 b sub corbit_runit
.ends corbit_runit4

* narrow unit for the curvature branch and the D0 shunt, 37.2 kohm at 27 C
.subckt corbit_rnarrow a b sub
xr a b sub sky130_fd_pr__res_high_po w=0.35 l=39
.ends corbit_rnarrow

* four narrow units in series
.subckt corbit_rnarrow4 a b sub
x1 a n1 sub corbit_rnarrow
x2 n1 n2 sub corbit_rnarrow
x3 n2 n3 sub corbit_rnarrow
x4 n3 b sub corbit_rnarrow
.ends corbit_rnarrow4

.subckt corbit_core VDD VSS PD vbn vbnc vbp vbpc amp_out pgate vref ladtop vbe isense

* power-down inverter
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

* mirrors PM0 to PM2, 5 uA each at 27 C
* Moderate inversion (W/L 50, gm/ID 17) keeps pgate at 0.45 V or more at ss, -40 C, 1.62 V.
* L is 6, not 4, for line regulation. PM2's drain is VREF, so it runs at 0.4 to 0.8 V of
* VSD against about 1.1 V for PM0 and PM1. At L 4 its output conductance there was 1.5 times
* theirs and VREF moved 5.3 mV/V at ff, 85 C, code 15. At L 6 the two are within 4 %.
* 1800 um^2 each gives about 0.13 mV of threshold sigma.
xpm0 va pgate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=6 nf=36 ad=43.51 as=43.51 pd=310.5 ps=310.5
xpm1 vb pgate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=6 nf=36 ad=43.51 as=43.51 pd=310.5 ps=310.5
xpm2 vref pgate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=6 nf=36 ad=43.51 as=43.51 pd=310.5 ps=310.5

* start-up sense copy, a tenth of a branch
xpm3 isense pgate VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=6 nf=4 ad=8.7 as=8.7 pd=62.32 ps=62.32

* D0, and D1 as eight separate devices for the 1:8 ratio
xd0 VSS VSS va sky130_fd_pr__pnp_05v5_W3p40L3p40
xd1a VSS VSS vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd1b VSS VSS vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd1c VSS VSS vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd1d VSS VSS vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd1e VSS VSS vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd1f VSS VSS vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd1g VSS VSS vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40
xd1h VSS VSS vd1 sky130_fd_pr__pnp_05v5_W3p40L3p40

* R1, 13 units: VT ln 8 / R1 = 5.0 uA at 27 C
xr1a vb r1a VSS corbit_runit4
xr1b r1a r1b VSS corbit_runit4
xr1c r1b r1c VSS corbit_runit4
xr1d r1c vd1 VSS corbit_runit

* output branch: R2 above the trim ladder, D2 below it
* R2 is 101 units, from runs at tt and 27 C, so that code 8 sits at 1.200 V with the
* curvature branches in place. The mirror current there includes the part that Rp drains
* from D0, and the 101st unit sits at ladtop.
xr2_01 vref r2_01 VSS corbit_runit4
xr2_02 r2_01 r2_02 VSS corbit_runit4
xr2_03 r2_02 r2_03 VSS corbit_runit4
xr2_04 r2_03 r2_04 VSS corbit_runit4
xr2_05 r2_04 r2_05 VSS corbit_runit4
xr2_06 r2_05 r2_06 VSS corbit_runit4
xr2_07 r2_06 r2_07 VSS corbit_runit4
xr2_08 r2_07 r2_08 VSS corbit_runit4
xr2_09 r2_08 r2_09 VSS corbit_runit4
xr2_10 r2_09 r2_10 VSS corbit_runit4
xr2_11 r2_10 r2_11 VSS corbit_runit4
xr2_12 r2_11 r2_12 VSS corbit_runit4
xr2_13 r2_12 r2_13 VSS corbit_runit4
xr2_14 r2_13 r2_14 VSS corbit_runit4
xr2_15 r2_14 r2_15 VSS corbit_runit4
xr2_16 r2_15 r2_16 VSS corbit_runit4
xr2_17 r2_16 r2_17 VSS corbit_runit4
xr2_18 r2_17 r2_18 VSS corbit_runit4
xr2_19 r2_18 r2_19 VSS corbit_runit4
xr2_20 r2_19 r2_20 VSS corbit_runit4
xr2_21 r2_20 r2_21 VSS corbit_runit4
xr2_22 r2_21 r2_22 VSS corbit_runit4
xr2_23 r2_22 r2_23 VSS corbit_runit4
xr2_24 r2_23 r2_24 VSS corbit_runit4
xr2_25 r2_24 r2_25 VSS corbit_runit4
xr2_26 r2_25 ladtop VSS corbit_runit
xd2 VSS VSS vbe sky130_fd_pr__pnp_05v5_W3p40L3p40

* Curvature correction
* With D2 at a plain PTAT current the output has zero slope near 1.23 V, and
* trimmed to 1.200 V it keeps about -0.1 mV/K. Two branches move the zero slope
* to 1.200 V and take out most of the bow that is left there.
*
* Rp drains a VBE-proportional current from D0 alone. The loop then sets a
* mirror current with less of the CTAT part of VBE in it, which lowers the
* weight of VBE in VREF below one and tilts the trimmed output upward.
*
* D3 runs from a half-branch copy of the mirror with Rs3 taking about 65 % of
* it at 27 C, so its current is affine in T rather than PTAT. VBE3 - VBE0 then
* carries a concave term, and Rc feeds it into vb, where a current lowers VREF
* by about 1.5 K R1 per ampere. The result is a convex term that cancels most
* of D2's bow. Its linear part tilts VREF down, and Rp is sized against it.
*
* Slope and bow come from resistor ratios and diode laws only, so they hold
* over the resistor corners. Sizes are from the nominal die at tt on the
* schematic (see the design notes).
xpm4 vd3 pgate VDD VDD sky130_fd_pr__pfet_01v8 w=150 l=6 nf=18 ad=43.51 as=21.75 pd=310.5 ps=155.25 $ 2.5 uA, half a branch, same L as PM0 to PM2
xd3 VSS VSS vd3 sky130_fd_pr__pnp_05v5_W3p40L3p40

* Rs3, 11 units: 409 kohm
xrs3_1 vd3 rs3_1 VSS corbit_rnarrow4
xrs3_2 rs3_1 rs3_2 VSS corbit_rnarrow4
xrs3_3 rs3_2 rs3_3 VSS corbit_rnarrow
xrs3_4 rs3_3 rs3_4 VSS corbit_rnarrow
xrs3_5 rs3_4 VSS VSS corbit_rnarrow

* Rc, 3 units: 112 kohm
xrc_1 vd3 rc_1 VSS corbit_rnarrow
xrc_2 rc_1 rc_2 VSS corbit_rnarrow
xrc_3 rc_2 vb VSS corbit_rnarrow

* Rp, 22 units: 819 kohm. One unit more or less moves the trimmed slope by about 15 uV/K.
xrp_1 va rp_1 VSS corbit_rnarrow4
xrp_2 rp_1 rp_2 VSS corbit_rnarrow4
xrp_3 rp_2 rp_3 VSS corbit_rnarrow4
xrp_4 rp_3 rp_4 VSS corbit_rnarrow4
xrp_5 rp_4 rp_5 VSS corbit_rnarrow4
xrp_6 rp_5 rp_6 VSS corbit_rnarrow
xrp_7 rp_6 VSS VSS corbit_rnarrow

* error amplifier: + on the R1 side, so pgate rises when the branch current is high
xamp VDD VSS vb va amp_out vbn vbnc vbp vbpc corbit_amp

* power-down clamps: pgate to VDD, VREF to VSS
xcpg pgate pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvr vref PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

.ends corbit_core
