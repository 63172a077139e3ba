* Corbit buffered output with 0 to 100 uA drawn from VREFBUF
.include ../spice/corbit_analog.spice

* code 8, BUFEN high, selects low
vdd vdd 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
rbufen vdd bufen 1k
r3 vdd c3 1k
r2 c2 0 1k
r1 c1 0 1k
r0 c0 0 1k
rsv sv 0 1k
rsb sb 0 1k
rsf sf 0 1k

xdut vdd 0 pd bufen c3 c2 c1 c0 sv sb sf vref vrefbuf test corbit_analog

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
iload vrefbuf 0 dc 0
rtester test tester 1k
ctester tester 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Five points, because every point of a DC sweep starts from scratch here (gmin stepping,
* about 1.3 s a point) and the load regulation is smooth, so the ends hold the worst.
dc iload 0 100u 25u
wrdata buffer_dc.txt v(vref) v(vrefbuf)
.endc
.end
