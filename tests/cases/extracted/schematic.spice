* two pfets and a resistor
.subckt cell VDD VSS g out
xlong out g mid VDD sky130_fd_pr__pfet_01v8 w=20 l=6 nf=2
xshort out g mid VDD sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1
xr out mid VSS sky130_fd_pr__res_high_po w=2.85 l=6
.ends cell
