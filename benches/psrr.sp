* Corbit supply rejection of VREF at code 8, for the datasheet
.include ../spice/corbit_analog.spice

* supply with the small signal, code 8 and the mux open through 1 kohm
vdd vdd 0 dc {vdd} ac 1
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

.control
set num_threads=1
op
let vref_v = v(vref)
print vref_v
ac dec 20 1 10meg
meas ac gain_10hz find vdb(vref) at=10
meas ac gain_1khz find vdb(vref) at=1k
meas ac gain_100khz find vdb(vref) at=100k
meas ac gain_1mhz find vdb(vref) at=1meg
let psrr_10hz_db = -gain_10hz
let psrr_1khz_db = -gain_1khz
let psrr_100khz_db = -gain_100khz
let psrr_1mhz_db = -gain_1mhz
print psrr_10hz_db
print psrr_1khz_db
print psrr_100khz_db
print psrr_1mhz_db
.endc
.end
