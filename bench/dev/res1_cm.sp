* resonator1 common-mode loops: phase margin at each injector gate, voltage and current injection
* Run in a scratch folder that holds res1_cm_dut.spice, the block with a series source and a
* shunt source at each injector gate, made by
* sed -e 's/^XMinja pga pcma /XMinja pga pcmai /' -e 's/^XMinjb pgb pcmb /XMinjb pgb pcmbi /' -e '/^\.ends resonator1$/i vbrka pcmai pcma dc 0 ac 0\nvbrkb pcmbi pcmb dc 0 ac 0\niinja 0 pcmai dc 0 ac 0\niinjb 0 pcmbi dc 0 ac 0' resonator1.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlist/bias.spice
.include ../../netlist/trim_decoder.spice
.include res1_cm_dut.spice
.param vsup=1.8
.temp 27

* supply and bias block
vdd vdd 0 {vsup}
vss vss 0 0
xbias vdd vss icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 ibg_d1 ibg_d2 ibg_d3 ibg_d4 ibg_cmp bias
xl1 icg_in icg_in vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl2 icg_r2 icg_r2 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl3 ibg_r2 ibg_r2 vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
xl4 ibg_d1 ibg_d1 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl5 ibg_d2 ibg_d2 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl6 ibg_d3 ibg_d3 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl7 ibg_d4 ibg_d4 vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48
xl8 ibg_cmp ibg_cmp vss vss sky130_fd_pr__nfet_01v8 w=2.45 l=4 nf=1 ad=0.711 as=0.711 pd=5.48 ps=5.48

* trim pins, set from the control loop
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 0

* device under test
xr1 vdd vss icg_r1 ibg_r1 trim0 trim1 trim2 trim3 trim4 a1p a1n b1p b1n resonator1

* next-stage loads and wiring
ca1p a1p 0 150f
ca1n a1n 0 150f
cb1p b1p 0 60f
cb1n b1n 0 60f

.nodeset v(a1p)=0.8 v(a1n)=0.8 v(b1p)=0.8 v(b1n)=0.8

.control
set num_threads=1
let vs = 1.8
foreach code 0 15 31
  let rest = $code
  let bit = 0
  while bit < 5
    let level = vs * (rest - 2 * floor(rest / 2))
    alter vt$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  echo code $code a1 common mode $&v(a1p) b1 common mode $&v(b1p)
  * Middlebrook double injection: tv from the series source, ti from the shunt source
  alter @v.xr1.vbrka[acmag] = 0
  alter @v.xr1.vbrkb[acmag] = 0
  alter @i.xr1.iinja[acmag] = 0
  alter @i.xr1.iinjb[acmag] = 0
  alter @v.xr1.vbrka[acmag] = 1
  ac dec 40 1k 1g
  let tv = -v(xr1.pcma) / v(xr1.pcmai)
  set vplot = $curplot
  alter @v.xr1.vbrka[acmag] = 0
  alter @i.xr1.iinja[acmag] = 1
  ac dec 40 1k 1g
  let ia = i(v.xr1.vbrka)
  let ti = ia / (1 - ia)
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fc when tdb = 0 fall = 1
  meas ac phc find tph at = fc
  meas ac gdc find tdb at = 1k
  let pm = 180 + phc
  echo pm_a1_code$code = $&pm
  echo crossover_a1_code$code = $&fc
  echo dc_gain_db_a1_code$code = $&gdc
  alter @v.xr1.vbrka[acmag] = 0
  alter @v.xr1.vbrkb[acmag] = 0
  alter @i.xr1.iinja[acmag] = 0
  alter @i.xr1.iinjb[acmag] = 0
  alter @v.xr1.vbrkb[acmag] = 1
  ac dec 40 1k 1g
  let tv = -v(xr1.pcmb) / v(xr1.pcmbi)
  set vplot = $curplot
  alter @v.xr1.vbrkb[acmag] = 0
  alter @i.xr1.iinjb[acmag] = 1
  ac dec 40 1k 1g
  let ia = i(v.xr1.vbrkb)
  let ti = ia / (1 - ia)
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fc when tdb = 0 fall = 1
  meas ac phc find tph at = fc
  meas ac gdc find tdb at = 1k
  let pm = 180 + phc
  echo pm_b1_code$code = $&pm
  echo crossover_b1_code$code = $&fc
  echo dc_gain_db_b1_code$code = $&gdc
end
.endc
.end
