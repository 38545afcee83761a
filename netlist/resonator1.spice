* resonator1: a1/b1 gm-C resonator

* trim unit, p and n joined through the switch while t is high
.subckt resonator1_unit p n t vss side=10 wsw=1
XCp p x sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ side from the instance
XCn n y sky130_fd_pr__cap_mim_m3_1 w={side} l={side} $ side from the instance
XMs x t y vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)} $ minimum l for low Ron, width from the instance
* The pull-down holds the midpoint at vss while the unit is on, so the switch keeps its full gate drive.
* Off, its leakage keeps x and y from floating.
XMpd x t vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum width, DC only
.ends resonator1_unit

.subckt resonator1 vdd vss icg ibg t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 a1p a1n b1p b1n
* a1 and b1 common modes sit at V(icg), 0.8 V typical

* bias pins
* The icg diode carries icg less half of ibg. The pairs run at twice the core's density and
* lose gm/ID as they warm, so they need a current that rises faster than icg alone.
XMicg icg icg vss vss sky130_fd_pr__nfet_01v8 w=1.24 l=4 nf=1 ad=0.360 as=0.360 pd=3.06 ps=3.06 $ 2.5 uA at 2.04 uA/um, vgs 0.8, l=4: build/gmid/nfet_01v8.csv
XMsub icg ibg vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87 $ half of Mibg, 2.5 uA off the icg pin, weak inversion like Mibg: nfet_01v8.csv
XMibg ibg ibg vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45 $ weak inversion, 0.18 uA/um, gm/ID 18.7: nfet_01v8.csv

* cascode gate
* vcn sits near 1.15 V so the pair drains stay above 0.33 V. With the drains near 0.2 V the
* pairs ran in triode, where gm follows mobility and not the current.
XMbsink pbias ibg vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=4 ad=5.075 as=5.075 pd=36.45 ps=36.45 $ copy of ibg, 5 uA
XMbdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=2 ad=0.761 as=0.761 pd=6.12 ps=6.12 $ 1.44 uA/um at vsg 0.8, l=2: pfet_01v8_lvt.csv
XMbsource vcn pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=2 nf=2 ad=0.761 as=0.761 pd=6.12 ps=6.12 $ same as Mbdiode, 5 uA
XMvcn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.59 l=4 nf=1 ad=0.171 as=0.171 pd=1.76 ps=1.76 $ vgs 1.1 at 8.5 uA/um, l=4: nfet_01v8.csv

* b1 to a1, class AB
* Each device idles near 54 uA and reaches about 220 uA, so i(a1p) - i(a1n) stays linear in b1 while one side nearly cuts off.
* This stage's gm and b1's capacitance are both 1.2 times the plain scaling, which keeps f0 and the loop
* coefficients and holds b1's swing to 1/1.2 of it, for room at 85 C, 1.62 V and a held trim code.
* l=5 is a Q setting. The stage's own lag offsets most of the a1 and b1 loss. At ss and -40 C, where
* the loss is least, it leaves 1/Q near 0.2% with the states centred (budget in the resonator notes).
XMabp a1p b1p vss vss sky130_fd_pr__nfet_01v8 w=24 l=5 nf=8 ad=3.915 as=3.915 pd=29.61 ps=29.61 $ 54 uA at 2.25 uA/um, gm/ID 6.2 at l=5, about 335 uS: nfet_01v8.csv
XMabn a1n b1n vss vss sky130_fd_pr__nfet_01v8 w=24 l=5 nf=8 ad=3.915 as=3.915 pd=29.61 ps=29.61 $ matches Mabp
* The replicas feed the load gate forward, so the square-law common-mode current of the pair never reaches a1.
XMabrp pga b1p vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 $ one quarter of Mabp
XMabrn pga b1n vss vss sky130_fd_pr__nfet_01v8 w=6 l=5 nf=2 ad=1.305 as=1.305 pd=9.87 ps=9.87 $ one quarter of Mabn

* a1 loads
XMlda pga pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16.8 l=2 nf=4 ad=3.045 as=3.045 pd=22.45 ps=22.45 $ half a load, 24 uA at 1.44 uA/um: pfet_01v8_lvt.csv
XMlap a1p pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33.6 l=2 nf=8 ad=5.481 as=5.481 pd=40.41 ps=40.41 $ 48 uA at 1.44 uA/um, gm/ID 5.8: pfet_01v8_lvt.csv
XMlan a1n pga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=33.6 l=2 nf=8 ad=5.481 as=5.481 pd=40.41 ps=40.41 $ 48 uA at 1.44 uA/um, gm/ID 5.8: pfet_01v8_lvt.csv
XMfixa pga ibg vss vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=8 ad=9.135 as=9.135 pd=65.61 ps=65.61 $ 10 uA, balances Minja

* a1 common-mode loop
XMcap pcma a1p cma1p vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=2 ad=0.457 as=0.457 pd=4.02 ps=4.02 $ 1.25 uA at 0.6 uA/um, gm/ID 18.7, l=1: nfet_01v8.csv
XMcrp vdd icg cma1p vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=2 ad=0.457 as=0.457 pd=4.02 ps=4.02 $ matches Mcap
XMcan pcma a1n cma1n vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=2 ad=0.457 as=0.457 pd=4.02 ps=4.02 $ matches Mcap
XMcrn vdd icg cma1n vss sky130_fd_pr__nfet_01v8 w=2.1 l=1 nf=2 ad=0.457 as=0.457 pd=4.02 ps=4.02 $ matches Mcap
XMtap cma1p ibg vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87 $ 2.5 uA tail, half of Mibg
XMtan cma1n ibg vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 nf=2 ad=3.045 as=3.045 pd=21.87 ps=21.87 $ 2.5 uA tail, half of Mibg
XMcma pcma pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.75 l=2 nf=2 ad=0.381 as=0.381 pd=3.495 ps=3.495 $ 2.5 uA at 1.44 uA/um: pfet_01v8_lvt.csv
XMinja pga pcma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=2 nf=8 ad=1.142 as=1.142 pd=10.485 ps=10.485 $ four times Mcma, +/-20 uA of load range

* a1 to b1
XMbap xbn a1p vss vss sky130_fd_pr__nfet_01v8 w=1.66 l=2 nf=2 ad=0.361 as=0.361 pd=3.36 ps=3.36 $ gm 48 uS at gm/ID 7.1, 4.1 uA/um; l=2 keeps transit lag low: nfet_01v8.csv
XMban xbp a1n vss vss sky130_fd_pr__nfet_01v8 w=1.66 l=2 nf=2 ad=0.361 as=0.361 pd=3.36 ps=3.36 $ gm 48 uS at gm/ID 7.1, 4.1 uA/um; l=2 keeps transit lag low: nfet_01v8.csv
XMbcp b1n vcn xbn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ cascode, weak inversion at 6 uA
XMbcn b1p vcn xbp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ cascode, weak inversion at 6 uA
XMbarp xbr a1p vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=2 nf=1 ad=0.241 as=0.241 pd=2.24 ps=2.24 $ half of Mbap
XMbarn xbr a1n vss vss sky130_fd_pr__nfet_01v8 w=0.83 l=2 nf=1 ad=0.241 as=0.241 pd=2.24 ps=2.24 $ half of Mban
XMbcr pgb vcn xbr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 $ same density as Mbcp, so replica and pair see one drain voltage

* b1 loads
XMldb pgb pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=4 nf=4 ad=2.447 as=2.447 pd=18.33 ps=18.33 $ same as a load: pfet_01v8_lvt.csv
* The loads carry twice their typical current at ff and 85 C, where 1.62 V leaves them about 0.7 V.
* They are wide so that their vdsat stays well inside it, since their gds is most of the b1 loss there.
XMlbp b1p pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=4 nf=4 ad=2.447 as=2.447 pd=18.33 ps=18.33 $ 6.3 uA at 0.47 uA/um, gm/ID 6.7, gm/gds 310: pfet_01v8_lvt.csv
XMlbn b1n pgb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.5 l=4 nf=4 ad=2.447 as=2.447 pd=18.33 ps=18.33 $ 6.3 uA at 0.47 uA/um, gm/ID 6.7, gm/gds 310: pfet_01v8_lvt.csv
XMfixb pgb ibg vss vss sky130_fd_pr__nfet_01v8 w=11.2 l=4 nf=4 ad=2.03 as=2.03 pd=15.45 ps=15.45 $ 2 uA, balances Minjb

* b1 common-mode loop
* A held bit leaves b1 about 120 mV apart, and a weak-inversion sense pair then reads part of the b1
* signal as common mode. The class-AB stage turns b1 common mode back into a1 current, which lagged
* enough to make Q negative at -40 C. The sense runs near gm/ID 10 on lvt devices, so it stays
* linear over that offset with the old headroom, and the loop gain is halved so it crosses below 2.5 MHz.
XMcbp pcmb b1p cmb1p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.5 uA at 0.6 uA/um, gm/ID 9.4, vgs 0.62 at l=8: nfet_01v8_lvt.csv
XMcrbp vdd icg cmb1p vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcbp
XMcbn pcmb b1n cmb1n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcbp
XMcrbn vdd icg cmb1n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=8 nf=2 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ matches Mcbp
XMtbp cmb1p ibg vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=2 ad=1.218 as=1.218 pd=9.27 ps=9.27 $ 1 uA tail
XMtbn cmb1n ibg vss vss sky130_fd_pr__nfet_01v8 w=5.6 l=4 nf=2 ad=1.218 as=1.218 pd=9.27 ps=9.27 $ 1 uA tail
XMcmb pcmb pcmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.44 l=4 nf=2 ad=0.313 as=0.313 pd=3.03 ps=3.03 $ 1 uA at 0.7 uA/um: pfet_01v8_lvt.csv
XMinjb pgb pcmb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.88 l=4 nf=4 ad=0.522 as=0.522 pd=5.05 ps=5.05 $ twice Mcmb, +/-2 uA of load range

* trim ladders
* Unit k adds 1.9% of the total at code k-1, so every code step lowers f0 by 1.9%. Each side also
* covers the switch junction that the unit removes when on. Switch width is 7 um per pF: at
* 0.9 kohm um (nfet_01v8, l=0.15, vgs 1.8, simulated) w Ron C/2 stays near 1/1000.
Xua1_1 a1p a1n t1 vss resonator1_unit side=11.49 wsw=1.88 $ step 1, 268.9 fF
Xua1_2 a1p a1n t2 vss resonator1_unit side=11.60 wsw=1.92 $ step 2, 274.0 fF
Xua1_3 a1p a1n t3 vss resonator1_unit side=11.71 wsw=1.95 $ step 3, 279.2 fF
Xua1_4 a1p a1n t4 vss resonator1_unit side=11.82 wsw=1.99 $ step 4, 284.5 fF
Xua1_5 a1p a1n t5 vss resonator1_unit side=11.93 wsw=2.03 $ step 5, 289.9 fF
Xua1_6 a1p a1n t6 vss resonator1_unit side=12.05 wsw=2.07 $ step 6, 295.4 fF
Xua1_7 a1p a1n t7 vss resonator1_unit side=12.16 wsw=2.11 $ step 7, 301.0 fF
Xua1_8 a1p a1n t8 vss resonator1_unit side=12.28 wsw=2.15 $ step 8, 306.7 fF
Xua1_9 a1p a1n t9 vss resonator1_unit side=12.40 wsw=2.19 $ step 9, 312.6 fF
Xua1_10 a1p a1n t10 vss resonator1_unit side=12.52 wsw=2.23 $ step 10, 318.5 fF
Xua1_11 a1p a1n t11 vss resonator1_unit side=12.63 wsw=2.27 $ step 11, 324.6 fF
Xua1_12 a1p a1n t12 vss resonator1_unit side=12.76 wsw=2.32 $ step 12, 330.7 fF
Xua1_13 a1p a1n t13 vss resonator1_unit side=12.88 wsw=2.36 $ step 13, 337.0 fF
Xua1_14 a1p a1n t14 vss resonator1_unit side=13.00 wsw=2.40 $ step 14, 343.4 fF
Xua1_15 a1p a1n t15 vss resonator1_unit side=13.12 wsw=2.45 $ step 15, 349.9 fF
Xua1_16 a1p a1n t16 vss resonator1_unit side=13.25 wsw=2.50 $ step 16, 356.6 fF
Xua1_17 a1p a1n t17 vss resonator1_unit side=13.38 wsw=2.54 $ step 17, 363.4 fF
Xua1_18 a1p a1n t18 vss resonator1_unit side=13.50 wsw=2.59 $ step 18, 370.3 fF
Xua1_19 a1p a1n t19 vss resonator1_unit side=13.63 wsw=2.64 $ step 19, 377.3 fF
Xua1_20 a1p a1n t20 vss resonator1_unit side=13.76 wsw=2.69 $ step 20, 384.5 fF
Xua1_21 a1p a1n t21 vss resonator1_unit side=13.90 wsw=2.74 $ step 21, 391.8 fF
Xua1_22 a1p a1n t22 vss resonator1_unit side=14.03 wsw=2.79 $ step 22, 399.2 fF
Xua1_23 a1p a1n t23 vss resonator1_unit side=14.16 wsw=2.85 $ step 23, 406.8 fF
Xua1_24 a1p a1n t24 vss resonator1_unit side=14.30 wsw=2.90 $ step 24, 414.5 fF
Xua1_25 a1p a1n t25 vss resonator1_unit side=14.43 wsw=2.96 $ step 25, 422.4 fF
Xua1_26 a1p a1n t26 vss resonator1_unit side=14.57 wsw=3.01 $ step 26, 430.4 fF
Xua1_27 a1p a1n t27 vss resonator1_unit side=14.71 wsw=3.07 $ step 27, 438.6 fF
Xua1_28 a1p a1n t28 vss resonator1_unit side=14.85 wsw=3.13 $ step 28, 447.0 fF
Xua1_29 a1p a1n t29 vss resonator1_unit side=14.99 wsw=3.19 $ step 29, 455.4 fF
Xua1_30 a1p a1n t30 vss resonator1_unit side=15.14 wsw=3.25 $ step 30, 464.1 fF
Xua1_31 a1p a1n t31 vss resonator1_unit side=15.28 wsw=3.31 $ step 31, 472.9 fF

Xub1_1 b1p b1n t1 vss resonator1_unit side=4.94 wsw=0.42 $ step 1, 51.5 fF
Xub1_2 b1p b1n t2 vss resonator1_unit side=5.00 wsw=0.42 $ step 2, 52.4 fF
Xub1_3 b1p b1n t3 vss resonator1_unit side=5.04 wsw=0.42 $ step 3, 53.4 fF
Xub1_4 b1p b1n t4 vss resonator1_unit side=5.08 wsw=0.42 $ step 4, 54.5 fF
Xub1_5 b1p b1n t5 vss resonator1_unit side=5.14 wsw=0.42 $ step 5, 55.4 fF
Xub1_6 b1p b1n t6 vss resonator1_unit side=5.18 wsw=0.42 $ step 6, 56.5 fF
Xub1_7 b1p b1n t7 vss resonator1_unit side=5.24 wsw=0.42 $ step 7, 57.6 fF
Xub1_8 b1p b1n t8 vss resonator1_unit side=5.29 wsw=0.42 $ step 8, 58.7 fF
Xub1_9 b1p b1n t9 vss resonator1_unit side=5.33 wsw=0.42 $ step 9, 59.9 fF
Xub1_10 b1p b1n t10 vss resonator1_unit side=5.39 wsw=0.43 $ step 10, 61.0 fF
Xub1_11 b1p b1n t11 vss resonator1_unit side=5.44 wsw=0.44 $ step 11, 62.2 fF
Xub1_12 b1p b1n t12 vss resonator1_unit side=5.49 wsw=0.44 $ step 12, 63.4 fF
Xub1_13 b1p b1n t13 vss resonator1_unit side=5.54 wsw=0.45 $ step 13, 64.6 fF
Xub1_14 b1p b1n t14 vss resonator1_unit side=5.60 wsw=0.46 $ step 14, 65.8 fF
Xub1_15 b1p b1n t15 vss resonator1_unit side=5.65 wsw=0.47 $ step 15, 67.0 fF
Xub1_16 b1p b1n t16 vss resonator1_unit side=5.71 wsw=0.48 $ step 16, 68.3 fF
Xub1_17 b1p b1n t17 vss resonator1_unit side=5.76 wsw=0.49 $ step 17, 69.6 fF
Xub1_18 b1p b1n t18 vss resonator1_unit side=5.82 wsw=0.50 $ step 18, 70.9 fF
Xub1_19 b1p b1n t19 vss resonator1_unit side=5.87 wsw=0.51 $ step 19, 72.2 fF
Xub1_20 b1p b1n t20 vss resonator1_unit side=5.93 wsw=0.51 $ step 20, 73.6 fF
Xub1_21 b1p b1n t21 vss resonator1_unit side=5.99 wsw=0.53 $ step 21, 75.0 fF
Xub1_22 b1p b1n t22 vss resonator1_unit side=6.05 wsw=0.54 $ step 22, 76.4 fF
Xub1_23 b1p b1n t23 vss resonator1_unit side=6.10 wsw=0.55 $ step 23, 77.9 fF
Xub1_24 b1p b1n t24 vss resonator1_unit side=6.17 wsw=0.56 $ step 24, 79.3 fF
Xub1_25 b1p b1n t25 vss resonator1_unit side=6.22 wsw=0.57 $ step 25, 80.9 fF
Xub1_26 b1p b1n t26 vss resonator1_unit side=6.29 wsw=0.58 $ step 26, 82.4 fF
Xub1_27 b1p b1n t27 vss resonator1_unit side=6.34 wsw=0.59 $ step 27, 84.0 fF
Xub1_28 b1p b1n t28 vss resonator1_unit side=6.41 wsw=0.60 $ step 28, 85.6 fF
Xub1_29 b1p b1n t29 vss resonator1_unit side=6.46 wsw=0.61 $ step 29, 87.2 fF
Xub1_30 b1p b1n t30 vss resonator1_unit side=6.53 wsw=0.62 $ step 30, 88.8 fF
Xub1_31 b1p b1n t31 vss resonator1_unit side=6.59 wsw=0.63 $ step 31, 90.5 fF

* integrating capacitors
XCa a1p a1n sky130_fd_pr__cap_mim_m3_1 w=45.17 l=45.17 $ 4.11 pF floating, 13.6 pF per side at code 0 with the grounded pair
* Grounded shares hold the common mode against the 2f0 square-law current left by the replica lag, and
* set the common-mode loop crossover at code 0, where the ladder adds no common-mode load.
XCgap a1p vss sky130_fd_pr__cap_mim_m3_1 w=49.93 l=49.93 $ 5 pF, a1 loop margin at code 0
XCgan a1n vss sky130_fd_pr__cap_mim_m3_1 w=49.93 l=49.93 $ 5 pF, a1 loop margin at code 0
* The b1 share leaves room for the drawn b1 wiring and the narrower drawn fingers, so the
* extracted block trims at codes 6, 17 and 30 (ss, tt, ff). The schematic alone trims four codes higher.
XCgbp b1p vss sky130_fd_pr__cap_mim_m3_1 w=20.90 l=20.90 $ 0.89 pF, with the l=5 gates and 0.25 pF of drawn wiring about 2.2 pF per side at code 0
XCgbn b1n vss sky130_fd_pr__cap_mim_m3_1 w=20.90 l=20.90 $ matches Cgbp
.ends resonator1
