* corbit_trim: 4-bit res_high_po trim ladder with bypass transmission gates

.subckt corbit_trim VDD VSS ladtop vbe code3 code2 code1 code0

* Segment order
* Segments are stacked from the LSB at vbe up to the MSB at ladtop. A gate's
* node then moves with the code by no more than the segments below it (14 units,
* 45 to 70 mV at the top gate), the least of any order. Every gate keeps close to
* the drive it was sized at, and its Ron hardly depends on the code.

* segment 0, 2 units
xr0_1 seg0_1 vbe VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr0_2 tap1 seg0_1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0

* segment 1, 4 units
xr1_1 seg1_1 tap1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_2 seg1_2 seg1_1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_3 seg1_3 seg1_2 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_4 tap2 seg1_3 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0

* segment 2, 8 units
xr2_1 seg2_1 tap2 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr2_2 seg2_2 seg2_1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr2_3 seg2_3 seg2_2 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr2_4 seg2_4 seg2_3 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr2_5 seg2_5 seg2_4 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr2_6 seg2_6 seg2_5 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr2_7 seg2_7 seg2_6 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr2_8 tap3 seg2_7 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0

* segment 3, 16 units
xr3_1 seg3_1 tap3 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_2 seg3_2 seg3_1 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_3 seg3_3 seg3_2 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_4 seg3_4 seg3_3 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_5 seg3_5 seg3_4 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_6 seg3_6 seg3_5 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_7 seg3_7 seg3_6 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_8 seg3_8 seg3_7 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_9 seg3_9 seg3_8 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_10 seg3_10 seg3_9 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_11 seg3_11 seg3_10 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_12 seg3_12 seg3_11 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_13 seg3_13 seg3_12 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_14 seg3_14 seg3_13 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_15 seg3_15 seg3_14 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0
xr3_16 ladtop seg3_15 VSS sky130_fd_pr__res_high_po w=2.85 l=6.0

* Bypass gates
* A gate is closed while its code bit is 0. The nfet sits in an isolated p-well
* tied to the lower node and the pfet's n-well goes to the upper node, so neither
* device has body effect and every junction stays reversed.
* The pfet carries the current because its VSG (the node voltage) does not move
* with VDD. Its drive is least at 85 C, where VBE is lowest, and with the slow
* pfet of sf, so the pfets are sized there with resistors low, which makes the
* unit smallest. The nfet is kept small to hold the summed Ron change over 1.62
* to 1.98 V low. At ss, -40 C, 1.62 V its VGS of 0.77 V is only gm/ID 10 in the
* lvt table at L 0.5.
* Gate 3's pfet has half the others' width. The 7 to 8 step adds
* Ron0 + Ron1 + Ron2 - Ron3 to one unit and the 3 to 4 step about one Ron, so
* Ron3 at twice the others' Ron makes the two excesses equal.
xn0 tap1 bypass0 vbe vbe sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ L 0.5 has a lower threshold than L 0.15 in this kit
xp0 vbe bypass0_b tap1 tap1 sky130_fd_pr__pfet_01v8_lvt w=396 l=0.35 nf=44 ad=57.42 as=60.03 pd=408.8 ps=427.3 $ pfet alone 0.067 of a unit at sf, 85 C, 1.62 V, resistors low
xn1 tap2 bypass1 tap1 tap1 sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xp1 tap1 bypass1_b tap2 tap2 sky130_fd_pr__pfet_01v8_lvt w=396 l=0.35 nf=44 ad=57.42 as=60.03 pd=408.8 ps=427.3 $ as gate 0
xn2 tap3 bypass2 tap2 tap2 sky130_fd_pr__nfet_01v8_lvt w=3.4 l=0.5 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xp2 tap2 bypass2_b tap3 tap3 sky130_fd_pr__pfet_01v8_lvt w=396 l=0.35 nf=44 ad=57.42 as=60.03 pd=408.8 ps=427.3 $ as gate 0
xn3 ladtop bypass3 tap3 tap3 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 tap3 bypass3_b ladtop ladtop sky130_fd_pr__pfet_01v8_lvt w=198 l=0.35 nf=22 ad=28.71 as=31.32 pd=204.4 ps=223 $ pfet alone 0.13 of a unit at sf, 85 C, 1.62 V, resistors low, against 0.15

* Gate drivers
* bypass<k> is high while code<k> is 0 and drives the nfet. The second inverter
* rebuilds code<k> for the pfet gate. Gates 0 to 2 are about 1.3 pF, so their
* second inverter has twice the width of gate 3's, and every pfet gate settles
* in under 1.9 ns at slow. Drivers use standard-threshold devices to keep their
* leakage low.
xda0 bypass0 code0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb0 bypass0 code0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc0 bypass0_b bypass0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ twice gate 3's, for 1.3 pF of pfet gate
xdd0 bypass0_b bypass0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xda1 bypass1 code1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb1 bypass1 code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc1 bypass1_b bypass1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ twice gate 3's, for 1.3 pF of pfet gate
xdd1 bypass1_b bypass1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xda2 bypass2 code2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb2 bypass2 code2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc2 bypass2_b bypass2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ twice gate 3's, for 1.3 pF of pfet gate
xdd2 bypass2_b bypass2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xda3 bypass3 code3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdb3 bypass3 code3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc3 bypass3_b bypass3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdd3 bypass3_b bypass3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads
cw_VDD VDD VSS 15f $ 150 um of supply rail
cw_ladtop ladtop VSS 5f $ 50 um to R2
cw_vbe vbe VSS 5f $ 50 um to D2 and the test mux
cw_code0 code0 VSS 8f $ 80 um from the logic
cw_code1 code1 VSS 8f $ 80 um from the logic
cw_code2 code2 VSS 8f $ 80 um from the logic
cw_code3 code3 VSS 8f $ 80 um from the logic
cw_tap1 tap1 VSS 3f $ 30 um, segment end to gate
cw_tap2 tap2 VSS 3f $ 30 um
cw_tap3 tap3 VSS 3f $ 30 um
cw_bypass0 bypass0 VSS 2f $ 20 um, driver to gate
cw_bypass1 bypass1 VSS 2f $ 20 um
cw_bypass2 bypass2 VSS 2f $ 20 um
cw_bypass3 bypass3 VSS 2f $ 20 um
cw_bypass0_b bypass0_b VSS 9f $ 90 um along the pfet fingers
cw_bypass1_b bypass1_b VSS 9f $ 90 um
cw_bypass2_b bypass2_b VSS 9f $ 90 um
cw_bypass3_b bypass3_b VSS 4f $ 45 um

* unit straps, about 5 um each
cw_seg0_1 seg0_1 VSS 0.5f
cw_seg1_1 seg1_1 VSS 0.5f
cw_seg1_2 seg1_2 VSS 0.5f
cw_seg1_3 seg1_3 VSS 0.5f
cw_seg2_1 seg2_1 VSS 0.5f
cw_seg2_2 seg2_2 VSS 0.5f
cw_seg2_3 seg2_3 VSS 0.5f
cw_seg2_4 seg2_4 VSS 0.5f
cw_seg2_5 seg2_5 VSS 0.5f
cw_seg2_6 seg2_6 VSS 0.5f
cw_seg2_7 seg2_7 VSS 0.5f
cw_seg3_1 seg3_1 VSS 0.5f
cw_seg3_2 seg3_2 VSS 0.5f
cw_seg3_3 seg3_3 VSS 0.5f
cw_seg3_4 seg3_4 VSS 0.5f
cw_seg3_5 seg3_5 VSS 0.5f
cw_seg3_6 seg3_6 VSS 0.5f
cw_seg3_7 seg3_7 VSS 0.5f
cw_seg3_8 seg3_8 VSS 0.5f
cw_seg3_9 seg3_9 VSS 0.5f
cw_seg3_10 seg3_10 VSS 0.5f
cw_seg3_11 seg3_11 VSS 0.5f
cw_seg3_12 seg3_12 VSS 0.5f
cw_seg3_13 seg3_13 VSS 0.5f
cw_seg3_14 seg3_14 VSS 0.5f
cw_seg3_15 seg3_15 VSS 0.5f

.ends corbit_trim
