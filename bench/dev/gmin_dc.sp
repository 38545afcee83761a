* gm_input dc sweep, output compliance and supply current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/netlist/gm_input.spice
.temp 27
.param supply=1.8 vcm=1.35

vdd vdd 0 {supply}

* bench bias, 5 uA into icg at typical, following 1.2 V over res_high_po
XMQ0 q q vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRQ q qr 0 sky130_fd_pr__res_high_po w=1 l=736.56
eqr qr vbgm q 0 1
vbgm vbgm 0 -1.2
XMQ1 icgm q vbias vbias sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbiasrail vbias vdd 0
vmon icgm icg 0

* input through 500 ohm per side
vid id 0 0
ecm cm 0 vol='vcm'
ep xp cm id 0 0.5
en xn cm id 0 -0.5
rsp xp vinp 500
rsn xn vinn 500

* outputs held at the a1 common mode
voutp outp ocm 0
voutn outn ocm 0
vocm ocm 0 0.9

X1 vdd 0 icg vinp vinn outp outn gm_input

.control
set num_threads=1
op
print i(vmon) v(icg) v(x1.s1) v(x1.f1) v(x1.c1) v(x1.ncas) v(x1.pgate) v(x1.pbias)
print i(voutp) i(voutn)
let iblock = -i(vdd) + i(vbiasrail)
print iblock

* full-scale sweep
dc vid -0.5 0.5 0.005
let iod = i(voutp) - i(voutn)
let gmd = deriv(iod)
print gmd[100]
wrdata sweep.txt iod

* odd fit i = g1 v + g3 v^3 + g5 v^5 over 0.315 V, by normal equations
dc vid -0.315 0.315 0.005
let x = v(id)
let y = i(voutp) - i(voutn)
let a11 = mean(x^2)
let a12 = mean(x^4)
let a13 = mean(x^6)
let a23 = mean(x^8)
let a33 = mean(x^10)
let b1 = mean(y*x)
let b2 = mean(y*x^3)
let b3 = mean(y*x^5)
let det = a11*(a13*a33 - a23*a23) - a12*(a12*a33 - a23*a13) + a13*(a12*a23 - a13*a13)
let g1 = (b1*(a13*a33 - a23*a23) - a12*(b2*a33 - a23*b3) + a13*(b2*a23 - a13*b3))/det
let g3 = (a11*(b2*a33 - a23*b3) - b1*(a12*a33 - a23*a13) + a13*(a12*b3 - b2*a13))/det
let g5 = (a11*(a13*b3 - b2*a23) - a12*(a12*b3 - b2*a13) + b1*(a12*a23 - a13*a13))/det
let amp = 0.315
let h1 = g1*amp + 0.75*g3*amp^3 + 0.625*g5*amp^5
let h3 = 0.25*g3*amp^3 + 0.3125*g5*amp^5
let hd3_db = 20*log10(abs(h3/h1))
print g1 g3 g5 hd3_db

* common-mode current against output common mode
dc vocm 0.6 1.0 0.05
let icm = i(voutp) + i(voutn)
print icm

* outputs split 0.6 V and 1.2 V
alter voutp dc=0.3
alter voutn dc=-0.3
dc vid -0.02 0.02 0.01
let gsplit = (i(voutp)[3] - i(voutn)[3] - i(voutp)[1] + i(voutn)[1])/0.02
print gsplit
.endc
.end
