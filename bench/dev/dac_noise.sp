dac output noise current at 2.5 MHz, tt 27 C 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../netlist/bias.spice
.include ../../netlist/dac.spice

vdd vdd 0 1.8
vbit bit 0 1.8
vbitb bitb 0 0

* real references, so the bias legs count
Xbias vdd 0 icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 r1 r2 r3 r4 ibg_cmp bias

* consumers of the other pins
XMLa icg_in icg_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLb icg_r1 icg_r1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLc icg_r2 icg_r2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLd ibg_r1 ibg_r1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLe ibg_r2 ibg_r2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLf ibg_cmp ibg_cmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cells into noiseless 1 k loads at 0.8 V
vcm cm 0 0.8
Xdac1 vdd 0 r1 bit bitb p1 n1 dac iout=36u
rp1 p1 cm 1k noisy=0
rn1 n1 cm 1k noisy=0
Xdac2 vdd 0 r2 bit bitb p2 n2 dac iout=0.178u
rp2 p2 cm 1k noisy=0
rn2 n2 cm 1k noisy=0
Xdac3 vdd 0 r3 bit bitb p3 n3 dac iout=2.53u
rp3 p3 cm 1k noisy=0
rn3 n3 cm 1k noisy=0
Xdac4 vdd 0 r4 bit bitb p4 n4 dac iout=0.035u
rp4 p4 cm 1k noisy=0
rn4 n4 cm 1k noisy=0

* dummy source for the noise call
vx x 0 dc 0 ac 1
rx x 0 1k noisy=0

.control
set num_threads=1
op
let icell1_ua = (v(p1) - v(n1))/1k*1e6
print icell1_ua

* differential output noise current, pA/rtHz
noise v(p1, n1) vx lin 3 2.499e6 2.501e6
setplot noise1
let dac1_pa = onoise_spectrum[1]/1k*1e12
print dac1_pa
let dac1_input_nv = dac1_pa/64.8e-6*1e-3
print dac1_input_nv
setplot op1

noise v(p2, n2) vx lin 3 2.499e6 2.501e6
setplot noise3
let dac2_pa = onoise_spectrum[1]/1k*1e12
print dac2_pa
setplot op1

noise v(p3, n3) vx lin 3 2.499e6 2.501e6
setplot noise5
let dac3_pa = onoise_spectrum[1]/1k*1e12
print dac3_pa
setplot op1

noise v(p4, n4) vx lin 3 2.499e6 2.501e6
setplot noise7
let dac4_pa = onoise_spectrum[1]/1k*1e12
print dac4_pa
setplot op1

.endc
.end
