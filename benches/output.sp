* Corbit output resistance of VREF at code 8, for the datasheet
.include ../spice/corbit_analog.spice

* supply and pins; code 8 from VDD through 1 kohm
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
rsbuf sbuf 0 1k

xdut vdd 0 pd bufen c3 c2 c1 c0 sv sb sbuf vref vrefbuf test corbit_analog

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p

* a load current out of VREF, small enough to keep the loop linear
iload vref 0 0

.control
set num_threads=1
dc iload -10n 10n 1n
meas dc vref_sourcing find v(vref) at=-10n
meas dc vref_sinking find v(vref) at=10n
let rout_kohm = (vref_sourcing - vref_sinking) / 20n / 1k
print rout_kohm
.endc
.end
