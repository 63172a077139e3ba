* corbit_testmux: settled test-pin error, Ron and off leakage

vdd VDD 0 {vdd}

* vref as the core leaves it, 100 kohm and 2 pF
vcore core 0 1.2
vsense core feed 0
rcore feed vref 100k
ccore vref 0 2p

* vrefbuf at the same level and source resistance, with the ADC pin's 10 pF
* The buffer's own low output resistance is left out, because the weak source is the
* harder case for the pull and leakage figures.
vbuffer buffer 0 1.2
vsense_buf buffer feed_buf 0
rbuffer feed_buf vrefbuf 100k
cbuffer vrefbuf 0 10p

* vbe, bottom of the ladder
bdiode diode 0 v = 0.722 - (temper < 27 ? 1.716e-3 : 1.828e-3) * (temper - 27)
rdiode diode vbe 5k

* Selects through 1 kohm
* The step selects vref in the first transient and vrefbuf in the second, by the gains
* of the two followers. The DC sources in series are stepped for the operating points.
vstep step 0 pwl(0 0 1u 0 1.002u {vdd})
epulse_vref pulse_vref 0 step 0 1
vlevel_vref drive_vref pulse_vref 0
rsel_vref drive_vref sel_vref 1k
vlevel_vbe drive_vbe 0 0
rsel_vbe drive_vbe sel_vbe 1k
epulse_buf pulse_buf 0 step 0 0
vlevel_buf drive_buf pulse_buf 0
rsel_buf drive_buf sel_buf 1k

xdut VDD 0 vref vbe vrefbuf sel_vref sel_vbe sel_buf test corbit_testmux

* Tester, 1 kohm and 10 pF
* rhold is dropped to 1 ohm to hold the pin low for one leakage case.
rtester test probe 1k
ctester probe 0 10p
rhold probe 0 1e12

* Ron probes, idle until stepped
iprobe_vref test vref 0
iprobe_vbe test vbe 0
iprobe_buf test vrefbuf 0

* Gear integration, because the trapezoidal rule rings from one time point to the
* next in these slow analog runs and every averaged current takes the ringing in.
.option method=gear

.control
set num_threads=1
let supply = @vdd[dc]
let settled = vector(4)
let leak = vector(4)
let leak_buf = vector(4)
let ron = vector(5)

* Test-pin error
* vref selected at 1 us, the 10 pF charged from the 2 pF node, then settled.
* The pull of the mux on the vref node is printed beside it.
tran 10n 60u
let last = length(v(test)) - 1
let settled[0] = (v(test)[last] - v(vref)[last]) * 1e3
let settled[1] = (v(vref)[last] - v(core)[last]) * 1e3

* The same for vrefbuf
alter @epulse_vref[gain] = 0
alter @epulse_buf[gain] = 1
tran 10n 60u
let last = length(v(test)) - 1
let settled[2] = (v(test)[last] - v(vrefbuf)[last]) * 1e3
let settled[3] = (v(vrefbuf)[last] - v(buffer)[last]) * 1e3
alter @epulse_buf[gain] = 0

* Off leakage out of the vref and vrefbuf nodes
* vref selected, vbe selected, vrefbuf selected, then none with the test pin held low.
alter vlevel_vref dc = supply
op
let leak[0] = abs(i(vsense))
let leak_buf[0] = abs(i(vsense_buf))
alter vlevel_vref dc = 0
alter vlevel_vbe dc = supply
op
let leak[1] = abs(i(vsense))
let leak_buf[1] = abs(i(vsense_buf))
alter vlevel_vbe dc = 0
alter vlevel_buf dc = supply
op
let leak[2] = abs(i(vsense))
let leak_buf[2] = abs(i(vsense_buf))
alter vlevel_buf dc = 0
alter rhold = 1
op
let leak[3] = abs(i(vsense))
let leak_buf[3] = abs(i(vsense_buf))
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
alter iprobe_vbe dc = 0
alter vlevel_vbe dc = 0
alter vlevel_buf dc = supply
alter iprobe_buf dc = 10u
alter vbuffer dc = 1.14
op
let ron[3] = (v(vrefbuf) - v(test)) / 10u
alter vbuffer dc = 1.26
op
let ron[4] = (v(vrefbuf) - v(test)) / 10u

let error_mv = settled[0]
let vref_pull_mv = settled[1]
let ron_vref_ohm = vecmax(ron[0,1])
let ron_vbe_ohm = ron[2]
let leak_na = vecmax(leak) * 1e9
let error_vrefbuf_mv = settled[2]
let vrefbuf_pull_mv = settled[3]
let ron_vrefbuf_ohm = vecmax(ron[3,4])
let leak_vrefbuf_na = vecmax(leak_buf) * 1e9

echo "error_mv = $&error_mv"
echo "vref_pull_mv = $&vref_pull_mv"
echo "ron_vref_ohm = $&ron_vref_ohm"
echo "ron_vbe_ohm = $&ron_vbe_ohm"
echo "leak_na = $&leak_na"
echo "error_vrefbuf_mv = $&error_vrefbuf_mv"
echo "vrefbuf_pull_mv = $&vrefbuf_pull_mv"
echo "ron_vrefbuf_ohm = $&ron_vrefbuf_ohm"
echo "leak_vrefbuf_na = $&leak_vrefbuf_na"
.endc

.end
