* resonator1 stage linearity: held outputs, swept differential input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlist/trim_decoder.spice
.include ../../netlist/resonator1.spice

* supply and bench bias
vdd vdd 0 1.8
vss vss 0 0
xmb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrb pb vss vss sky130_fd_pr__res_high_po w=1 l=600
xmicg icg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmibg ibg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xr1 vdd vss icg ibg 0 0 0 0 0 a1p a1n b1p b1n resonator1

* held states
vvd vd 0 0
va1p a1p 0 0.825
va1n a1n 0 0.825
eb1p b1p 0 vol='0.828+v(vd)/2'
eb1n b1n 0 vol='0.828-v(vd)/2'

.control
set num_threads=1
dc vvd -0.6 0.6 0.01
let iod = i(va1n) - i(va1p)
let gm = deriv(iod)
meas dc gm0 find gm at=0
meas dc gm52 find gm at=0.52
meas dc gm60 find gm at=0.6
meas dc i52 find iod at=0.52
let dev52 = gm52/gm0 - 1
let dev60 = gm60/gm0 - 1
let lin52 = i52/(gm0*0.52) - 1
print gm0 dev52 dev60 lin52
.endc
.end
