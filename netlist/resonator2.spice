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
XMlda pga pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.8 l=2 nf=1 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ 8.3 uA at 1.44 uA/um, l=2: pfet_01v8_lvt.csv
XMlap a2p pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.9 l=2 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ 4.1 uA at 1.44 uA/um; gm/gds 143 sets the loss that keeps Q positive: pfet_01v8_lvt.csv
XMlan a2n pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.9 l=2 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ matches Mlap
XMfixa pga ibg vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=4 nf=1 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 4 uA, balances Minja

* a2 common-mode loop
XMcap pcma a2p cma2p vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.5 uA at 0.6 uA/um, gm/ID 18.7: nfet_01v8.csv
XMcrp vdd icg cma2p vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcap
XMcan pcma a2n cma2n vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcap
XMcrn vdd icg cma2n vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcap
XMtap cma2p ibg vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 1 uA tail
XMtan cma2n ibg vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 1 uA tail
XMcma pcma pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.44 l=4 nf=1 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ 1 uA at 0.7 uA/um: pfet_01v8_lvt.csv
XMinja pga pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.76 l=4 nf=1 ad=1.67 as=1.67 pd=12.1 ps=12.1 $ four times Mcma

* a2 to b2
XMbap xbn a2p vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ gm 21 uS at gm/ID 6.2, 4.9 uA/um: nfet_01v8.csv
XMban xbp a2n vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ gm 21 uS at gm/ID 6.2, 4.9 uA/um: nfet_01v8.csv
XMbcp b2n vcn xbn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, weak inversion
XMbcn b2p vcn xbp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode, weak inversion
XMbarp xbr a2p vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ replica of Mbap
XMbarn xbr a2n vss vss sky130_fd_pr__nfet_01v8 w=0.68 l=2 nf=1 ad=0.197 as=0.197 pd=1.94 ps=1.94 $ replica of Mban
XMbcr pgb vcn xbr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica cascode, twice Mbcp

* b2 loads
XMldb pgb pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.1 l=2 nf=1 ad=1.189 as=1.189 pd=8.78 ps=8.78 $ 5.9 uA at 1.44 uA/um, l=2: pfet_01v8_lvt.csv
XMlbp b2p pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.05 l=2 nf=1 ad=0.594 as=0.594 pd=4.68 ps=4.68 $ 2.95 uA at 1.44 uA/um, gm/gds 143: pfet_01v8_lvt.csv
XMlbn b2n pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.05 l=2 nf=1 ad=0.594 as=0.594 pd=4.68 ps=4.68 $ matches Mlbp
XMfixb pgb ibg vss vss sky130_fd_pr__nfet_01v8 w=22.4 l=4 nf=1 ad=6.496 as=6.496 pd=45.38 ps=45.38 $ 4 uA, balances Minjb

* b2 common-mode loop
XMcbp pcmb b2p cmb2p vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.5 uA at 0.6 uA/um, gm/ID 18.7: nfet_01v8.csv
XMcrbp vdd icg cmb2p vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcbp
XMcbn pcmb b2n cmb2n vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcbp
XMcrbn vdd icg cmb2n vss sky130_fd_pr__nfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcbp
XMtbp cmb2p ibg vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 1 uA tail
XMtbn cmb2n ibg vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 1 uA tail
XMcmb pcmb pcmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.44 l=4 nf=1 ad=0.418 as=0.418 pd=3.46 ps=3.46 $ 1 uA at 0.7 uA/um: pfet_01v8_lvt.csv
XMinjb pgb pcmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.76 l=4 nf=1 ad=1.67 as=1.67 pd=12.1 ps=12.1 $ four times Mcmb

* trim ladders
* Unit k adds 1.9% of the total at code k-1, so every code step lowers f0 by 1.9%. Each side also
* covers the switch junction that the unit removes when on. Switch width is 7 um per pF: at
* 0.9 kohm um (nfet_01v8, l=0.15, vgs 1.8, simulated) w Ron C/2 stays near 1/1000.
* The ladder sits half a step from resonator1's at typical, so one process shift leaves the two
* centre errors apart.
Xua2_1 a2p a2n t1 vss resonator2_unit side=2.97 wsw=0.42 $ step 1, 19.0 fF
Xua2_2 a2p a2n t2 vss resonator2_unit side=3.00 wsw=0.42 $ step 2, 19.3 fF
Xua2_3 a2p a2n t3 vss resonator2_unit side=3.03 wsw=0.42 $ step 3, 19.7 fF
Xua2_4 a2p a2n t4 vss resonator2_unit side=3.06 wsw=0.42 $ step 4, 20.1 fF
Xua2_5 a2p a2n t5 vss resonator2_unit side=3.09 wsw=0.42 $ step 5, 20.4 fF
Xua2_6 a2p a2n t6 vss resonator2_unit side=3.12 wsw=0.42 $ step 6, 20.8 fF
Xua2_7 a2p a2n t7 vss resonator2_unit side=3.15 wsw=0.42 $ step 7, 21.2 fF
Xua2_8 a2p a2n t8 vss resonator2_unit side=3.18 wsw=0.42 $ step 8, 21.6 fF
Xua2_9 a2p a2n t9 vss resonator2_unit side=3.21 wsw=0.42 $ step 9, 22.0 fF
Xua2_10 a2p a2n t10 vss resonator2_unit side=3.24 wsw=0.42 $ step 10, 22.4 fF
Xua2_11 a2p a2n t11 vss resonator2_unit side=3.27 wsw=0.42 $ step 11, 22.8 fF
Xua2_12 a2p a2n t12 vss resonator2_unit side=3.30 wsw=0.42 $ step 12, 23.2 fF
Xua2_13 a2p a2n t13 vss resonator2_unit side=3.33 wsw=0.42 $ step 13, 23.7 fF
Xua2_14 a2p a2n t14 vss resonator2_unit side=3.37 wsw=0.42 $ step 14, 24.2 fF
Xua2_15 a2p a2n t15 vss resonator2_unit side=3.40 wsw=0.42 $ step 15, 24.7 fF
Xua2_16 a2p a2n t16 vss resonator2_unit side=3.43 wsw=0.42 $ step 16, 25.1 fF
Xua2_17 a2p a2n t17 vss resonator2_unit side=3.46 wsw=0.42 $ step 17, 25.6 fF
Xua2_18 a2p a2n t18 vss resonator2_unit side=3.50 wsw=0.42 $ step 18, 26.1 fF
Xua2_19 a2p a2n t19 vss resonator2_unit side=3.53 wsw=0.42 $ step 19, 26.6 fF
Xua2_20 a2p a2n t20 vss resonator2_unit side=3.56 wsw=0.42 $ step 20, 27.1 fF
Xua2_21 a2p a2n t21 vss resonator2_unit side=3.61 wsw=0.42 $ step 21, 27.6 fF
Xua2_22 a2p a2n t22 vss resonator2_unit side=3.64 wsw=0.42 $ step 22, 28.1 fF
Xua2_23 a2p a2n t23 vss resonator2_unit side=3.68 wsw=0.42 $ step 23, 28.6 fF
Xua2_24 a2p a2n t24 vss resonator2_unit side=3.71 wsw=0.42 $ step 24, 29.1 fF
Xua2_25 a2p a2n t25 vss resonator2_unit side=3.75 wsw=0.42 $ step 25, 29.8 fF
Xua2_26 a2p a2n t26 vss resonator2_unit side=3.78 wsw=0.42 $ step 26, 30.3 fF
Xua2_27 a2p a2n t27 vss resonator2_unit side=3.82 wsw=0.42 $ step 27, 30.9 fF
Xua2_28 a2p a2n t28 vss resonator2_unit side=3.86 wsw=0.42 $ step 28, 31.5 fF
Xua2_29 a2p a2n t29 vss resonator2_unit side=3.89 wsw=0.42 $ step 29, 32.1 fF
Xua2_30 a2p a2n t30 vss resonator2_unit side=3.93 wsw=0.42 $ step 30, 32.7 fF
Xua2_31 a2p a2n t31 vss resonator2_unit side=3.97 wsw=0.42 $ step 31, 33.3 fF

Xub2_1 b2p b2n t1 vss resonator2_unit side=2.97 wsw=0.42 $ step 1, 18.9 fF
Xub2_2 b2p b2n t2 vss resonator2_unit side=2.99 wsw=0.42 $ step 2, 19.2 fF
Xub2_3 b2p b2n t3 vss resonator2_unit side=3.02 wsw=0.42 $ step 3, 19.6 fF
Xub2_4 b2p b2n t4 vss resonator2_unit side=3.05 wsw=0.42 $ step 4, 19.9 fF
Xub2_5 b2p b2n t5 vss resonator2_unit side=3.08 wsw=0.42 $ step 5, 20.3 fF
Xub2_6 b2p b2n t6 vss resonator2_unit side=3.11 wsw=0.42 $ step 6, 20.7 fF
Xub2_7 b2p b2n t7 vss resonator2_unit side=3.14 wsw=0.42 $ step 7, 21.1 fF
Xub2_8 b2p b2n t8 vss resonator2_unit side=3.17 wsw=0.42 $ step 8, 21.5 fF
Xub2_9 b2p b2n t9 vss resonator2_unit side=3.20 wsw=0.42 $ step 9, 21.9 fF
Xub2_10 b2p b2n t10 vss resonator2_unit side=3.23 wsw=0.42 $ step 10, 22.3 fF
Xub2_11 b2p b2n t11 vss resonator2_unit side=3.26 wsw=0.42 $ step 11, 22.7 fF
Xub2_12 b2p b2n t12 vss resonator2_unit side=3.29 wsw=0.42 $ step 12, 23.1 fF
Xub2_13 b2p b2n t13 vss resonator2_unit side=3.32 wsw=0.42 $ step 13, 23.5 fF
Xub2_14 b2p b2n t14 vss resonator2_unit side=3.36 wsw=0.42 $ step 14, 24.0 fF
Xub2_15 b2p b2n t15 vss resonator2_unit side=3.39 wsw=0.42 $ step 15, 24.5 fF
Xub2_16 b2p b2n t16 vss resonator2_unit side=3.42 wsw=0.42 $ step 16, 25.0 fF
Xub2_17 b2p b2n t17 vss resonator2_unit side=3.45 wsw=0.42 $ step 17, 25.4 fF
Xub2_18 b2p b2n t18 vss resonator2_unit side=3.49 wsw=0.42 $ step 18, 25.9 fF
Xub2_19 b2p b2n t19 vss resonator2_unit side=3.52 wsw=0.42 $ step 19, 26.4 fF
Xub2_20 b2p b2n t20 vss resonator2_unit side=3.55 wsw=0.42 $ step 20, 26.9 fF
Xub2_21 b2p b2n t21 vss resonator2_unit side=3.60 wsw=0.42 $ step 21, 27.4 fF
Xub2_22 b2p b2n t22 vss resonator2_unit side=3.63 wsw=0.42 $ step 22, 27.9 fF
Xub2_23 b2p b2n t23 vss resonator2_unit side=3.67 wsw=0.42 $ step 23, 28.4 fF
Xub2_24 b2p b2n t24 vss resonator2_unit side=3.70 wsw=0.42 $ step 24, 29.0 fF
Xub2_25 b2p b2n t25 vss resonator2_unit side=3.74 wsw=0.42 $ step 25, 29.6 fF
Xub2_26 b2p b2n t26 vss resonator2_unit side=3.77 wsw=0.42 $ step 26, 30.2 fF
Xub2_27 b2p b2n t27 vss resonator2_unit side=3.81 wsw=0.42 $ step 27, 30.7 fF
Xub2_28 b2p b2n t28 vss resonator2_unit side=3.84 wsw=0.42 $ step 28, 31.3 fF
Xub2_29 b2p b2n t29 vss resonator2_unit side=3.88 wsw=0.42 $ step 29, 31.9 fF
Xub2_30 b2p b2n t30 vss resonator2_unit side=3.92 wsw=0.42 $ step 30, 32.5 fF
Xub2_31 b2p b2n t31 vss resonator2_unit side=3.95 wsw=0.42 $ step 31, 33.1 fF

* integrating capacitors
* All grounded, so the common-mode loops keep their margin at code 0, where the ladder adds no
* common-mode load.
XCgap a2p vss sky130_fd_pr__cap_mim_m3_1 w=21.14 l=21.14 $ 0.907 pF, 0.996 pF per side at code 0
XCgan a2n vss sky130_fd_pr__cap_mim_m3_1 w=21.14 l=21.14 $ 0.907 pF, 0.996 pF per side at code 0
XCgbp b2p vss sky130_fd_pr__cap_mim_m3_1 w=20.71 l=20.71 $ 0.871 pF, 0.990 pF per side at code 0
XCgbn b2n vss sky130_fd_pr__cap_mim_m3_1 w=20.71 l=20.71 $ 0.871 pF, 0.990 pF per side at code 0
.ends resonator2
