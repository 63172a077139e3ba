* corbit_trim bypass gates: Ron, Ron change with VDD, off leakage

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
vcode0 drive0 0 0
vcode1 drive1 0 0
vcode2 drive2 0 0
vcode3 drive3 0 0
rcode0 drive0 code0 1k
rcode1 drive1 code1 1k
rcode2 drive2 code2 1k
rcode3 drive3 code3 1k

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
    let code = code + 1
  end
  let s = s + 1
end

* Ron of each gate
* Segment k with its gate open (code 15) gives the segment resistance, and with
* the gate closed the parallel value. The gate is taken at code 0 and at the code
* that lifts its node highest (all lower bits set), and the larger Ron is kept.
let ron = vector(4)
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
  let k = k + 1
end
let unit_pair = drop0[15] / current[15]
let ron0 = ron[0]
let ron1 = ron[1]
let ron2 = ron[2]
let ron3 = ron[3]
let ratio = vecmax(ron) / unit_pair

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
echo "ron_line_ohm = $&line"
echo "leak_na = $&leak_na"
.endc

.end
