dac wake-up behind the gate line filter, ss -40 C 1.62 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include ../../netlist/dac.spice

vdd vdd 0 1.62
vbit bit 0 1.62
vbitb bitb 0 0

* reference switched on at 1 us with a 1 us ramp
iref1 vdd r1 pwl(0 0 1u 0 2u 5u)
Xdac1 vdd 0 r1 bit bitb p1 n1 dac iout=36u
vp1 p1 0 0.8
vn1 n1 0 0.8
iref4 vdd r4 pwl(0 0 1u 0 2u 5u)
Xdac4 vdd 0 r4 bit bitb p4 n4 dac iout=0.035u
vp4 p4 0 0.8
vn4 n4 0 0.8

.control
set num_threads=1
tran 10n 40u 0 10n
let d1 = i(vp1) - i(vn1)
let d4 = i(vp4) - i(vn4)
meas tran final1 avg d1 from=35u to=40u
meas tran final4 avg d4 from=35u to=40u
let rel1 = abs(d1/final1 - 1)
let rel4 = abs(d4/final4 - 1)

* time from the end of the ramp to 1 % and 0.1 %
meas tran t1_1pct when rel1=0.01 cross=last
meas tran t1_01pct when rel1=0.001 cross=last
meas tran t4_1pct when rel4=0.01 cross=last
meas tran t4_01pct when rel4=0.001 cross=last
let dac1_1pct_us = (t1_1pct - 2u)*1e6
let dac1_01pct_us = (t1_01pct - 2u)*1e6
let dac4_1pct_us = (t4_1pct - 2u)*1e6
let dac4_01pct_us = (t4_01pct - 2u)*1e6
print dac1_1pct_us dac1_01pct_us dac4_1pct_us dac4_01pct_us
.endc
.end
