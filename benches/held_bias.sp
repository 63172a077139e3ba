* Corbit start-up with the bias held off while the core conducts, on the ramp and at PD release
.include ../spice/corbit_analog.spice

* supply ramp; code pins and BUFEN follow VDD through 1 kohm, selects low
vdd vdd 0 pwl(0 0 10u {vdd})
r3 vdd c3 1k
r2 vdd c2 1k
r1 vdd c1 1k
r0 vdd c0 1k
rsv sv 0 1k
rsb sb 0 1k
rsbuf sbuf 0 1k

* PD high from 150 to 200 us, 10 ns edges
vpd pd_src 0 pwl(0 0 150u 0 150.01u {vdd} 200u {vdd} 200.01u 0)
rpd pd_src pd 1k
rbufen vdd bufen 1k

xdut vdd 0 pd bufen c3 c2 c1 c0 sv sb sbuf vref vrefbuf test corbit_analog

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p

* Bias holder
* A pfet from VDD to the bias block's kick node keeps every bias mirror off until
* 60 us, and again from 140 to 260 us, across the PD pulse. It overpowers the
* injector's few uA on kick, so the core conducts while the bias stays dead.
vhold hold_src 0 pwl(0 0 60u 0 60.01u {vdd} 140u {vdd} 140.01u 0 260u 0 260.01u {vdd})
rhold hold_src hold 1k
xhold xdut.kick hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one R1 unit, to turn the R1 voltage into the core current
vunit unit 0 1
xunit unit 0 0 sky130_fd_pr__res_high_po w=2.85 l=6.0

.save v(vdd) v(vref) v(xdut.xstartup.inject) v(xdut.xcore.vb) v(xdut.xcore.vd1) i(vunit)

* Gear integration, because the trapezoidal rule rings from one time point to the
* next in these slow analog runs and every averaged current takes the ringing in.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 380u
wrdata held_bias.txt v(vdd) v(vref) v(xdut.xstartup.inject) v(xdut.xcore.vb) v(xdut.xcore.vd1) i(vunit)
.endc
.end
