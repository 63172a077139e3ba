* Corbit start-up from a 10 us supply ramp, then power-down and restart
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

* PD high from 300 to 350 us, 10 ns edges
vpd pd_src 0 pwl(0 0 300u 0 300.01u {vdd} 350u {vdd} 350.01u 0)
rpd pd_src pd 1k
rbufen vdd bufen 1k

xdut vdd 0 pd bufen c3 c2 c1 c0 sv sb sbuf vref vrefbuf test corbit_analog

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p

* one R1 unit and one bias resistor, to turn branch voltages into currents
vunit unit 0 1
xunit unit 0 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
vrbias rbias 0 1
xrbias rbias 0 0 sky130_fd_pr__res_high_po w=0.69 l=120

.save v(vref) v(vrefbuf) i(vdd) v(xdut.xcore.vb) v(xdut.xcore.vd1) v(xdut.xbias.ns) i(vunit) i(vrbias)

* Gear integration, because the trapezoidal rule rings from one time point to the
* next in these slow analog runs and every averaged current takes the ringing in.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 500u
wrdata startup.txt v(vref) v(vrefbuf) i(vdd) v(xdut.xcore.vb) v(xdut.xcore.vd1) v(xdut.xbias.ns) i(vunit) i(vrbias)
.endc
.end
