corbit_ctrl frame bench: three frames at 1 MHz TCK, then TEN low

* Supply ramp and block current
vsupply vdd 0 PWL(0 0 1u 0 6u {vdd})
vidd vdd vdd_ctrl 0

* Fuse code 0101
rtrim3 trim3 0 1k
rtrim2 trim2 vdd 1k
rtrim1 trim1 0 1k
rtrim0 trim0 vdd 1k

* Tester port
* Frames, first bit first: sel 01 override 0 code 1111, then 10 1 1010, then 11 1 0011.
* TDI moves 250 ns before each rising TCK edge, and the seventh edges are at 17, 24 and 31 us.
vpd pd_source 0 0
rpd pd_source pd 1k
vten ten_source 0 PWL(0 0 10u 0 10.002u {vdd} 33u {vdd} 33.002u 0)
rten ten_source ten 1k
vtck tck_source 0 PULSE(0 {vdd} 11u 2n 2n 498n 1u 21)
rtck tck_source tck 1k
vtdi tdi_source 0 PWL(0 0
+ 11.75u 0 11.752u {vdd} 12.75u {vdd} 12.752u 0 13.75u 0 13.752u {vdd}
+ 18.75u {vdd} 18.752u 0 19.75u 0 19.752u {vdd} 21.75u {vdd} 21.752u 0
+ 22.75u 0 22.752u {vdd} 23.75u {vdd} 23.752u 0 24.75u 0 24.752u {vdd}
+ 27.75u {vdd} 27.752u 0 29.75u 0 29.752u {vdd} 32.25u {vdd} 32.252u 0)
rtdi tdi_source tdi 1k

xdut vdd_ctrl 0 pd trim3 trim2 trim1 trim0 ten tck tdi code3 code2 code1 code0 sel_vref sel_vbe sel_buf corbit_ctrl

* Next stage
* Each output drives an inverter like the ladder and mux gate drivers, and 20 fF of route.
xn3 code3_b code3 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 code3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 code2_b code2 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 code1_b code1 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn0 code0_b code0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp0 code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnr sel_vref_b sel_vref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr sel_vref_b sel_vref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb sel_vbe_b sel_vbe 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb sel_vbe_b sel_vbe vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnf sel_buf_b sel_buf 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpf sel_buf_b sel_buf vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
croute3 code3 0 20f
croute2 code2 0 20f
croute1 code1 0 20f
croute0 code0 0 20f
crouter sel_vref 0 20f
crouteb sel_vbe 0 20f
croutef sel_buf 0 20f

* Gear integration with tight relative and truncation-error tolerances: with the
* defaults the flip-flops of the logic took wrong values at clock edges (see the design notes).
.option method=gear reltol=1e-4 trtol=1 klu

.control
set num_threads=1
save v(vdd) v(code3) v(code2) v(code1) v(code0) v(sel_vref) v(sel_vbe) v(sel_buf) i(vidd)
tran 20n 35u

meas tran supply avg v(vdd) from=8u to=10u
let errors = 0

* Windows between the seventh edges
* Each output must stay within 10 % of its rail over the whole window, so a change or
* glitch while bits are shifting fails. The first 50 ns after a seventh edge are left out.
let window = 0
while window < 5
  if window = 0
    set from = 8u
    set to = 16.998u
    set high = ( code2 code0 )
    set low = ( code3 code1 sel_vref sel_vbe sel_buf )
  end
  if window = 1
    set from = 17.05u
    set to = 23.998u
    set high = ( code2 code0 sel_vref )
    set low = ( code3 code1 sel_vbe sel_buf )
  end
  if window = 2
    set from = 24.05u
    set to = 30.998u
    set high = ( code3 code1 sel_vbe )
    set low = ( code2 code0 sel_vref sel_buf )
  end
  if window = 3
    set from = 31.05u
    set to = 32.998u
    set high = ( code1 code0 sel_buf )
    set low = ( code3 code2 sel_vref sel_vbe )
  end
  if window = 4
    set from = 33.05u
    set to = 35u
    set high = ( code2 code0 )
    set low = ( code3 code1 sel_vref sel_vbe sel_buf )
  end

  foreach node $high
    meas tran level min v($node) from=$from to=$to
    if level < 0.9 * supply
      let errors = errors + 1
      echo "window $&window: $node fell to $&level V"
    end
  end
  foreach node $low
    meas tran level max v($node) from=$from to=$to
    if level > 0.1 * supply
      let errors = errors + 1
      echo "window $&window: $node rose to $&level V"
    end
  end
  let window = window + 1
end

* Static current with TEN low
meas tran idd avg i(vidd) from=34u to=35u
let idd_ua = idd * 1e6

echo "frame_errors = $&errors"
echo "idd_ua = $&idd_ua"
.endc

.end
