* corbit_startup: current-sensing start-up for the bias and the core
*
* The injector lets go only when both the core and the bias carry current. A core that
* conducts while the self-biased bias is still dead would otherwise stop the injection.

.subckt corbit_startup VDD VSS PD isense bsense kick pgate

* threshold reference, on whenever PD is low
* A long pfet with its gate on PD gives 0.1 to 0.3 uA with no bias of its own; it is the
* only current the block draws once both senses are up.
xref1 nr1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ three in series for L = 60, the kit's longest bin being 20
xref2 nr2 PD nr1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xref3 nref PD nr2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefd nref nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=8 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the sinks, so each threshold is half the reference

* sense sinks, half the reference current each
* The threshold, 0.04 to 0.19 uA over the corners and crossings, is below the 0.33 uA
* that the senses give at slow, -40 C, and far above their nA when off.
xsinkc isense nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsinkb bsense nref VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clears both sense nodes, so no gate input floats
xclrc isense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclrb bsense PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* release logic: inject = not (isense and bsense) and not PD
* nand2
xnap nab isense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbp nab bsense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnan nab isense nn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnbn nn bsense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* inverter
xabp ab nab VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xabn ab nab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* nor2 with PD
xiap ni ab VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xibp inject PD ni VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xian inject ab VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xibn inject PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* injectors
* Long nfets limit the pull to a few uA, enough to move the 40 pF of mirror gates in tens of us
* without driving the core branches to mA; L = 8 keeps the off leakage at pA.
xinjp pgate inject VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinjk kick inject VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, 0.1 fF/um
cw_nref nref VSS 5f
cw_isense isense VSS 5f
cw_bsense bsense VSS 5f
cw_inject inject VSS 10f
cw_nab nab VSS 2f
cw_ab ab VSS 2f

.ends corbit_startup
