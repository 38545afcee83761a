* resonator2: gc input and a2/b2 gm-C resonator

* trim unit, p and n joined through the switch while t is high
.subckt resonator2_unit p n t vss side=10 wsw=1
XCp p x sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ side from the instance
XCn n y sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ side from the instance
XMs x t y vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ minimum l for low Ron, width from the instance
* The pull-down holds the midpoint at vss while the unit is on, so the switch keeps its full gate drive.
* Off, its leakage keeps x and y from floating.
XMpd x t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, DC only
.ends resonator2_unit

.subckt resonator2 vdd vss icg ibg t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 a1p a1n a2p a2n b2p b2n
* a2 and b2 common modes sit at V(icg), 0.8 V typical; a1 arrives at the same level from resonator1

* bias pins
* The icg diode carries icg less half of ibg. The pairs run at twice the core's density and
* lose gm/ID as they warm, so they need a current that rises faster than icg alone.
XMicg icg icg vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=4 nf=1 ad=0.360 as=0.360 pd=3.06 ps=3.06 $ 2.5 uA at 2.04 uA/um, vgs 0.8, l=4: build/gmid/nfet_01v8.csv
XMsub icg ibg vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=1 ad=4.060 as=4.060 pd=28.58 ps=28.58 $ half of Mibg, 2.5 uA off the icg pin, weak inversion like Mibg: nfet_01v8.csv
XMibg ibg ibg vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ weak inversion, 0.18 uA/um, gm/ID 18.7: nfet_01v8.csv

* cascode gate
* vcn sits near 1.15 V so the pair drains stay above 0.33 V. With the drains near 0.2 V the
* pairs ran in triode, where gm follows mobility and not the current.
XMbsink pbias ibg vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ copy of ibg, 5 uA
XMbdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ 1.44 uA/um at vsg 0.8, l=2: pfet_01v8_lvt.csv
XMbsource vcn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ same as Mbdiode, 5 uA
XMvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=4 nf=1 ad=0.171 as=0.171 pd=1.76 ps=1.76 $ vgs 1.1 at 8.5 uA/um, l=4: nfet_01v8.csv

* load cascode gate
* Cascoded loads keep their output conductance out of the loss budget. At l=2 alone, and at l=4
* at 85 C and 1.62 V, the loads' gds was most of the node loss and moved it by 2:1 over the corners.
XMpc pcd pcd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.580 as=0.580 pd=4.58 ps=4.58 $ 1 uA, the load cascodes' density
XRpc pcd pcas vss sky130_fd_pr__res_high_po w=0.35 l=539 $ 500 k, 0.5 V of load headroom at 1 uA
XMpcs pcas ibg vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 1 uA

* gc, a1 to a2
XMgcp xcn a1p vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ gm 8.9 uS at gm/ID 6.8, 2.0 uA/um: nfet_01v8.csv
XMgcn xcp a1n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ gm 8.9 uS at gm/ID 6.8, 2.0 uA/um: nfet_01v8.csv
XMgccp a2n vcn xcn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XMgccn a2p vcn xcp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode
XMgcrp xar a1p vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ replica of Mgcp
XMgcrn xar a1n vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=4 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ replica of Mgcn

* b2 to a2
XMabp xap b2p vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ gm 21 uS at gm/ID 6.2, 4.9 uA/um: nfet_01v8.csv
XMabn xan b2n vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ gm 21 uS at gm/ID 6.2, 4.9 uA/um: nfet_01v8.csv
XMacp a2p vcn xap vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, weak inversion
XMacn a2n vcn xan vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, weak inversion
XMabrp xar b2p vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ replica of Mabp
XMabrn xar b2n vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ replica of Mabn
XMacr pga vcn xar vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica cascode, twice Macp

* a2 loads
* The diodes, injectors and fixed sinks are drawn from units of the devices they must match. A
* 5.8 um diode under two 2.9 um loads put 2.4% more current in the loads, which the slower
* common-mode loop could no longer hide.
XMlda1 mda pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=2 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ 4.1 uA at 0.35 uA/um, low vdsat under the cascode: pfet_01v8_lvt.csv
XMlda2 mda pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=2 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ matches Mlda1
XMlcda1 pga pcas mda vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=1 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ cascode, l=1 for gm/gds: l=0.5 gave it too little gain
XMlcda2 pga pcas mda vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=1 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ matches Mlcda1
XMlap ma2p pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=2 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ matches Mlda1
XMlan ma2n pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=2 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ matches Mlda1
XMlcap a2p pcas ma2p vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=1 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ matches Mlcda1
XMlcan a2n pcas ma2n vdd sky130_fd_pr__pfet_01v8_lvt w=11.6 l=1 nf=1 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ matches Mlcda1
XMfixa1 pga ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ four tails, 2 uA, balance Minja
XMfixa2 pga ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches Mfixa1
XMfixa3 pga ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches Mfixa1
XMfixa4 pga ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches Mfixa1

* a2 common-mode loop
* Each sense pair is split by a resistor with a tail on either side. Undegenerated, the weak-inversion
* pairs clipped at the 0.12 V offset that a static DAC bit leaves on the states, so a differential
* signal moved the common mode, and the loop's phase at f0 came back as lag in the resonator.
XMcap pcma a2p sa2p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.5 uA at 0.6 uA/um, gm/ID 19, lvt for tail headroom at ss and -40 C: nfet_01v8_lvt.csv
XMcrp pcra icg ra2p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcap
XRsap sa2p ra2p vss sky130_fd_pr__res_high_po w=0.35 l=431 $ 400 k, gm R near 4, linear to 0.2 V
XMtap sa2p ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.5 uA tail
XMtrp ra2p ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.5 uA tail
XMcan pcma a2n sa2n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcap
XMcrn pcra icg ra2n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcap
XRsan sa2n ra2n vss sky130_fd_pr__res_high_po w=0.35 l=431 $ matches Rsap
XMtan sa2n ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.5 uA tail
XMtrn ra2n ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.5 uA tail
XMcma pcma pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.44 l=4 nf=1 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ 1 uA at 0.7 uA/um: pfet_01v8_lvt.csv
* The reference side gets a diode like Mcma, so both halves of the sense see one drain voltage.
XMcra pcra pcra vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.44 l=4 nf=1 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ matches Mcma
XMinja pga pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.88 l=4 nf=1 ad=0.835 as=0.835 pd=6.34 ps=6.34 $ twice Mcma, crossover near f0/6

* a2 to b2
XMbap xbn a2p vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ gm 21 uS at gm/ID 6.2, 4.9 uA/um: nfet_01v8.csv
XMban xbp a2n vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ gm 21 uS at gm/ID 6.2, 4.9 uA/um: nfet_01v8.csv
XMbcp b2n vcn xbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, weak inversion
XMbcn b2p vcn xbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, weak inversion
XMbarp xbr a2p vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ replica of Mbap
XMbarn xbr a2n vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ replica of Mban
XMbcr pgb vcn xbr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica cascode, twice Mbcp

* b2 loads
XMldb1 mdb pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=2 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ 2.95 uA at 0.35 uA/um, low vdsat under the cascode: pfet_01v8_lvt.csv
XMldb2 mdb pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=2 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ matches Mldb1
XMlcdb1 pgb pcas mdb vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=1 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ cascode, as Mlcda1
XMlcdb2 pgb pcas mdb vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=1 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ matches Mlcdb1
XMlbp mb2p pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=2 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ matches Mldb1
XMlbn mb2n pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=2 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ matches Mldb1
XMlcbp b2p pcas mb2p vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=1 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ matches Mlcdb1
XMlcbn b2n pcas mb2n vdd sky130_fd_pr__pfet_01v8_lvt w=8.2 l=1 nf=1 ad=2.378 as=2.378 pd=16.98 ps=16.98 $ matches Mlcdb1
XMfixb1 pgb ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ four tails, 2 uA, balance Minjb
XMfixb2 pgb ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches Mfixb1
XMfixb3 pgb ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches Mfixb1
XMfixb4 pgb ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ matches Mfixb1

* b2 common-mode loop, degenerated like the a2 loop
XMcbp pcmb b2p sb2p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.5 uA at 0.6 uA/um, gm/ID 19, lvt for tail headroom at ss and -40 C: nfet_01v8_lvt.csv
XMcrbp pcrb icg rb2p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcbp
XRsbp sb2p rb2p vss sky130_fd_pr__res_high_po w=0.35 l=431 $ matches Rsap
XMtbp sb2p ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.5 uA tail
XMtrbp rb2p ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.5 uA tail
XMcbn pcmb b2n sb2n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcbp
XMcrbn pcrb icg rb2n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcbp
XRsbn sb2n rb2n vss sky130_fd_pr__res_high_po w=0.35 l=431 $ matches Rsap
XMtbn sb2n ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.5 uA tail
XMtrbn rb2n ibg vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=4 nf=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ 0.5 uA tail
XMcmb pcmb pcmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.44 l=4 nf=1 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ 1 uA at 0.7 uA/um: pfet_01v8_lvt.csv
XMcrb pcrb pcrb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.44 l=4 nf=1 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ matches Mcmb
XMinjb pgb pcmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.88 l=4 nf=1 ad=0.835 as=0.835 pd=6.34 ps=6.34 $ twice Mcmb, crossover near f0/6

* trim ladders
* Unit k adds 2.23% of the total at code k-1, so every code step lowers f0 by 2.23%. The step is
* wider than resonator1's 1.9% because resonator2's process span at 27 C and 1.8 V is about 33
* steps of 1.9%, which left no code of margin at ss or ff. Switch width is 7 um per pF: at
* 0.9 kohm um (nfet_01v8, l=0.15, vgs 1.8, simulated) w Ron C/2 stays near 1/1000.
Xua2_1 a2p a2n t1 vss resonator2_unit side=3.09 wsw=0.42 $ step 1, 20.5 fF
Xua2_2 a2p a2n t2 vss resonator2_unit side=3.13 wsw=0.42 $ step 2, 21.0 fF
Xua2_3 a2p a2n t3 vss resonator2_unit side=3.16 wsw=0.42 $ step 3, 21.4 fF
Xua2_4 a2p a2n t4 vss resonator2_unit side=3.20 wsw=0.42 $ step 4, 22.0 fF
Xua2_5 a2p a2n t5 vss resonator2_unit side=3.24 wsw=0.42 $ step 5, 22.5 fF
Xua2_6 a2p a2n t6 vss resonator2_unit side=3.27 wsw=0.42 $ step 6, 22.9 fF
Xua2_7 a2p a2n t7 vss resonator2_unit side=3.31 wsw=0.42 $ step 7, 23.4 fF
Xua2_8 a2p a2n t8 vss resonator2_unit side=3.35 wsw=0.42 $ step 8, 24.0 fF
Xua2_9 a2p a2n t9 vss resonator2_unit side=3.39 wsw=0.42 $ step 9, 24.5 fF
Xua2_10 a2p a2n t10 vss resonator2_unit side=3.43 wsw=0.42 $ step 10, 25.1 fF
Xua2_11 a2p a2n t11 vss resonator2_unit side=3.47 wsw=0.42 $ step 11, 25.7 fF
Xua2_12 a2p a2n t12 vss resonator2_unit side=3.51 wsw=0.42 $ step 12, 26.3 fF
Xua2_13 a2p a2n t13 vss resonator2_unit side=3.55 wsw=0.42 $ step 13, 26.8 fF
Xua2_14 a2p a2n t14 vss resonator2_unit side=3.59 wsw=0.42 $ step 14, 27.4 fF
Xua2_15 a2p a2n t15 vss resonator2_unit side=3.63 wsw=0.42 $ step 15, 28.0 fF
Xua2_16 a2p a2n t16 vss resonator2_unit side=3.67 wsw=0.42 $ step 16, 28.6 fF
Xua2_17 a2p a2n t17 vss resonator2_unit side=3.71 wsw=0.42 $ step 17, 29.2 fF
Xua2_18 a2p a2n t18 vss resonator2_unit side=3.75 wsw=0.42 $ step 18, 29.9 fF
Xua2_19 a2p a2n t19 vss resonator2_unit side=3.80 wsw=0.42 $ step 19, 30.6 fF
Xua2_20 a2p a2n t20 vss resonator2_unit side=3.84 wsw=0.42 $ step 20, 31.3 fF
Xua2_21 a2p a2n t21 vss resonator2_unit side=3.88 wsw=0.42 $ step 21, 31.9 fF
Xua2_22 a2p a2n t22 vss resonator2_unit side=3.93 wsw=0.42 $ step 22, 32.7 fF
Xua2_23 a2p a2n t23 vss resonator2_unit side=3.97 wsw=0.42 $ step 23, 33.3 fF
Xua2_24 a2p a2n t24 vss resonator2_unit side=4.02 wsw=0.42 $ step 24, 34.2 fF
Xua2_25 a2p a2n t25 vss resonator2_unit side=4.06 wsw=0.42 $ step 25, 34.8 fF
Xua2_26 a2p a2n t26 vss resonator2_unit side=4.11 wsw=0.42 $ step 26, 35.7 fF
Xua2_27 a2p a2n t27 vss resonator2_unit side=4.16 wsw=0.42 $ step 27, 36.5 fF
Xua2_28 a2p a2n t28 vss resonator2_unit side=4.20 wsw=0.42 $ step 28, 37.2 fF
Xua2_29 a2p a2n t29 vss resonator2_unit side=4.25 wsw=0.42 $ step 29, 38.1 fF
Xua2_30 a2p a2n t30 vss resonator2_unit side=4.30 wsw=0.42 $ step 30, 39.0 fF
Xua2_31 a2p a2n t31 vss resonator2_unit side=4.35 wsw=0.42 $ step 31, 39.8 fF

Xub2_1 b2p b2n t1 vss resonator2_unit side=3.08 wsw=0.42 $ step 1, 20.4 fF
Xub2_2 b2p b2n t2 vss resonator2_unit side=3.12 wsw=0.42 $ step 2, 20.9 fF
Xub2_3 b2p b2n t3 vss resonator2_unit side=3.16 wsw=0.42 $ step 3, 21.4 fF
Xub2_4 b2p b2n t4 vss resonator2_unit side=3.19 wsw=0.42 $ step 4, 21.8 fF
Xub2_5 b2p b2n t5 vss resonator2_unit side=3.23 wsw=0.42 $ step 5, 22.4 fF
Xub2_6 b2p b2n t6 vss resonator2_unit side=3.26 wsw=0.42 $ step 6, 22.8 fF
Xub2_7 b2p b2n t7 vss resonator2_unit side=3.30 wsw=0.42 $ step 7, 23.3 fF
Xub2_8 b2p b2n t8 vss resonator2_unit side=3.34 wsw=0.42 $ step 8, 23.8 fF
Xub2_9 b2p b2n t9 vss resonator2_unit side=3.38 wsw=0.42 $ step 9, 24.4 fF
Xub2_10 b2p b2n t10 vss resonator2_unit side=3.42 wsw=0.42 $ step 10, 25.0 fF
Xub2_11 b2p b2n t11 vss resonator2_unit side=3.46 wsw=0.42 $ step 11, 25.5 fF
Xub2_12 b2p b2n t12 vss resonator2_unit side=3.50 wsw=0.42 $ step 12, 26.1 fF
Xub2_13 b2p b2n t13 vss resonator2_unit side=3.54 wsw=0.42 $ step 13, 26.7 fF
Xub2_14 b2p b2n t14 vss resonator2_unit side=3.58 wsw=0.42 $ step 14, 27.3 fF
Xub2_15 b2p b2n t15 vss resonator2_unit side=3.62 wsw=0.42 $ step 15, 27.9 fF
Xub2_16 b2p b2n t16 vss resonator2_unit side=3.66 wsw=0.42 $ step 16, 28.5 fF
Xub2_17 b2p b2n t17 vss resonator2_unit side=3.70 wsw=0.42 $ step 17, 29.1 fF
Xub2_18 b2p b2n t18 vss resonator2_unit side=3.74 wsw=0.42 $ step 18, 29.7 fF
Xub2_19 b2p b2n t19 vss resonator2_unit side=3.79 wsw=0.42 $ step 19, 30.5 fF
Xub2_20 b2p b2n t20 vss resonator2_unit side=3.83 wsw=0.42 $ step 20, 31.1 fF
Xub2_21 b2p b2n t21 vss resonator2_unit side=3.87 wsw=0.42 $ step 21, 31.7 fF
Xub2_22 b2p b2n t22 vss resonator2_unit side=3.92 wsw=0.42 $ step 22, 32.5 fF
Xub2_23 b2p b2n t23 vss resonator2_unit side=3.96 wsw=0.42 $ step 23, 33.2 fF
Xub2_24 b2p b2n t24 vss resonator2_unit side=4.01 wsw=0.42 $ step 24, 34.0 fF
Xub2_25 b2p b2n t25 vss resonator2_unit side=4.05 wsw=0.42 $ step 25, 34.7 fF
Xub2_26 b2p b2n t26 vss resonator2_unit side=4.10 wsw=0.42 $ step 26, 35.5 fF
Xub2_27 b2p b2n t27 vss resonator2_unit side=4.14 wsw=0.42 $ step 27, 36.2 fF
Xub2_28 b2p b2n t28 vss resonator2_unit side=4.19 wsw=0.42 $ step 28, 37.0 fF
Xub2_29 b2p b2n t29 vss resonator2_unit side=4.24 wsw=0.42 $ step 29, 37.9 fF
Xub2_30 b2p b2n t30 vss resonator2_unit side=4.29 wsw=0.42 $ step 30, 38.8 fF
Xub2_31 b2p b2n t31 vss resonator2_unit side=4.34 wsw=0.42 $ step 31, 39.7 fF

* integrating capacitors
* All grounded, so the common-mode loops keep their margin at code 0, where the ladder adds no
* common-mode load. The resistor in series with each one gives the node a defined loss of
* w R C, which covers the transconductors' lag where it is largest (ss, cold, low codes).
* 5% above the first sizing, which left ff at code 31 short of fs/4 once the loop was retuned
* for the extracted resonator1.
XCgap rca2p vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=20.75 $ 0.871 pF, 0.960 pF per side at code 0
XCgan rca2n vss sky130_fd_pr__cap_mim_m3_1 w=20.75 l=20.75 $ 0.871 pF, 0.960 pF per side at code 0
XCgbp rcb2p vss sky130_fd_pr__cap_mim_m3_1 w=20.31 l=20.31 $ 0.834 pF, 0.953 pF per side at code 0
XCgbn rcb2n vss sky130_fd_pr__cap_mim_m3_1 w=20.31 l=20.31 $ 0.834 pF, 0.953 pF per side at code 0
XRcap a2p rca2p vss sky130_fd_pr__res_high_po w=5.73 l=9 $ 580 ohm, 71 of it the heads, which have no TC
XRcan a2n rca2n vss sky130_fd_pr__res_high_po w=5.73 l=9 $ matches Rcap
XRcbp b2p rcb2p vss sky130_fd_pr__res_high_po w=5.73 l=9 $ matches Rcap
XRcbn b2n rcb2n vss sky130_fd_pr__res_high_po w=5.73 l=9 $ matches Rcap
.ends resonator2
