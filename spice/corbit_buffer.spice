* corbit_buffer: unity-gain buffer from VREF to VREFBUF

* Folded cascode with an nfet_01v8_lvt pair, then an lvt pfet common-source output
* with a sink bias. The compensation capacitor runs from vout into the fold node
* foldb, so the output gate stays referred to VDD. At tt, 27 C and 1.80 V, from the
* nominal schematic die:
*   pair gm 34 uS a side, output gm 89 uS at 12 uA, sink gm 225 uS
*   GBW 1.6 to 2.5 MHz over the corners, 2.45 pF of compensation
*   slew 5 V/us down (12 uA into 2.45 pF), far faster up, where the pfet sources
*   26 uA from VDD enabled, 0.3 nA with BUFEN low

.subckt corbit_buffer VDD VSS PD BUFEN vbn vin fb vout

* enable decode, en = BUFEN and not PD
xbip bufenb BUFEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbin bufenb BUFEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnp1 nor1 bufenb VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnp2 en PD nor1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnn1 en bufenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnn2 en PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenp enb en VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enb en VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* own bias lines
* One unit nfet copies vbn into a local pfet diode, and every other line is
* mirrored from there. The kick then lands on these lines and never on the core
* amplifier's vbn.
xref pref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA, the bias unit
xrefs pbias en pref VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt so the fold sources keep 0.25 V of VSD at ss, -40 C, 1.62 V
xpn nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* cascode lines
xnpc pcas nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcd pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.25 V across the fold sources at slow, 0.40 V at fast
xpnc ncas pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncd ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ puts na and nb near 0.14 V at slow

* tail
xtail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 4 uA

* input pair
* vin drains into foldb, the output side of the fold, so vout rises with vin.
* The pair is kept at 200 um^2 a side. At 800 um^2 its gate capacitance tied
* VREF's 100 kohm node into the loop and the loop gain peaked above 0 dB near
* 18 MHz at slow.
xinp foldb vin tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 2 uA, gm/ID 17
xinn folda fb tail tail sky130_fd_pr__nfet_01v8_lvt w=20 l=10 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fold sources
xfa folda pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ 5 uA: 2 uA for the pair and 3 uA for the cascode
xfb foldb pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74

* pfet cascodes
* 3 uA and a wide, short device give foldb a low impedance (about 20 kohm), which
* the compensation needs. With 1 uA the inner loop through the capacitor rang
* near 10 MHz.
xca diode pcas folda VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xcb out pcas foldb VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16

* nfet cascode mirror
xna diode ncas na VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb out ncas nb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma na diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small, because its gate capacitance sets a pole in the fb path
xmb nb diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
xout vout out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.75 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ out at 0.77 V at slow and 1.39 V at fast, and 0.27 V with 100 uA at slow
xsink vout nbias VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=4 nf=12 ad=8.7 as=8.7 pd=63.48 ps=63.48 $ 12 uA, pulls vout down after an overshoot

* compensation
xcc vout foldb sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.45 pF

* disable clamps
xcpb pbias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpc pcas en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcout out en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnb nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnc ncas enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull vout enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds VREFBUF at VSS while off

* wire loads
cw_vout vout VSS 5f
cw_foldb foldb VSS 2f
cw_out out VSS 2f

.ends corbit_buffer
