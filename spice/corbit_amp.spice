* corbit_amp: folded-cascode error amplifier of the core loop

.subckt corbit_amp VDD VSS inp inn out vbn vbnc vbp vbpc

* tail
xtail tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1 uA, copy of the bias unit; gm/ID 18 at L 4 keeps VDS(sat) near 0.1 V for the 85 C common mode

* input pair
* The + input drains into the diode side of the fold, so out rises with inp.
xinp folda inp tail tail sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 800 um^2 for 0.27 mV of pair offset sigma; 0.5 uA gives gm/ID 22 (weak inversion)
xinn foldb inn tail tail sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* fold sources
* Two L = 20 devices in series make one 40 um long source. Low gm/ID at a long
* length is what keeps their offset, referred to the input, near 0.2 mV.
xpa1 pa1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA, gm/ID about 8 over L 40
xpa2 folda vbp pa1 VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58
xpb1 pb1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpb2 foldb vbp pb1 VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2 ad=5.8 as=2.9 pd=41.16 ps=20.58

* pfet cascodes
xca diode vbpc folda VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 0.5 uA, moderate inversion for a small VSD(sat)
xcb out vbpc foldb VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* nfet cascode mirror
xna diode vbnc na VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ 0.5 uA, gm/ID near 20 so out can swing down to about 0.3 V
xnb out vbnc nb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
xma1 ma1 diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, L 40: strong inversion keeps this mirror to 0.12 mV of input offset
xma2 na diode ma1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 mb1 diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 nb diode mb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends corbit_amp
