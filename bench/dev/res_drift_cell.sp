* resonator drift at fixed code: nearest code at 27 C and 1.8 V, then temperature and supply
* Included by res_drift_tt.sp, res_drift_ss.sp and res_drift_ff.sp after their corner lines.
.include ../../netlist/bias.spice
.include ../../netlist/trim_decoder.spice
.include ../../netlist/resonator1.spice
.include ../../netlist/resonator2.spice
.temp 27

* supply and bias block
vdd vdd 0 1.8
vss vss 0 0
xbias vdd vss icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 ibg_d1 ibg_d2 ibg_d3 ibg_d4 ibg_cmp bias
xl3 ibg_d2 ibg_d2 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl4 ibg_d3 ibg_d3 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl5 ibg_d4 ibg_d4 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl6 ibg_cmp ibg_cmp vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48

* trim pins, one set a resonator
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0
vu0 code0 0 0
vu1 code1 0 0
vu2 code2 0 0
vu3 code3 0 0
vu4 code4 0 0

* devices under test, each on its own supply source
* resonator2 takes a1 from a second resonator1 on spare pins of the same laws, so one
* ac run measures both without coupling.
vdd1 vdd1 0 1.8
vdd2 vdd2 0 1.8
xr1 vdd1 vss icg_r1 ibg_r1 trim0 trim1 trim2 trim3 trim4 a1p a1n b1p b1n resonator1
xr1d vdd vss icg_in ibg_d1 code0 code1 code2 code3 code4 d1p d1n e1p e1n resonator1
xr2 vdd2 vss icg_r2 ibg_r2 code0 code1 code2 code3 code4 d1p d1n a2p a2n b2p b2n resonator2

* next-stage loads and wiring
ca1p a1p 0 150f
ca1n a1n 0 150f
cb1p b1p 0 60f
cb1n b1n 0 60f
cd1p d1p 0 150f
cd1n d1n 0 150f
ce1p e1p 0 60f
ce1n e1n 0 60f
ca2p a2p 0 40f
ca2n a2n 0 40f
cb2p b2p 0 70f
cb2n b2n 0 70f

.nodeset v(a1p)=0.8 v(a1n)=0.8 v(b1p)=0.8 v(b1n)=0.8 v(a2p)=0.8 v(a2n)=0.8 v(b2p)=0.8 v(b2n)=0.8
.nodeset v(d1p)=0.8 v(d1n)=0.8 v(e1p)=0.8 v(e1n)=0.8

* test currents into a1 and a2
i1 a1n a1p dc 0 ac 1n
i2 a2n a2p dc 0 ac 1n

.control
set num_threads=1
let vs = 1.8
set curplot = const
let f1c = 0
let f2c = 0
let q1c = 0
let q2c = 0
let cm = 0
let cm2 = 0
let cm3 = 0
let cm4 = 0
let ir1 = 0
let ir2 = 0

* nearest codes at 27 C and 1.8 V
* A step is 1.9%, so code 15 and the codes either side of its estimate are enough.
let best1 = 15
let best2 = 15
let e1 = 1
let e2 = 1
foreach pass 1 2 3 4
  if $pass = 1
    let try1 = 15
    let try2 = 15
  end
  if $pass = 2
    let try1 = est1
    let try2 = est2
  end
  if $pass = 3
    let try1 = est1 - 1
    let try2 = est2 - 1
  end
  if $pass = 4
    let try1 = est1 + 1
    let try2 = est2 + 1
  end
  let try1 = max(0, min(31, try1))
  let try2 = max(0, min(31, try2))
  let rest1 = try1
  let rest2 = try2
  let bit = 0
  while bit < 5
    let level = vs * (rest1 - 2 * floor(rest1 / 2))
    alter vt$&bit dc = $&level
    let level = vs * (rest2 - 2 * floor(rest2 / 2))
    alter vu$&bit dc = $&level
    let rest1 = floor(rest1 / 2)
    let rest2 = floor(rest2 / 2)
    let bit = bit + 1
  end
  ac lin 3001 1.4meg 4.4meg
  let h1 = v(b1p) - v(b1n)
  let h2 = v(b2p) - v(b2n)
  let m1 = mag(h1)
  let m2 = mag(h2)
  let p1 = deriv(cph(h1))
  let p2 = deriv(cph(h2))
  meas ac f1 max_at m1
  meas ac s1 find p1 at=$&f1
  meas ac f2 max_at m2
  meas ac s2 find p2 at=$&f2
  let const.f1c = f1
  let const.f2c = f2
  let const.q1c = -f1 * s1 / 2
  let const.q2c = -f2 * s2 / 2
  setplot const
  echo code $&try1 f1 $&f1c q1 $&q1c code $&try2 f2 $&f2c q2 $&q2c
  if $pass = 1
    let est1 = 15 + floor(ln(f1c / 2.5e6) / 0.0188 + 0.5)
    let est2 = 15 + floor(ln(f2c / 2.5e6) / 0.0188 + 0.5)
  end
  if $pass > 1
    if abs(ln(f1c / 2.5e6)) < e1
      let e1 = abs(ln(f1c / 2.5e6))
      let best1 = try1
    end
    if abs(ln(f2c / 2.5e6)) < e2
      let e2 = abs(ln(f2c / 2.5e6))
      let best2 = try2
    end
  end
end
echo best codes $&best1 $&best2
let rest1 = best1
let rest2 = best2
let bit = 0
while bit < 5
  let level = vs * (rest1 - 2 * floor(rest1 / 2))
  alter vt$&bit dc = $&level
  let level = vs * (rest2 - 2 * floor(rest2 / 2))
  alter vu$&bit dc = $&level
  let rest1 = floor(rest1 / 2)
  let rest2 = floor(rest2 / 2)
  let bit = bit + 1
end

* temperature and supply at the fixed codes
* The trim pins stay at 1.8 V, a valid high level for the decoder at every supply.
foreach t -40 27 85
  option temp = $t
  foreach v 1.62 1.8 1.98
    alter vdd dc = $v
    alter vdd1 dc = $v
    alter vdd2 dc = $v
    op
    let const.cm = v(a1p)
    let const.cm2 = v(b1p)
    let const.cm3 = v(a2p)
    let const.cm4 = v(b2p)
    let const.ir1 = -i(vdd1)
    let const.ir2 = -i(vdd2)
    ac lin 3001 1.4meg 4.4meg
    let h1 = v(b1p) - v(b1n)
    let h2 = v(b2p) - v(b2n)
    let m1 = mag(h1)
    let m2 = mag(h2)
    let p1 = deriv(cph(h1))
    let p2 = deriv(cph(h2))
    meas ac f1 max_at m1
    meas ac s1 find p1 at=$&f1
    meas ac f2 max_at m2
    meas ac s2 find p2 at=$&f2
    let const.f1c = f1
    let const.f2c = f2
    let const.q1c = -f1 * s1 / 2
    let const.q2c = -f2 * s2 / 2
    setplot const
    echo drift t $t v $v f1 $&f1c q1 $&q1c f2 $&f2c q2 $&q2c cm $&cm $&cm2 $&cm3 $&cm4 idd $&ir1 $&ir2
  end
end
.endc
