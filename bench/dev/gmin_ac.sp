* gm_input transconductance at 2.5 MHz and input-referred noise
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/netlist/gm_input.spice
.temp 27
.param supply=1.8 vcm=1.35

vdd vdd 0 {supply}

* bench bias, 5 uA into each icg
XMQ0 q q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRQ q qr 0 sky130_fd_pr__res_high_po w=1 l=736.56
eqr qr vbgm q 0 1
vbgm vbgm 0 -1.2
XMQ1 icg1 q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2 icg2 q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input through 500 ohm per side
vid id 0 dc 0 ac 1
ecm cm 0 vol='vcm'
ep xp cm id 0 0.5
en xn cm id 0 -0.5
rsp xp vinp 500
rsn xn vinn 500

* X1 into 0.9 V sources for Gm
voutp o1p ocm 0
voutn o1n ocm 0
vocm ocm 0 0.9
X1 vdd 0 icg1 vinp vinn o1p o1n gm_input

* X2 held at 0.9 V through 1 H for noise
l2p o2p ocm 1
l2n o2n ocm 1
X2 vdd 0 icg2 vinp vinn o2p o2n gm_input

.control
set num_threads=1
ac lin 3 2e6 3e6
let gm = mag(i(voutp) - i(voutn))
let phase = 180/pi*cph(i(voutp) - i(voutn))
print gm[1] phase[1]

noise v(o2p,o2n) vid lin 3 2e6 3e6
setplot noise1
let vn = inoise_spectrum
print vn[1]
.endc
.end
