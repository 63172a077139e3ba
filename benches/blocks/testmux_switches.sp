* corbit_testmux: settled test-pin error, Ron and off leakage

vdd VDD 0 {vdd}

* vref as the core leaves it, 100 kohm and 2 pF
vcore core 0 1.2
vsense core feed 0
rcore feed vref 100k
ccore vref 0 2p

* vbe, bottom of the ladder
bdiode diode 0 v = 0.722 - (temper < 27 ? 1.716e-3 : 1.828e-3) * (temper - 27)
rdiode diode vbe 5k

* Selects through 1 kohm
* The pulse selects vref for the transient. The DC sources in series are stepped
* for the operating points after it.
vpulse_vref pulse_vref 0 pwl(0 0 1u 0 1.002u {vdd})
vlevel_vref drive_vref pulse_vref 0
rsel_vref drive_vref sel_vref 1k
vlevel_vbe drive_vbe 0 0
rsel_vbe drive_vbe sel_vbe 1k

xdut VDD 0 vref vbe sel_vref sel_vbe test corbit_testmux

* Tester, 1 kohm and 10 pF
* rhold is dropped to 1 ohm to hold the pin low for one leakage case.
rtester test probe 1k
ctester probe 0 10p
rhold probe 0 1e12

* Ron probes, idle until stepped
iprobe_vref test vref 0
iprobe_vbe test vbe 0

* Gear integration, because the trapezoidal rule rings from one time point to the
* next in these slow analog runs and every averaged current takes the ringing in.
.option method=gear

.control
set num_threads=1
let supply = @vdd[dc]
let settled = vector(2)
let leak = vector(3)
let ron = vector(3)

* Test-pin error
* vref selected at 1 us, the 10 pF charged from the 2 pF node, then settled.
* The pull of the mux on the vref node is printed beside it.
tran 10n 60u
let last = length(v(test)) - 1
let settled[0] = (v(test)[last] - v(vref)[last]) * 1e3
let settled[1] = (v(vref)[last] - v(core)[last]) * 1e3

* Off leakage out of the vref node
* vref selected, vbe selected, then neither with the test pin held low.
alter vlevel_vref dc = supply
op
let leak[0] = abs(i(vsense))
alter vlevel_vref dc = 0
alter vlevel_vbe dc = supply
op
let leak[1] = abs(i(vsense))
alter vlevel_vbe dc = 0
alter rhold = 1
op
let leak[2] = abs(i(vsense))
alter rhold = 1e12

* Ron of each leg
* 10 uA through the closed leg from its input to the test pin. The vref leg is
* taken at both ends of the untrimmed vref range and the larger value kept.
alter vlevel_vref dc = supply
alter iprobe_vref dc = 10u
alter vcore dc = 1.14
op
let ron[0] = (v(vref) - v(test)) / 10u
alter vcore dc = 1.26
op
let ron[1] = (v(vref) - v(test)) / 10u
alter vcore dc = 1.2
alter iprobe_vref dc = 0
alter vlevel_vref dc = 0
alter vlevel_vbe dc = supply
alter iprobe_vbe dc = 10u
op
let ron[2] = (v(vbe) - v(test)) / 10u

let error_mv = settled[0]
let vref_pull_mv = settled[1]
let ron_vref_ohm = vecmax(ron[0,1])
let ron_vbe_ohm = ron[2]
let leak_na = vecmax(leak) * 1e9

echo "error_mv = $&error_mv"
echo "vref_pull_mv = $&vref_pull_mv"
echo "ron_vref_ohm = $&ron_vref_ohm"
echo "ron_vbe_ohm = $&ron_vbe_ohm"
echo "leak_na = $&leak_na"
.endc

.end
