* Corbit VREF when the fuse code changes from 7 to 8 while running, for the datasheet
.include ../spice/corbit.spice

* supply ramp, TEN low, fuse pins through 1 kohm
vdd vdd 0 pwl(0 0 10u {vdd})
vpd pd_src 0 0
rpd pd_src pd 1k
rbufen vdd bufen 1k
rten ten 0 1k
rtck tck 0 1k
rtdi tdi 0 1k

* fuse code 7 until 40 us, then 8, with 5 ns edges
vt3 t3_src 0 pwl(0 0 40u 0 40.005u {vdd})
vt2 t2_src vdd pwl(0 0 40u 0 40.005u {-vdd})
vt1 t1_src vdd pwl(0 0 40u 0 40.005u {-vdd})
vt0 t0_src vdd pwl(0 0 40u 0 40.005u {-vdd})
r3 t3_src t3 1k
r2 t2_src t2 1k
r1 t1_src t1 1k
r0 t0_src t0 1k

xdut vdd 0 pd bufen t3 t2 t1 t0 ten tck tdi vref vrefbuf test corbit

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p
.save v(vref)

.option method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
tran 10n 80u 0 50n

* levels before and after the change
meas tran vref_code7 avg v(vref) from=35u to=40u
meas tran vref_code8 avg v(vref) from=75u to=80u
let step_mv = 1000 * (vref_code8 - vref_code7)
print step_mv

* excursion and settling against the new level
let deviation = abs(v(vref) - vref_code8) / vref_code8
meas tran excursion max deviation from=40u to=80u
meas tran deviation_end max deviation from=70u to=80u
let excursion_mv = 1000 * excursion * vref_code8
print excursion_mv
if deviation_end < 0.01
  meas tran leaves_band when deviation=0.01 cross=last from=40u
  let settle_us = 1e6 * (leaves_band - 40u)
  print settle_us
else
  echo "fuse_change: VREF is still outside 1 % of its new level at the end of the run"
end
.endc
.end
