* resonator1 and resonator2 trim sweep: centre and signed Q at every code
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlist/bias.spice
.include ../../netlist/trim_decoder.spice
.include ../../netlist/resonator1.spice
.include ../../netlist/resonator2.spice
.param vsup=1.8
.temp 27

* supply and bias block
vdd vdd 0 {vsup}
vss vss 0 0
xbias vdd vss icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 ibg_d1 ibg_d2 ibg_d3 ibg_d4 ibg_cmp bias
xl1 icg_in icg_in vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl2 ibg_d1 ibg_d1 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl3 ibg_d2 ibg_d2 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl4 ibg_d3 ibg_d3 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl5 ibg_d4 ibg_d4 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl6 ibg_cmp ibg_cmp vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48

* trim pins, set from the control loop
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0

* devices under test, one code for both, each on its own supply source
vdd1 vdd1 0 {vsup}
vdd2 vdd2 0 {vsup}
xr1 vdd1 vss icg_r1 ibg_r1 trim0 trim1 trim2 trim3 trim4 a1p a1n b1p b1n resonator1
xr2 vdd2 vss icg_r2 ibg_r2 trim0 trim1 trim2 trim3 trim4 a1p a1n a2p a2n b2p b2n resonator2

* next-stage loads and wiring
ca1p a1p 0 150f
ca1n a1n 0 150f
cb1p b1p 0 60f
cb1n b1n 0 60f
ca2p a2p 0 40f
ca2n a2n 0 40f
cb2p b2p 0 70f
cb2n b2n 0 70f

.nodeset v(a1p)=0.8 v(a1n)=0.8 v(b1p)=0.8 v(b1n)=0.8 v(a2p)=0.8 v(a2n)=0.8 v(b2p)=0.8 v(b2n)=0.8

* test currents into a1 and a2, one at a time
i1 a1n a1p dc 0 ac 1n
i2 a2n a2p dc 0 ac 0

.control
set num_threads=1
let vs = 1.8
op
print v(icg_r1) v(ibg_r1) v(icg_r2) v(ibg_r2) v(a1p) v(a1n) v(b1p) v(b1n) v(a2p) v(a2n) v(b2p) v(b2n)
print v(xr1.pga) v(xr1.pgb) v(xr2.pga) v(xr2.pgb) v(xr1.pcma) v(xr1.pcmb) v(xr2.pcma) v(xr2.pcmb)
print i(vdd1) i(vdd2) i(vdd)
let c = 0
while c < 32
  let rest = c
  let bit = 0
  while bit < 5
    let level = vs * (rest - 2 * floor(rest / 2))
    alter vt$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end

  * resonator1
  alter @i1[acmag] = 1n
  alter @i2[acmag] = 0
  ac lin 121 1.2meg 4.8meg
  let m = mag(v(b1p) - v(b1n))
  meas ac fc max_at m
  let flo = fc * 0.985
  let fhi = fc * 1.015
  ac lin 151 $&flo $&fhi
  let h = v(b1p) - v(b1n)
  let m = mag(h)
  let dph = deriv(cph(h))
  meas ac f1 max_at m
  meas ac s1 find dph at=$&f1
  let q1 = -f1 * s1 / 2
  set f1 = "$&f1"
  set q1 = "$&q1"

  * resonator2
  alter @i1[acmag] = 0
  alter @i2[acmag] = 1n
  ac lin 121 1.2meg 4.8meg
  let m = mag(v(b2p) - v(b2n))
  meas ac fc max_at m
  let flo = fc * 0.985
  let fhi = fc * 1.015
  ac lin 151 $&flo $&fhi
  let h = v(b2p) - v(b2n)
  let m = mag(h)
  let dph = deriv(cph(h))
  meas ac f2 max_at m
  meas ac s2 find dph at=$&f2
  let q2 = -f2 * s2 / 2
  set f2 = "$&f2"
  set q2 = "$&q2"

  echo trim code $&c f1 $f1 q1 $q1 f2 $f2 q2 $q2
  let c = c + 1
end
.endc
.end
