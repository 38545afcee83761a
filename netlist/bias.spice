* bias: constant-gm core, band-gap current Vbg/R, ten 5 uA outputs

* constant-gm core, 2.5 uA a branch
.subckt bias_core vdd vss vpg vpc vng
* nmos pair, K = 4
XM1 vng vng vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* gm/ID 10.5 at L=4, 1 uA/um: build/gmid/nfet_01v8.csv
XM2a m2d vng src vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* unit of M1, four separate draws
XM2b m2d vng src vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* unit of M1
XM2c m2d vng src vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* unit of M1
XM2d m2d vng src vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
* unit of M1
XRS src vss vss sky130_fd_pr__res_high_po w=1 l=95.2
* 31 k, sets 2.5 uA a branch

* m2 cascode
* Without it the M2 drains follow vdd through vpc, and the core current moved 2.2% from 1.62 to
* 1.98 V. With the gate on vng, M2 keeps about 0.16 V drain-source at every supply.
XMC2 vpc vng m2d vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 0.13 uA/um, weak inversion, lvt for the smallest gate-source drop

* pmos mirror
XM3 d3 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/ID 6.7 at L=4, 0.5 uA/um, low Vsg for 1.62 V: build/gmid/pfet_01v8_lvt.csv
XM3c vpg vpc d3 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* gm/ID 11.7 at L=1, 0.5 uA/um, small Vdsat: build/gmid/pfet_01v8_lvt.csv
XM4 d4 vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* matches M3
XM4c vng vpc d4 vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* matches M3c

* cascode gate drop
* The diode branch carries the resistor between the mirror gate and the cascode gate,
* so every mirror device in the block sits at about 0.3 V source-drain.
XRC1 vpg rc1 vss sky130_fd_pr__res_high_po w=1 l=91
* 4 x 30 k in series, 0.3 V at 2.5 uA
XRC2 rc1 rc2 vss sky130_fd_pr__res_high_po w=1 l=91
XRC3 rc2 rc3 vss sky130_fd_pr__res_high_po w=1 l=91
XRC4 rc3 vpc vss sky130_fd_pr__res_high_po w=1 l=91
.ends bias_core

* core start-up latch
* The two capacitors make the latch power up set on any ramp (st follows vdd,
* stb stays at vss), and the injector pulls the pmos gates low. Once vng
* rises the reset device clears it, and with st low and stb high no leg
* conducts.
.subckt bias_startcore vdd vss vng vpg
XMS1 st stb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* weak keeper at L=4, loses to the reset: build/gmid/pfet_01v8.csv
XMS2 st vng vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset, several uA at vng 0.7 V, outruns the keeper: build/gmid/nfet_01v8.csv
XMS3 stb st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverter, minimum
XMS4 stb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverter, minimum
XMS5 vpg st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* injector, tens of uA at full gate drive
XCS1 vdd st sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 100 fF, ten times the node's other load
XCS2 stb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 100 fF
.ends bias_startcore

* current-mode band-gap, 5 uA a branch
* I = Vbe/R2 + Vt ln(8)/R1 = Vbg/R2
.subckt bias_bandgap vdd vss vpc vng amp vpb va
XMA da vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 6.7 at L=4, 0.5 uA/um: build/gmid/pfet_01v8_lvt.csv
XMAc va vpc da vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 11.7 at L=1, 0.5 uA/um: build/gmid/pfet_01v8_lvt.csv
XMB db vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches MA
XMBc vb vpc db vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* matches MAc

* pnp 1:8
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2a vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2b vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2c vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2d vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2e vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2f vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2g vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2h vss vss vq sky130_fd_pr__pnp_05v5_W3p40L3p40

* ptat resistor
XR1 vb vq vss sky130_fd_pr__res_high_po w=1 l=77
* 25 k, Vt ln(8)/R1 = 2.1 uA at 27 C

* vbe resistors, 7 x 34.5 k = 241 k each
* R2 = 9.5 R1, set by simulation for a flat Vbg from -40 to 85 C
XRA1 va ra1 vss sky130_fd_pr__res_high_po w=1 l=105
XRA2 ra1 ra2 vss sky130_fd_pr__res_high_po w=1 l=105
XRA3 ra2 ra3 vss sky130_fd_pr__res_high_po w=1 l=105
XRA4 ra3 ra4 vss sky130_fd_pr__res_high_po w=1 l=105
XRA5 ra4 ra5 vss sky130_fd_pr__res_high_po w=1 l=105
XRA6 ra5 ra6 vss sky130_fd_pr__res_high_po w=1 l=105
XRA7 ra6 vss vss sky130_fd_pr__res_high_po w=1 l=105
XRB1 vb rb1 vss sky130_fd_pr__res_high_po w=1 l=105
XRB2 rb1 rb2 vss sky130_fd_pr__res_high_po w=1 l=105
XRB3 rb2 rb3 vss sky130_fd_pr__res_high_po w=1 l=105
XRB4 rb3 rb4 vss sky130_fd_pr__res_high_po w=1 l=105
XRB5 rb4 rb5 vss sky130_fd_pr__res_high_po w=1 l=105
XRB6 rb5 rb6 vss sky130_fd_pr__res_high_po w=1 l=105
XRB7 rb6 vss vss sky130_fd_pr__res_high_po w=1 l=105

* amplifier, output rises with vb - va
XMI1 ad vb tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gm/ID 22 at L=2, 0.16 uA/um, lvt for input near Vbe: build/gmid/nfet_01v8_lvt.csv
XMI2 amp va tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches MI1
XML1 ad ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=4 nf=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
* 0.5 uA/um like MA, so amp sits near vpb: build/gmid/pfet_01v8_lvt.csv
XML2 amp ad vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.25 l=4 nf=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
* matches ML1
XMT tail vng vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=4 nf=1 ad=0.363 as=0.363 pd=3.08 ps=3.08
* half of M1, 1.25 uA tail
.ends bias_bandgap

* band-gap start-up
* With both pnp off, each branch is R2 alone, va equals vb at any current and
* the amplifier cannot pull out, so a one-shot kick that ends early leaves a
* low-current state. This leg stays armed instead. It compares a copy of the
* band-gap current with a copy of the core current and injects while the
* band-gap carries less than about half its value.
.subckt bias_startbg vdd vss vng vpb
XMB1 sense vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1/24 of a band-gap unit, 0.21 uA: build/gmid/pfet_01v8_lvt.csv
XMB2 sense vng vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* about 0.1 uA from vng, trip near half current: build/gmid/nfet_01v8.csv
XMB3 kick sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverter, minimum
XMB4 kick sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverter, minimum
XMB5 vpb kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* injector
.ends bias_startbg

* one cascoded 5 uA output
.subckt bias_leg vdd vss vp vpc out
XMO do vp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 0.5 uA/um, same density as the reference: build/gmid/pfet_01v8_lvt.csv
XMOc out vpc do vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gm/ID 11.7 at L=1: build/gmid/pfet_01v8_lvt.csv
.ends bias_leg

.subckt bias vdd vss icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 ibg_d1 ibg_d2 ibg_d3 ibg_d4 ibg_cmp
Xcore vdd vss vpg vpc vng bias_core
Xstartcore vdd vss vng vpg bias_startcore
Xbandgap vdd vss vpc vng vpb vpb va bias_bandgap
Xstartbg vdd vss vng vpb bias_startbg

* constant-gm outputs
Xicg_in vdd vss vpg vpc icg_in bias_leg
Xicg_r1 vdd vss vpg vpc icg_r1 bias_leg
Xicg_r2 vdd vss vpg vpc icg_r2 bias_leg

* Vbg/R outputs
Xibg_r1 vdd vss vpb vpc ibg_r1 bias_leg
Xibg_r2 vdd vss vpb vpc ibg_r2 bias_leg
Xibg_d1 vdd vss vpb vpc ibg_d1 bias_leg
Xibg_d2 vdd vss vpb vpc ibg_d2 bias_leg
Xibg_d3 vdd vss vpb vpc ibg_d3 bias_leg
Xibg_d4 vdd vss vpb vpc ibg_d4 bias_leg
Xibg_cmp vdd vss vpb vpc ibg_cmp bias_leg
.ends bias
