* Corbit supply current, settled, in the application (TEN low, fuse code 8)
.include ../spice/corbit.spice

vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd_src 0 0
rpd pd_src pd 1k
rbufen vdd bufen 1k
r3 vdd t3 1k
r2 t2 0 1k
r1 t1 0 1k
r0 t0 0 1k
rten ten 0 1k
rtck tck 0 1k
rtdi tdi 0 1k

xdut vdd 0 pd bufen t3 t2 t1 t0 ten tck tdi vref vrefbuf test corbit

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p
.save v(vref) i(vdd)

* Gear integration, because the trapezoidal rule rings from one time point to the
* next in these slow analog runs and every averaged current takes the ringing in.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 150u
wrdata current.txt v(vref) i(vdd)
.endc
.end
