* corbit_trim bypass gates: Ron, Ron change with VDD, off leakage, gate switching

vdd VDD 0 {vdd}

* PTAT ladder current
* VT ln 8 across a 13-unit copy of R1, mirrored into ladtop, so the current follows
* temperature and the resistor corner as the core's does (5.0 uA at tt, 27 C).
bptat ptat 0 v = 8.617333e-5*(temper+273.15)*ln(8)
xr1_1 ptat r1_1 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_2 r1_1 r1_2 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_3 r1_2 r1_3 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_4 r1_3 r1_4 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_5 r1_4 r1_5 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_6 r1_5 r1_6 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_7 r1_6 r1_7 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_8 r1_7 r1_8 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_9 r1_8 r1_9 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_10 r1_9 r1_10 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_11 r1_10 r1_11 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_12 r1_11 r1_12 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
xr1_13 r1_12 r1_13 0 sky130_fd_pr__res_high_po w=2.85 l=6.0
vr1 r1_13 0 0
fladder 0 top vr1 1

* ladder, with current sensors at both ends and D2 below
vtop top ladtop 0
xdut VDD 0 ladtop vbe code3 code2 code1 code0 corbit_trim
vbottom vbe emitter 0
xd2 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* code pins, logic levels through 1 kohm
* The operating points set each pin's DC level. The transient at the end runs the
* PWL instead, which opens every gate at 10 ns and closes it at 60 ns.
vcode0 drive0 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
vcode1 drive1 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
vcode2 drive2 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
vcode3 drive3 0 dc 0 pwl(0 0 10n 0 10.1n {vdd} 60n {vdd} 60.1n 0)
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k

.option method=gear

.control
set num_threads=1
let supply = @vdd[dc]

* Operating points
* Every code at the corner supply, then at 1.62 and 1.98 V. Index 16 * s + code.
let levels = vector(3)
let levels[0] = supply
let levels[1] = 1.62
let levels[2] = 1.98
let rladder = vector(48)
let current = vector(48)
let drop0 = vector(48)
let drop1 = vector(48)
let drop2 = vector(48)
let drop3 = vector(48)
let leak = 0
let pfet_low = vector(4)
let pfet_high = vector(4)
let s = 0
while s < 3
  let level = levels[s]
  alter vdd dc = level
  let code = 0
  while code < 16
    alter vcode0 dc = level * (code - 2 * floor(code / 2))
    alter vcode1 dc = level * (floor(code / 2) - 2 * floor(code / 4))
    alter vcode2 dc = level * (floor(code / 4) - 2 * floor(code / 8))
    alter vcode3 dc = level * floor(code / 8)
    op
    let n = 16 * s + code
    let current[n] = i(vtop)
    let rladder[n] = (v(ladtop) - v(vbe)) / i(vtop)
    let drop0[n] = v(xdut.tap1) - v(vbe)
    let drop1[n] = v(xdut.tap2) - v(xdut.tap1)
    let drop2[n] = v(xdut.tap3) - v(xdut.tap2)
    let drop3[n] = v(ladtop) - v(xdut.tap3)
    if s = 0 & code = 15
      * all gates open: channel current of every switch plus what leaves the ladder
      let leak = abs(@m.xdut.xn0.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xp0.msky130_fd_pr__pfet_01v8_lvt[id])
      let leak = leak + abs(@m.xdut.xn1.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
      let leak = leak + abs(@m.xdut.xn2.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[id])
      let leak = leak + abs(@m.xdut.xn3.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xp3.msky130_fd_pr__pfet_01v8_lvt[id])
      let leak = leak + abs(i(vtop) - i(vbottom))
    end

    * pfet channel currents at code 0 and at each gate's highest node
    if s = 0 & code = 0
      let pfet_low[0] = abs(@m.xdut.xp0.msky130_fd_pr__pfet_01v8_lvt[id])
      let pfet_low[1] = abs(@m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
      let pfet_low[2] = abs(@m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[id])
      let pfet_low[3] = abs(@m.xdut.xp3.msky130_fd_pr__pfet_01v8_lvt[id])
      let pfet_high[0] = pfet_low[0]
    end
    if s = 0 & code = 1
      let pfet_high[1] = abs(@m.xdut.xp1.msky130_fd_pr__pfet_01v8_lvt[id])
    end
    if s = 0 & code = 3
      let pfet_high[2] = abs(@m.xdut.xp2.msky130_fd_pr__pfet_01v8_lvt[id])
    end
    if s = 0 & code = 7
      let pfet_high[3] = abs(@m.xdut.xp3.msky130_fd_pr__pfet_01v8_lvt[id])
    end
    let code = code + 1
  end
  let s = s + 1
end

* Ron of each gate
* Segment k with its gate open (code 15) gives the segment resistance, and with
* the gate closed the parallel value. The gate is taken at code 0 and at the code
* that lifts its node highest (all lower bits set), and the larger Ron is kept.
* The pfet alone is its gate's drop over its own channel current, at the same codes.
let ron = vector(4)
let ron_pfet = vector(4)
let k = 0
while k < 4
  if k = 0
    let drop = drop0
  end
  if k = 1
    let drop = drop1
  end
  if k = 2
    let drop = drop2
  end
  if k = 3
    let drop = drop3
  end
  let segment = drop[15] / current[15]
  let high = 2 ^ k - 1
  let parallel = drop[0] / current[0]
  let ron_low = parallel * segment / (segment - parallel)
  let parallel = drop[high] / current[high]
  let ron_high = parallel * segment / (segment - parallel)
  let pair = vector(2)
  let pair[0] = ron_low
  let pair[1] = ron_high
  let ron[k] = vecmax(pair)
  let pair[0] = drop[0] / pfet_low[k]
  let pair[1] = drop[high] / pfet_high[k]
  let ron_pfet[k] = vecmax(pair)
  let k = k + 1
end
let unit_pair = drop0[15] / current[15]
let ron0 = ron[0]
let ron1 = ron[1]
let ron2 = ron[2]
let ron3 = ron[3]
let ratio = vecmax(ron) / unit_pair
let pfet_ratio = vecmax(ron_pfet) / unit_pair

* Ron change with VDD
* The resistors do not see VDD, so the ladder change between 1.62 and 1.98 V at
* each code is the summed Ron change of the closed gates.
let line = vecmax(abs(rladder[16,31] - rladder[32,47]))
let leak_na = leak * 1e9

echo "ron0_ohm = $&ron0"
echo "ron1_ohm = $&ron1"
echo "ron2_ohm = $&ron2"
echo "ron3_ohm = $&ron3"
echo "ru_ohm = $&unit_pair"
echo "ron_ratio_max = $&ratio"
echo "pfet_ratio_max = $&pfet_ratio"
echo "ron_line_ohm = $&line"
echo "leak_na = $&leak_na"

* Gate switching
* From the code pin at half VDD until the gate is within 10 % of VDD of its new
* level, every gate opening and then closing at the corner supply.
alter vdd dc = supply
tran 10p 110n
let half = 0.5 * supply
let near_low = 0.1 * supply
let near_high = 0.9 * supply
meas tran popen0 trig v(code0) val=half rise=1 targ v(xdut.bypass0_b) val=near_high rise=1 >> switching.log
meas tran popen1 trig v(code1) val=half rise=1 targ v(xdut.bypass1_b) val=near_high rise=1 >> switching.log
meas tran popen2 trig v(code2) val=half rise=1 targ v(xdut.bypass2_b) val=near_high rise=1 >> switching.log
meas tran popen3 trig v(code3) val=half rise=1 targ v(xdut.bypass3_b) val=near_high rise=1 >> switching.log
meas tran pclose0 trig v(code0) val=half fall=1 targ v(xdut.bypass0_b) val=near_low fall=1 >> switching.log
meas tran pclose1 trig v(code1) val=half fall=1 targ v(xdut.bypass1_b) val=near_low fall=1 >> switching.log
meas tran pclose2 trig v(code2) val=half fall=1 targ v(xdut.bypass2_b) val=near_low fall=1 >> switching.log
meas tran pclose3 trig v(code3) val=half fall=1 targ v(xdut.bypass3_b) val=near_low fall=1 >> switching.log
meas tran nopen0 trig v(code0) val=half rise=1 targ v(xdut.bypass0) val=near_low fall=1 >> switching.log
meas tran nopen1 trig v(code1) val=half rise=1 targ v(xdut.bypass1) val=near_low fall=1 >> switching.log
meas tran nopen2 trig v(code2) val=half rise=1 targ v(xdut.bypass2) val=near_low fall=1 >> switching.log
meas tran nopen3 trig v(code3) val=half rise=1 targ v(xdut.bypass3) val=near_low fall=1 >> switching.log
meas tran nclose0 trig v(code0) val=half fall=1 targ v(xdut.bypass0) val=near_high rise=1 >> switching.log
meas tran nclose1 trig v(code1) val=half fall=1 targ v(xdut.bypass1) val=near_high rise=1 >> switching.log
meas tran nclose2 trig v(code2) val=half fall=1 targ v(xdut.bypass2) val=near_high rise=1 >> switching.log
meas tran nclose3 trig v(code3) val=half fall=1 targ v(xdut.bypass3) val=near_high rise=1 >> switching.log
let pgate = vector(8)
let pgate[0] = popen0
let pgate[1] = popen1
let pgate[2] = popen2
let pgate[3] = popen3
let pgate[4] = pclose0
let pgate[5] = pclose1
let pgate[6] = pclose2
let pgate[7] = pclose3
let ngate = vector(8)
let ngate[0] = nopen0
let ngate[1] = nopen1
let ngate[2] = nopen2
let ngate[3] = nopen3
let ngate[4] = nclose0
let ngate[5] = nclose1
let ngate[6] = nclose2
let ngate[7] = nclose3
let pgate_ns = vecmax(pgate) * 1e9
let ngate_ns = vecmax(ngate) * 1e9

echo "pgate_switch_ns = $&pgate_ns"
echo "ngate_switch_ns = $&ngate_ns"
.endc

.end
