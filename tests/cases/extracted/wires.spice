* Magic's resistance extraction, cut down by hand to one of each path

.subckt corbit_core_flat
X0 vb.t0 pgate VDD VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=6
X1 VDD pgate va.t0 VDD sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=6
X2 fa vb.t2 tail tail sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=20
X3 fb va.t2 tail tail sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=20
X4 vb.t1 n1.t0 VSS sky130_fd_pr__res_high_po_2p85 l=6
X5 n1.t1 vd1.t0 VSS sky130_fd_pr__res_high_po_2p85 l=6
X6 VSS VSS vd1.t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X7 VSS VSS vd1.t2 sky130_fd_pr__pnp_05v5_W3p40L3p40
X8 VSS VSS va.t1 sky130_fd_pr__pnp_05v5_W3p40L3p40
X9 vref.t0 m1.t0 VSS sky130_fd_pr__res_high_po_2p85 l=6
X10 m2.t0 m1.t1 VSS sky130_fd_pr__res_high_po_2p85 l=6
X11 m2.t1 ladtop VSS sky130_fd_pr__res_high_po_2p85 l=6
X12 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=6
X13 vb.t3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=39
R0 vb.t0 vb.n1 2
R1 vb.n1 vb.t1 3
R2 vb.n1 vb.t2 10
R12 vb.n1 vb.t3 5
R3 n1.t0 n1.t1 1.5
R4 vd1.t0 vd1.n1 1
R5 vd1.n1 vd1.t1 2
R6 vd1.n1 vd1.t2 2
R7 va.t0 va.n1 4
R8 va.n1 va.t1 0.5
R9 va.n1 va.t2 7
R10 m1.t0 m1.t1 1
R11 m2.t0 m2.t1 3
C0 vb.t0 VSS 1.2f
.ends
