* resonator2 ac: centre and signed Q at typical
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlist/trim_decoder.spice
.include ../../netlist/resonator1.spice
.include ../../netlist/resonator2.spice
.param vsup=1.8
.temp 27

* supply and bench bias
vdd vdd 0 {vsup}
vss vss 0 0
xmb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xrb pb vss vss sky130_fd_pr__res_high_po w=1 l=600
xmicg icg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
xmibg ibg pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* trim code
.param code=16
vt0 trim0 0 {vsup*(code%2)}
vt1 trim1 0 {vsup*(floor(code/2)%2)}
vt2 trim2 0 {vsup*(floor(code/4)%2)}
vt3 trim3 0 {vsup*(floor(code/8)%2)}
vt4 trim4 0 {vsup*(floor(code/16)%2)}

* device under test
* a1 driver held at its common mode
va1p a1p 0 0.825
va1n a1n 0 0.825
xr2 vdd vss icg ibg trim0 trim1 trim2 trim3 trim4 a1p a1n a2p a2n b2p b2n resonator2

* next-stage loads and wiring
ca2p a2p 0 40f
ca2n a2n 0 40f
cb2p b2p 0 70f
cb2n b2n 0 70f

.nodeset v(a2p)=0.8 v(a2n)=0.8 v(b2p)=0.8 v(b2n)=0.8

* test current into a2
iinj a2n a2p dc 0 ac 1n

.control
set num_threads=1
op
print v(icg) v(a2p) v(a2n) v(b2p) v(b2n)
print i(vdd)
ac lin 4001 1.5meg 3.5meg
let h = v(b2p) - v(b2n)
let mag = mag(h)
let ph = cph(h)
let dph = deriv(ph)
meas ac fpk max_at mag
meas ac hpk max mag
meas ac slope find dph at=$&fpk
let q = -fpk * slope / 2
print fpk q hpk
.endc
.end
