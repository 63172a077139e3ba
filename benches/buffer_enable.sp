* Corbit buffer enabled with VREF settled, and its supply current off and on
.include ../spice/corbit_analog.spice

* the buffer has its own supply source at the same voltage
vdd vdd 0 {vdd}
vddbuf vddbuf 0 {vdd}
vpd pd_src 0 0
rpd pd_src pd 1k
r3 vdd c3 1k
r2 c2 0 1k
r1 c1 0 1k
r0 c0 0 1k
rsv sv 0 1k
rsb sb 0 1k
rsf sf 0 1k

* BUFEN rises at 20 us in 10 ns
vbufen bufen_src 0 pwl(0 0 20u 0 20.01u {vdd})
rbufen bufen_src bufen 1k

* the blocks as wired in corbit_analog
xbias vdd 0 pd kick vbn vbnc vbp vbpc bsense corbit_bias
xstartup vdd 0 pd isense bsense kick pgate corbit_startup
xcore vdd 0 pd vbn vbnc vbp vbpc pgate pgate vref ladtop vbe isense corbit_core
xtrim vdd 0 ladtop vbe c3 c2 c1 c0 corbit_trim
xtestmux vdd 0 vref vbe vrefbuf sv sb sf test corbit_testmux
xbuffer vddbuf 0 pd bufen vbn vref vrefbuf vrefbuf corbit_buffer

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p

.save v(bufen) v(vref) v(vrefbuf) i(vddbuf)
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10n 50u
wrdata buffer_enable.txt v(bufen) v(vref) v(vrefbuf) i(vddbuf)
.endc
.end
