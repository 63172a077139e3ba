* Corbit buffer loop gain, probed between VREFBUF and the buffer's feedback input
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
rsf sf 0 1k

* the blocks as wired in corbit_analog, with the buffer's loop opened at fb
xbias vdd 0 pd kick vbn vbnc vbp vbpc bsense corbit_bias
xstartup vdd 0 pd isense bsense kick pgate corbit_startup
xcore vdd 0 pd vbn vbnc vbp vbpc pgate pgate vref ladtop vbe isense corbit_core
xtrim vdd 0 ladtop vbe c3 c2 c1 c0 corbit_trim
xtestmux vdd 0 vref vbe vrefbuf sv sb sf test corbit_testmux
xbuffer vdd 0 pd bufen vbn vref fb vrefbuf corbit_buffer

cvref vref 0 2p
cload vrefbuf 0 5p
iload vrefbuf 0 dc 0
rtester test tester 1k
ctester tester 0 10p

* probe: series voltage, then shunt current (two runs)
vprobe vrefbuf fb dc 0 ac 1
iprobe 0 vrefbuf dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata buffer_loop_op.txt v(vref) v(vrefbuf)

* 5 pF, no load
ac dec 20 1 100meg
wrdata buffer_loop_5p_0u_voltage.txt v(vrefbuf) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 100meg
wrdata buffer_loop_5p_0u_current.txt v(vrefbuf) i(vprobe)

* 5 pF, 100 uA
alter iload dc = 100u
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 100meg
wrdata buffer_loop_5p_100u_voltage.txt v(vrefbuf) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 100meg
wrdata buffer_loop_5p_100u_current.txt v(vrefbuf) i(vprobe)

* 20 pF, no load
alter cload c = 20p
alter iload dc = 0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 100meg
wrdata buffer_loop_20p_0u_voltage.txt v(vrefbuf) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 100meg
wrdata buffer_loop_20p_0u_current.txt v(vrefbuf) i(vprobe)

* 20 pF, 100 uA
alter iload dc = 100u
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 1 100meg
wrdata buffer_loop_20p_100u_voltage.txt v(vrefbuf) i(vprobe)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 100meg
wrdata buffer_loop_20p_100u_current.txt v(vrefbuf) i(vprobe)
.endc
.end
