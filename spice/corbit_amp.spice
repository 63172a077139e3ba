* corbit_amp: folded-cascode error amplifier of the core loop

.subckt corbit_amp VDD VSS inp inn out vbn vbnc vbp vbpc

* tail
xtail tail vbn VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=4 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 2 uA, two bias units. gm/ID 18 at L 4 keeps VDS(sat) near 0.1 V for the 85 C common mode

* input pair
* The + input drains into the diode side of the fold, so out rises with inp.
* 1 uA a side doubles the pair's gm, which halves the share of the fold sources
* and the nfet mirror in the input-referred offset. Weak inversion keeps the
* pair's own threshold term independent of the current.
xinp folda inp tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=12 ad=29 as=29 pd=203.46 ps=203.46 $ 4000 um^2 for 0.12 mV of pair offset sigma, L at the kit's longest bin
xinn foldb inn tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=20 nf=12 ad=29 as=29 pd=203.46 ps=203.46

* fold sources
* Two L = 20 devices in series make one 40 um long source of W/L 1, the shape of
* the bias line's stack at three quarters of its width. At gm/ID 8 and 1600 um^2 a
* side they add about 0.11 mV to the input-referred offset. A third device in the
* stack would halve that but puts 60 pF on vbp, which then turns the fold sources
* on after the tail and leaves the amplifier collapsed for over 80 us at slow when
* the bias is released late (see the design notes).
xpa1 pa1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ 1.5 uA: 1 uA for the pair and 0.5 uA for the cascode
xpa2 folda vbp pa1 VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpb1 pb1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16
xpb2 foldb vbp pb1 VDD sky130_fd_pr__pfet_01v8 w=40 l=20 nf=4 ad=5.8 as=5.8 pd=41.16 ps=41.16

* pfet cascodes
xca diode vbpc folda VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ 0.5 uA, moderate inversion for a small VSD(sat)
xcb out vbpc foldb VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* nfet cascode mirror
xna diode vbnc na VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ 0.5 uA, gm/ID near 20 so out can swing down to about 0.3 V
xnb out vbnc nb VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
xma1 ma1 diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series, L 40: strong inversion keeps this mirror to about 0.04 mV of input offset
xma2 na diode ma1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb1 mb1 diode VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 nb diode mb1 VSS sky130_fd_pr__nfet_01v8 w=4 l=20 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends corbit_amp
