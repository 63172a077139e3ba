* Corbit line regulation: VREF over VDD 1.62 to 1.98 V at codes 0, 8 and 15
.include ../spice/corbit_analog.spice

* supply and pins; high code pins follow VDD through 1 kohm
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
rbufen vdd bufen 1k
e3 c3_src 0 vdd 0 0
e2 c2_src 0 vdd 0 0
e1 c1_src 0 vdd 0 0
e0 c0_src 0 vdd 0 0
r3 c3_src c3 1k
r2 c2_src c2 1k
r1 c1_src c1 1k
r0 c0_src c0 1k
rsv sv 0 1k
rsb sb 0 1k
rsbuf sbuf 0 1k

xdut vdd 0 pd bufen c3 c2 c1 c0 sv sb sbuf vref vrefbuf test corbit_analog

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* code 0
dc vdd 1.62 1.98 0.02
wrdata line_code0.txt v(vref)

* code 8
alter @e3[gain] = 1
dc vdd 1.62 1.98 0.02
wrdata line_code8.txt v(vref)

* code 15
alter @e2[gain] = 1
alter @e1[gain] = 1
alter @e0[gain] = 1
dc vdd 1.62 1.98 0.02
wrdata line_code15.txt v(vref)
.endc
.end
