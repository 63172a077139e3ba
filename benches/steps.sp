* Corbit trim steps: VREF at each of the 16 codes
.include ../spice/corbit_analog.spice

* supply and pins, each pin through 1 kohm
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

* loads: VREF's own, the ADC pin on VREFBUF, and the tester on TEST
cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = vector(16)
let vref = vector(16)
let k = 0
while k < 16
  alter @e3[gain] = floor(k/8)
  alter @e2[gain] = floor(k/4) - 2*floor(k/8)
  alter @e1[gain] = floor(k/2) - 2*floor(k/4)
  alter @e0[gain] = k - 2*floor(k/2)
  op
  let const.vref[k] = v(vref)
  let k = k + 1
end
setplot const
setscale vref code
wrdata steps.txt vref
.endc
.end
