* Noise groups: a flat core as Magic extracts it (xm...), one through the amplifier's
* own subcircuit as in the schematic (xamp, xpm2), and a block outside the core

.subckt corbit_core VDD VSS PD vbn vbnc vbp vbpc amp_out pgate vref ladtop vbe isense
xm0 a_1_2_ vb tail tail sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=4
xm1 VDD pgate vref VDD sky130_fd_pr__pfet_01v8 w=300 l=6 nf=30
xm6 va pgate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=6 nf=30
xm7 isense pgate VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=6 nf=3
xm8 a_3_4_ vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20
+ nf=2
xamp VDD VSS vb va amp_out vbn vbnc vbp vbpc corbit_amp
xpm2 vref pgate VDD VDD sky130_fd_pr__pfet_01v8 w=300 l=6 nf=30
.ends corbit_core

.subckt corbit_amp VDD VSS inp inn out vbn vbnc vbp vbpc
xinp folda inp tail tail sky130_fd_pr__nfet_01v8_lvt w=40 l=20 nf=4
xpa1 pa1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=20 nf=2
.ends corbit_amp

.subckt corbit_bias VDD VSS PD kick vbn vbnc vbp vbpc bsense
xp1 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4
.ends corbit_bias
