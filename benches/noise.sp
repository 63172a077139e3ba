* Corbit output noise of VREF, 0.1 to 10 Hz (.noise estimate)
.include ../spice/corbit_analog.spice

* ngspice's noise analysis stops when its input source has no AC value, and after the
* gmin stepping of this circuit it reports that as a convergence failure.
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

* KLU breaks .noise, so the sparse solver is chosen here.
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata noise_op.txt v(vref)
* The last argument keeps every device's contribution in the noise plots.
noise v(vref) vdd dec 20 0.1 10 1
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
wrdata noise_sources.txt all
.endc
.end
