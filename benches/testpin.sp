* Corbit test pin against internal VREF in test mode
.include ../spice/corbit.spice

* supply ramp; fuse code 8; every pin through 1 kohm
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd_src 0 0
rpd pd_src pd 1k
r3 vdd t3 1k
r2 t2 0 1k
r1 t1 0 1k
r0 t0 0 1k

* one frame at 1 MHz from 20 us: sel 01 (VREF), override, code 8, 5 ns edges
vten ten_src 0 pwl(0 0 15u 0 15.005u {vdd})
vtck tck_src 0 pwl(0 0 20.500u 0 20.505u {vdd} 21.000u {vdd} 21.005u 0 21.500u 0 21.505u {vdd}
+ 22.000u {vdd} 22.005u 0 22.500u 0 22.505u {vdd} 23.000u {vdd} 23.005u 0 23.500u 0 23.505u {vdd}
+ 24.000u {vdd} 24.005u 0 24.500u 0 24.505u {vdd} 25.000u {vdd} 25.005u 0 25.500u 0 25.505u {vdd}
+ 26.000u {vdd} 26.005u 0 26.500u 0 26.505u {vdd} 27.000u {vdd} 27.005u 0)
vtdi tdi_src 0 pwl(0 0 21.000u 0 21.005u {vdd} 24.000u {vdd} 24.005u 0)
rten ten_src ten 1k
rtck tck_src tck 1k
rtdi tdi_src tdi 1k

xdut vdd 0 pd t3 t2 t1 t0 ten tck tdi vref test corbit

* loads: VREF's own, and the tester on TEST
cvref vref 0 2p
rtester test tester 1k
ctester tester 0 10p
.save v(vref) v(test)
* Gear integration with tight relative and truncation-error tolerances: with the
* defaults the flip-flops of the logic took wrong values at clock edges (see the design notes).
.option method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 80u 0 100n
wrdata testpin.txt v(vref) v(test)
.endc
.end
