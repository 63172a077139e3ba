* Corbit buffered output under an ADC's sampling load
.include ../spice/corbit_analog.spice

* code 8, BUFEN high, selects low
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

xdut vdd 0 pd bufen c3 c2 c1 c0 sv sb sf vref vrefbuf test corbit_analog

cvref vref 0 2p
cvrefbuf vrefbuf 0 10p
rtester test tester 1k
ctester tester 0 10p

* sampling capacitor
* Between closings the capacitor is held at 0 V by a second switch, driven from the
* same control with its sense reversed.
.model sample sw vt=0.5 vh=0 ron=1 roff=1e12
.model clear sw vt=-0.5 vh=0 ron=1 roff=1e12
rsample vrefbuf sample_in 1k
ssample sample_in hold sw 0 sample
sclear hold 0 0 sw clear
chold hold 0 2p

* 20 closings of 100 ns, every 1 us from 5 us
vsw sw 0 pwl(0 0 5u 0 5.001u 1 5.1u 1 5.101u 0 6u 0 6.001u 1 6.1u 1 6.101u 0
+ 7u 0 7.001u 1 7.1u 1 7.101u 0 8u 0 8.001u 1 8.1u 1 8.101u 0
+ 9u 0 9.001u 1 9.1u 1 9.101u 0 10u 0 10.001u 1 10.1u 1 10.101u 0
+ 11u 0 11.001u 1 11.1u 1 11.101u 0 12u 0 12.001u 1 12.1u 1 12.101u 0
+ 13u 0 13.001u 1 13.1u 1 13.101u 0 14u 0 14.001u 1 14.1u 1 14.101u 0
+ 15u 0 15.001u 1 15.1u 1 15.101u 0 16u 0 16.001u 1 16.1u 1 16.101u 0
+ 17u 0 17.001u 1 17.1u 1 17.101u 0 18u 0 18.001u 1 18.1u 1 18.101u 0
+ 19u 0 19.001u 1 19.1u 1 19.101u 0 20u 0 20.001u 1 20.1u 1 20.101u 0
+ 21u 0 21.001u 1 21.1u 1 21.101u 0 22u 0 22.001u 1 22.1u 1 22.101u 0
+ 23u 0 23.001u 1 23.1u 1 23.101u 0 24u 0 24.001u 1 24.1u 1 24.101u 0)

.save v(vrefbuf) v(vref) v(sw)
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 34u 0 2n
wrdata buffer_sampling.txt v(vrefbuf) v(vref) v(sw)
.endc
.end
