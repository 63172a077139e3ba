* Corbit core loop gain, probed between the amplifier output and the mirror gates
.include ../spice/corbit_analog.spice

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

* the blocks as wired in corbit_analog, with the loop opened at pgate
xbias vdd 0 pd kick vbn vbnc vbp vbpc bsense corbit_bias
xstartup vdd 0 pd isense bsense kick pgate corbit_startup
xcore vdd 0 pd vbn vbnc vbp vbpc amp_out pgate vref ladtop vbe isense corbit_core
xtrim vdd 0 ladtop vbe c3 c2 c1 c0 corbit_trim
xtestmux vdd 0 vref vbe vrefbuf sv sb sbuf test corbit_testmux
xbuffer vdd 0 pd bufen vbn vref vrefbuf vrefbuf corbit_buffer

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p

* probe: series voltage, then shunt current (two runs)
vprobe amp_out pgate dc 0 ac 1
iprobe 0 amp_out dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata loop_op.txt v(vref)
ac dec 20 0.1 100meg
wrdata loop_voltage.txt v(amp_out) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 0.1 100meg
wrdata loop_current.txt v(amp_out) i(vprobe)
.endc
.end
