* corbit_bias: self-biased current reference and cascode bias lines for corbit_amp

.subckt corbit_bias VDD VSS PD kick vbn vbnc vbp vbpc bsense

* power-down inverter
xpdp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier, 1 uA a branch
* Both nfets sit in weak to moderate inversion, so the current is about
* n VT ln(4) / rs and rises with temperature like the core's own.
xn1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit nfet, 0.2 uA/um, gm/ID 18 at L 4
xn2 kick vbn ns VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ four units
xrs ns VSS VSS sky130_fd_pr__res_high_po w=0.69 l=120 $ sets the current
xp1 kick kick VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ gm/ID 16 at L 4, VSG 1.23 V at ss -40 C leaves 0.3 V for xn2
xp2 vbn kick VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* fold source line, 3 uA into a stack of the amplifier's fold source shape, twice as wide
* Three units, so that vbp slews its 50 pF of gates about as fast as the tail turns on.
xn3 vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 w=15 l=4 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xs1 s1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=20 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xs2 vbp vbp s1 VDD sky130_fd_pr__pfet_01v8 w=80 l=20 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* pfet cascode line, 0.5 uA
xn4 vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xpc vbpc vbpc VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=16 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ W/L a sixty-fourth of the cascode's, for 0.3 V across the source stack

* nfet cascode line, 0.5 uA
xp4 vbnc kick VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnc vbnc vbnc VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L a hundred-fiftieth of the cascode's, for 0.3 V across the mirror stack

* sense copy for the start-up
xp5 bsense kick VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.5 uA

* power-down clamps
xck kick pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcp vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcpc vbpc pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcn vbn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcnc vbnc PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, 0.1 fF/um
cw_kick kick VSS 10f
cw_vbn vbn VSS 20f
cw_vbnc vbnc VSS 20f
cw_vbp vbp VSS 20f
cw_vbpc vbpc VSS 20f
cw_ns ns VSS 2f
cw_bsense bsense VSS 10f

.ends corbit_bias
