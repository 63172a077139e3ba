* Corbit test pin in test mode against VREF with the test mux open
.include ../spice/corbit.spice

* supply ramp, fuse code 8, every pin through 1 kohm
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd_src 0 0
rpd pd_src pd 1k
rbufen vdd bufen 1k
r3 vdd t3 1k
r2 t2 0 1k
r1 t1 0 1k
r0 t0 0 1k

* tester port
* Two frames at 1 MHz with 5 ns edges, each clocked by its own pulse source in series:
* sel 00 (TEST open), override, code 8, ending at 22.5 us, and then sel 01 (VREF to TEST),
* override, code 8, ending at 46.5 us. TDI moves on the falling TCK edges.
vten ten_src 0 pwl(0 0 15u 0 15.005u {vdd})
vframe1 tck_mid 0 pulse(0 {vdd} 16.5u 5n 5n 495n 1u 7)
vframe2 tck_src tck_mid pulse(0 {vdd} 40.5u 5n 5n 495n 1u 7)
vtdi tdi_src 0 pwl(0 0 18.000u 0 18.005u {vdd} 20.000u {vdd} 20.005u 0
+ 41.000u 0 41.005u {vdd} 44.000u {vdd} 44.005u 0)
rten ten_src ten 1k
rtck tck_src tck 1k
rtdi tdi_src tdi 1k

xdut vdd 0 pd bufen t3 t2 t1 t0 ten tck tdi vref vrefbuf test corbit

* loads: VREF's own, the ADC pin on VREFBUF, and the tester on TEST
* The tester's capacitor starts empty, so TEST sits near 0 V while the mux is open, and the
* open switch then leaks from VREF. VREF is read in that state, as a tester would find it.
cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p
.save v(vref) v(test)
* Gear integration with tight relative and truncation-error tolerances, because with the
* defaults the logic's flip-flops took wrong values at clock edges (design notes, "Logic at
* transistor level").
.option method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 80u 0 100n
wrdata testpin.txt v(vref) v(test)
.endc
.end
