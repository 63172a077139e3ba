* corbit_testmux: transmission-gate mux of vref, vbe and vrefbuf onto the test pin

.subckt corbit_testmux VDD VSS vref vbe vrefbuf sel_vref sel_vbe sel_buf test

* Wells
* Both legs keep their wells on the rails. A well tied to its own input would be
* forward biased whenever the test pin sits below it (the other leg selected, or
* the pin held low by the tester), and would then pull on vref or vbe.

* vref leg
* The pfet does the work (VSG 1.14 to 1.26 V). The nfet, with VSB near 1.2 V,
* only conducts at the fast corner and is kept small because at VGS = 0 it is the
* leg's one leakage path when the test pin is held low.
xnr test vref_on vref VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr test vref_on_b vref VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 146 ohm at ss -40 C, 1.62 V, vref 1.14 V

* vbe leg
* At ss, -40 C, 1.62 V with vbe at 0.84 V both devices fight body effect (VSB 0.84 V
* on the nfet, VBS 0.78 V on the pfet). The nfet carries about 70 % of the current
* there, and the leg comes to 212 ohm.
* L 0.5 on the nfet has a lower threshold than L 0.15 in this kit.
xnb test vbe_on vbe VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xpb test vbe_on_b vbe VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* vrefbuf leg
* The same switch as the vref leg, because vrefbuf sits at the same level.
xnf test vrefbuf_on vrefbuf VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf test vrefbuf_on_b vrefbuf VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* Select drivers
* The first inverter drives the pfet gate, the second the nfet gate.
xsa_vref vref_on_b sel_vref VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_vref vref_on_b sel_vref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc_vref vref_on vref_on_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsd_vref vref_on vref_on_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xsa_vbe vbe_on_b sel_vbe VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_vbe vbe_on_b sel_vbe VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc_vbe vbe_on vbe_on_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd_vbe vbe_on vbe_on_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xsa_buf vrefbuf_on_b sel_buf VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb_buf vrefbuf_on_b sel_buf VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc_buf vrefbuf_on vrefbuf_on_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsd_buf vrefbuf_on vrefbuf_on_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads
cw_VDD VDD VSS 10f $ 100 um of supply rail
cw_vref vref VSS 5f $ 50 um from the core
cw_vbe vbe VSS 5f $ 50 um from the ladder
cw_sel_vref sel_vref VSS 8f $ 80 um from the logic
cw_sel_vbe sel_vbe VSS 8f $ 80 um from the logic
cw_vrefbuf vrefbuf VSS 5f $ 50 um from the buffer
cw_sel_buf sel_buf VSS 8f $ 80 um from the logic
cw_test test VSS 20f $ 200 um to the pad
cw_vref_on vref_on VSS 2f $ 20 um
cw_vref_on_b vref_on_b VSS 3f $ 30 um
cw_vbe_on vbe_on VSS 3f $ 30 um
cw_vbe_on_b vbe_on_b VSS 3f $ 30 um
cw_vrefbuf_on vrefbuf_on VSS 2f $ 20 um
cw_vrefbuf_on_b vrefbuf_on_b VSS 3f $ 30 um

.ends corbit_testmux
