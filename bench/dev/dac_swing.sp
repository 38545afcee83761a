dac output compliance, ss -40 C 1.62 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include ../../netlist/dac.spice

vdd vdd 0 1.62
vsel sel 0 0
bbit bit 0 v = v(sel)*v(vdd)
bbitb bitb 0 v = (1 - v(sel))*v(vdd)

* outputs 0.3 V apart around a swept common mode, both ways round
vcm cm 0 0.8
vhi hi cm 0.15
vlo cm lo 0.15

iref1 vdd r1 5u
Xdac1 vdd 0 r1 bit bitb p1 n1 dac iout=36u
vp1 p1 hi 0
vn1 n1 lo 0
iref1b vdd r1b 5u
Xdac1b vdd 0 r1b bit bitb p1b n1b dac iout=36u
vp1b p1b lo 0
vn1b n1b hi 0

iref4 vdd r4 5u
Xdac4 vdd 0 r4 bit bitb p4 n4 dac iout=0.035u
vp4 p4 hi 0
vn4 n4 lo 0
iref4b vdd r4b 5u
Xdac4b vdd 0 r4b bit bitb p4b n4b dac iout=0.035u
vp4b p4b lo 0
vn4b n4b hi 0

.control
set num_threads=1
dc vcm 0.6 1.0 0.1 vsel 0 1 1
let d1 = i(vp1) - i(vn1)
let d1b = i(vp1b) - i(vn1b)
let d4 = i(vp4) - i(vn4)
let d4b = i(vp4b) - i(vn4b)

* I_cell at each common mode, outer index is the bit
let c1 = (d1[5,9] - d1[0,4])/2
let c1b = (d1b[5,9] - d1b[0,4])/2
let c4 = (d4[5,9] - d4[0,4])/2
let c4b = (d4b[5,9] - d4b[0,4])/2

* spread against the 0.8 V point of the same run
let spread_dac1_pct = 100*(max(vecmax(c1), vecmax(c1b)) - min(vecmin(c1), vecmin(c1b)))/c1[2]
let spread_dac4_pct = 100*(max(vecmax(c4), vecmax(c4b)) - min(vecmin(c4), vecmin(c4b)))/c4[2]
print c1 c1b c4 c4b
print spread_dac1_pct spread_dac4_pct
.endc
.end
