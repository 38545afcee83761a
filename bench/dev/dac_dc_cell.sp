* dac static currents, all four settings at once

.include ../../netlist/dac.spice

vdd vdd 0 {vsup}
vsel sel 0 0
bbit bit 0 v = v(sel)*v(vdd)
bbitb bitb 0 v = (1 - v(sel))*v(vdd)

* one reference and two held outputs per setting
iref1 vdd r1 5u
Xdac1 vdd 0 r1 bit bitb p1 n1 dac iout=36u
vp1 p1 0 0.8
vn1 n1 0 0.8

iref2 vdd r2 5u
Xdac2 vdd 0 r2 bit bitb p2 n2 dac iout=0.18u
vp2 p2 0 0.8
vn2 n2 0 0.8

iref3 vdd r3 5u
Xdac3 vdd 0 r3 bit bitb p3 n3 dac iout=2.5u
vp3 p3 0 0.8
vn3 n3 0 0.8

iref4 vdd r4 5u
Xdac4 vdd 0 r4 bit bitb p4 n4 dac iout=0.035u
vp4 p4 0 0.8
vn4 n4 0 0.8

.control
set num_threads=1

* bit = 0, then bit = 1
dc vsel 0 1 1
let d1 = i(vp1) - i(vn1)
let d2 = i(vp2) - i(vn2)
let d3 = i(vp3) - i(vn3)
let d4 = i(vp4) - i(vn4)

* i_outp - i_outn with bit = 0 (index 0) and bit = 1 (index 1)
print d1 d2 d3 d4

* I_cell is half the step, the offset the mean
let icell_dac1_ua = 1e6*(d1[1] - d1[0])/2
let icell_dac2_ua = 1e6*(d2[1] - d2[0])/2
let icell_dac3_ua = 1e6*(d3[1] - d3[0])/2
let icell_dac4_ua = 1e6*(d4[1] - d4[0])/2
let offset_dac1_na = 1e9*(d1[1] + d1[0])/2
let offset_dac2_na = 1e9*(d2[1] + d2[0])/2
let offset_dac3_na = 1e9*(d3[1] + d3[0])/2
let offset_dac4_na = 1e9*(d4[1] + d4[0])/2
let ratio_dac1 = icell_dac1_ua/5
let ratio_dac2 = icell_dac2_ua/5
let ratio_dac3 = icell_dac3_ua/5
let ratio_dac4 = icell_dac4_ua/5
let error_dac1_pct = 100*(icell_dac1_ua/36 - 1)
let error_dac2_pct = 100*(icell_dac2_ua/0.18 - 1)
let error_dac3_pct = 100*(icell_dac3_ua/2.5 - 1)
let error_dac4_pct = 100*(icell_dac4_ua/0.035 - 1)

* net current into both outputs, bit = 1
let cm_dac1_na = 1e9*(i(vp1)[1] + i(vn1)[1])
let cm_dac2_na = 1e9*(i(vp2)[1] + i(vn2)[1])
let cm_dac3_na = 1e9*(i(vp3)[1] + i(vn3)[1])
let cm_dac4_na = 1e9*(i(vp4)[1] + i(vn4)[1])

* supply current less the four bench references
let supply_dacs_ua = 1e6*(-i(vdd)[1] - 20u)

print icell_dac1_ua icell_dac2_ua icell_dac3_ua icell_dac4_ua
print ratio_dac1 ratio_dac2 ratio_dac3 ratio_dac4
print error_dac1_pct error_dac2_pct error_dac3_pct error_dac4_pct
print offset_dac1_na offset_dac2_na offset_dac3_na offset_dac4_na
print cm_dac1_na cm_dac2_na cm_dac3_na cm_dac4_na
print supply_dacs_ua

* reference pin voltages, bit = 1
let iref_pin_dac1 = v(r1)[1]
let iref_pin_dac2 = v(r2)[1]
let iref_pin_dac3 = v(r3)[1]
let iref_pin_dac4 = v(r4)[1]
print iref_pin_dac1 iref_pin_dac2 iref_pin_dac3 iref_pin_dac4
.endc
