* corbit_buffer: unity-gain buffer from VREF to VREFBUF

* Folded cascode with an nfet_01v8_lvt pair, then an lvt pfet common-source output
* with a sink bias. The compensation capacitor runs from vout into the fold node
* foldb, so the output gate stays referred to VDD. At tt, 27 C and 1.80 V on the
* nominal schematic die:
*   pair gm 67 uS a side at 3 uA, output gm 79 uS at 10 uA, sink 10 uA
*   first-stage gain near 80 dB, so the offset moves 0.1 mV per volt of VDD
*   unity-gain frequency 0.9 to 1.5 MHz over the corners and loads, 6 pF of
*   compensation (gm over 2 pi Cc is 1.8 MHz)
*   slew about 1 V/us down on 10 pF (the sink), far faster up, where the pfet sources
*   29 uA from VDD enabled, 0.3 nA with BUFEN low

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
* Four bias units copy vbn into a local pfet diode, and every other line is
* mirrored from there, so the kick lands on these lines and never on the core
* amplifier's vbn. pbias carries about 60 pF of gates, and four units (rather
* than one) bring it up within the enable time.
xref pref vbn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 4 uA
xrefs pbias en pref VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=16 nf=8 ad=18.56 as=18.56 pd=130.32 ps=130.32 $ the fold sources' current density, 1 uA in 32 um
xpn nbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1 uA
xnd nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit nfet

* cascode lines
xnpc pcas nbias VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcd pcas pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 0.27 V across the fold sources at tt, 0.19 V at slow, 0.22 V across xcb at fast
xpnc ncas pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=32 l=16 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xncd ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ na and nb near 0.25 V at tt, 0.21 V at slow

* tail
xtail tail nbias VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=4 nf=6 ad=4.35 as=4.35 pd=31.74 ps=31.74 $ 6 uA, six units
* The capacitor holds the tail still when the sampling kick hits fb. Without it
* the tail follows fb and the pair's gate capacitance throws VREF about 50 mV,
* which the core takes over 800 ns to recover at slow.
xct tail VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF

* input pair
* vin drains into foldb, the output side of the fold, so vout rises with vin.
* 1200 um^2 a side for a pair offset sigma of about 0.22 mV. The bulk goes to VSS,
* because a bulk tied to the tail couples the kick into VREF through the gate-bulk
* capacitance as well.
xinp foldb vin tail VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=10 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ 3 uA, weak inversion
xinn folda fb tail VSS sky130_fd_pr__nfet_01v8_lvt w=120 l=10 nf=12 ad=17.4 as=17.4 pd=123.48 ps=123.48

* fold sources
* Long and wide, so they match to about 0.3 % and still saturate at 0.19 V.
* They are the largest term of the offset spread, about 0.23 mV of the 0.35 mV
* sigma at tt, with 0.22 mV from the pair and 0.18 mV from xma and xmb. A pfet_01v8
* of the same area matches better, but its larger VSG makes pbias slew 1.2 V at
* slow and the enable time grows past 14 us.
xfa folda pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=16 nf=24 ad=27.84 as=27.84 pd=198.96 ps=198.96 $ 6 uA: 3 uA for the pair and 3 uA for the cascode
xfb foldb pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=16 nf=24 ad=27.84 as=27.84 pd=198.96 ps=198.96

* pfet cascodes
* The cascode's gm must stay near or above the pair's. foldb is where the
* compensation current lands, and with a weaker cascode the loop gain flattens
* above 1 MHz and rings near 10 MHz. L = 2 because at L = 0.5 their gm/gds of 16
* (10 at fast) set the first stage's gain, and with it an offset that moved
* 1.4 mV per volt of VDD.
xca diode pcas folda VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=9.28 pd=65.16 ps=65.16 $ 2.8 uA, gm 47 uS, gm/gds 100
xcb out pcas foldb VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=9.28 pd=65.16 ps=65.16

* nfet cascode mirror
xna diode ncas na VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
xnb out ncas nb VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=4.64 pd=33.16 ps=33.16
* Twice the area puts the mirror pole inside the loop's band, and the recovery
* from the sampling kick passes 1 us at slow and fast.
xma na diode VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=16 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 385 um^2, moderate inversion so it saturates at 0.15 V
xmb nb diode VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=16 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* output stage
xout vout out VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=0.75 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ out sits at 0.79 V at slow and 1.43 V at fast, and at 0.28 V with 100 uA at slow
xsink vout nbias VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=4 nf=10 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ 10 uA

* compensation
xcc vout foldb sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF

* supply feedforward
* foldb follows VDD through pcas, so xcc draws Cc s vdd out of the pfet side while
* vout stays quiet. The matched capacitor from VDD into nb takes the same current
* off the nfet side, and the two cancel by the capacitor ratio at every corner.
* It puts a pole at nb (gm of xnb over 6 pF, near 1.7 MHz), which is why xna and
* xnb are wide and short.
xcff nb VDD sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* disable clamps
* enb falls as the buffer turns on, and xkick couples that edge into pbias, which
* saves about 1.4 us of the enable time at slow. The kick can only overshoot
* towards more current, and the pbias diode takes that back quickly.
xkick pbias enb sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ 4 pF
xcpb pbias en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpc pcas en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcout out en VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnb nbias enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnc ncas enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpull vout enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds VREFBUF at VSS while off
* The mirror's nodes are tied down too. Left floating while off, they made every
* DC point of the trim decks fall back to gmin stepping, at twice the run time.
xcdi diode enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcna na enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnm nb enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output hold on enable
* ncas comes up from pbias before nbias and pcas, so without a hold xnb pulls
* out to VSS while xcb is still off and VREFBUF overshoots towards VDD. xhold
* keeps out at VDD until pcas carries about 40 % of its current, so the loop
* slews from a biased first stage. xrdyc clears ready while off.
* xrdyp is kept small because pcas is sensitive to load. A 0.6 by 8 gate cost
* 1.4 degrees of phase margin at 5 pF and tt, and a 1.5 by 8 gate 3.4 degrees.
xrdyp ready pcas VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.1 uA once pcas is up
xrdyn ready nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=2 nf=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ 0.44 uA
xrdyc ready enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold out ready VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_vout vout VSS 5f
cw_foldb foldb VSS 2f
cw_out out VSS 2f

.ends corbit_buffer
