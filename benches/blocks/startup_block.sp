Corbit start-up block: injection, release, thresholds and supply current

* The DC instance (hold_*) has pgate and kick held at 1.0 V, the top of the range where pgate
* sits in operation, so that injection and leakage are read as currents. The transient instance
* (load_*) drives the real loads from a 10 us supply ramp.

* supplies
vbench bench 0 {vdd}
vhold hold_vdd 0 {vdd}
vload load_vdd 0 pwl(0 0 10u {vdd})

* DC instance
vhold_pd hold_pd_source 0 0
rhold_pd hold_pd_source hold_pd 1k
vhold_pgate hold_pgate 0 1.0
vhold_kick hold_kick 0 1.0
xhold hold_vdd 0 hold_pd hold_isense hold_bsense hold_kick hold_pgate corbit_startup

* sense copies, W 2 L 4, as in the core and bias
xhold_core_diode hold_core_gate hold_core_gate bench bench sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_core_copy hold_isense hold_core_gate hold_vdd hold_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ihold_core hold_core_gate 0 0
xhold_bias_diode hold_bias_gate hold_bias_gate bench bench sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_bias_copy hold_bsense hold_bias_gate hold_vdd hold_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ihold_bias hold_bias_gate 0 0

* transient instance
* PD pulses high from 100 to 150 us, and the senses come alive (bias first, then core)
* after the ramp and again after PD falls.
vload_pd load_pd_source 0 pwl(0 0 100u 0 100.01u {vdd} 150u {vdd} 150.01u 0)
rload_pd load_pd_source load_pd 1k
vload_pgate load_pgate load_pgate_port 0
vload_kick load_kick load_kick_port 0
xload load_vdd 0 load_pd load_isense load_bsense load_kick_port load_pgate_port corbit_startup

* mirror gates on pgate, 3 x 1800 um^2, and on kick, 2 x 200 um^2
xpgate_load1 load_vdd load_pgate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=300 l=6 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
xpgate_load2 load_vdd load_pgate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=300 l=6 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
xpgate_load3 load_vdd load_pgate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=300 l=6 nf=15 ad=46.4 as=46.4 pd=324.6 ps=324.6
xkick_load1 load_vdd load_kick load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkick_load2 load_vdd load_kick load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=20 l=10 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* amplifier and bias stand-ins, 1 uA pull-ups
xpull_diode pull_gate pull_gate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rpull pull_gate 0 1meg
xpull_pgate load_pgate pull_gate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpull_kick load_kick pull_gate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xload_core_diode load_core_gate load_core_gate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_core_copy load_isense load_core_gate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iload_core load_core_gate 0 pwl(0 0 60u 0 61u 0.5u 100u 0.5u 100.01u 0 190u 0 191u 0.5u)
xload_bias_diode load_bias_gate load_bias_gate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_bias_copy load_bsense load_bias_gate load_vdd load_vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iload_bias load_bias_gate 0 pwl(0 0 40u 0 41u 0.5u 100u 0.5u 100.01u 0 180u 0 181u 0.5u)

* Gear integration, because the trapezoidal rule rings from one time point to the
* next in these slow analog runs and every averaged current takes the ringing in.
.option method=gear

.control
set num_threads=1
let supply = @vhold[dc]
let alive = 0.5u

* both senses dead
op
let inject_pgate = -i(vhold_pgate) * 1e6
let inject_kick = -i(vhold_kick) * 1e6
echo "inject_pgate_ua = $&inject_pgate"
echo "inject_kick_ua = $&inject_kick"

* one sense alive, the smaller of the four injection currents
alter ihold_core dc = $&alive
op
let core_only = min(-i(vhold_pgate), -i(vhold_kick))
set core_only = "$&core_only"
alter ihold_core dc = 0
alter ihold_bias dc = $&alive
op
let bias_only = min(-i(vhold_pgate), -i(vhold_kick))
let one_alive = min($core_only, bias_only) * 1e6
echo "one_alive_inject_ua = $&one_alive"

* both alive
alter ihold_core dc = $&alive
op
let leak_pgate = -i(vhold_pgate) * 1e9
let leak_kick = -i(vhold_kick) * 1e9
let idd = -i(vhold) * 1e6
echo "off_leak_pgate_na = $&leak_pgate"
echo "off_leak_kick_na = $&leak_kick"
echo "idd_ua = $&idd"

* powered down, senses dead
alter ihold_core dc = 0
alter ihold_bias dc = 0
alter vhold_pd dc = $&supply
op
let idd_pd = -i(vhold) * 1e6
echo "idd_pd_ua = $&idd_pd"
alter vhold_pd dc = 0

* thresholds, where the pgate injection falls to half
alter ihold_bias dc = $&alive
dc ihold_core 0 0.4u 1n
let inject = -i(vhold_pgate)
let half = inject[0] / 2
meas dc core_threshold find i-sweep when inject = half fall = 1
let threshold_isense = core_threshold * 1e6
echo "threshold_isense_ua = $&threshold_isense"
alter ihold_core dc = $&alive
dc ihold_bias 0 0.4u 1n
let inject = -i(vhold_pgate)
let half = inject[0] / 2
meas dc bias_threshold find i-sweep when inject = half fall = 1
let threshold_bsense = bias_threshold * 1e6
echo "threshold_bsense_ua = $&threshold_bsense"

* ramp, release, power-down and release again
save v(load_vdd) v(load_pgate) v(load_kick) v(load_isense) v(load_bsense) v(load_pd) i(vload_pgate) i(vload_kick) v(xload.inject)
tran 50n 230u
let pgate_low = 0.3
meas tran ramp_pgate find time when v(load_pgate) = pgate_low fall = 1

.endc

.end
