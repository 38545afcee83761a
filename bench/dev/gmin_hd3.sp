* gm_input third harmonic at 2.5 MHz, 0.315 V peak differential
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/netlist/gm_input.spice
.temp 27
.param supply=1.8 vcm=1.35 amp=0.315

vdd vdd 0 {supply}

* bench bias, 5 uA into icg at typical, following 1.2 V over res_high_po
XMQ0 q q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRQ q qr 0 sky130_fd_pr__res_high_po w=1 l=736.56
eqr qr vbgm q 0 1
vbgm vbgm 0 -1.2
XMQ1 icg q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input through 500 ohm per side
vid id 0 sin(0 {amp} 2.5e6)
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

.options reltol=1e-5 abstol=1e-13
.control
set num_threads=1
tran 0.2n 2.4u 0 0.2n
let iod = i(voutp) - i(voutn)
fourier 2.5e6 iod
.endc
.end
