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
xpm0 va pgate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=6 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7
xpm1 vb pgate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=6 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7
xpm2 vref pgate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=6 nf=30 ad=43.5 as=43.5 pd=308.7 ps=308.7

* start-up sense copy, a tenth of a branch
xpm3 isense pgate VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=6 nf=3 ad=8.7 as=4.35 pd=61.74 ps=30.87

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
* R2 is 100 units, from runs at tt and 27 C. With L 4 mirrors 100 units put code 8 at
* 1.2085 V and 98 at 1.2002 V. The L 6 mirrors give PM2 2 % less current than PM1, so
* 98 units fell to 1.1914 V, and R2 went back to 100.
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
xr2_25 r2_24 ladtop VSS corbit_runit4
xd2 VSS VSS vbe sky130_fd_pr__pnp_05v5_W3p40L3p40

* error amplifier: + on the R1 side, so pgate rises when the branch current is high
xamp VDD VSS vb va amp_out vbn vbnc vbp vbpc corbit_amp

* power-down clamps: pgate to VDD, VREF to VSS
xcpg pgate pdb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcvr vref PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71

.ends corbit_core
