* trim_decoder: 5-bit code to a 31-line thermometer

.subckt trim_decoder_inv vdd vss a y
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
.ends trim_decoder_inv

.subckt trim_decoder_nand vdd vss a b y
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
XMna y a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
XMnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
.ends trim_decoder_nand

.subckt trim_decoder_nor vdd vss a b y
XMpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
XMpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum size, static
.ends trim_decoder_nor

.subckt trim_decoder vdd vss b0 b1 b2 b3 b4
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
* Line k is high when the code is k or more. Levels alternate between true and
* inverted lines, so every stage is a single NAND or NOR.

* inverted bits
Xnb1 vdd vss b1 nb1 trim_decoder_inv
Xnb2 vdd vss b2 nb2 trim_decoder_inv
Xnb3 vdd vss b3 nb3 trim_decoder_inv
Xnb4 vdd vss b4 nb4 trim_decoder_inv

* two bits, inverted
Xc2_1 vdd vss b1 b0 c2_1 trim_decoder_nor
Xc2_3 vdd vss b1 b0 c2_3 trim_decoder_nand

* three bits, true
Xt3_1 vdd vss nb2 c2_1 t3_1 trim_decoder_nand
Xt3_2 vdd vss nb2 nb1 t3_2 trim_decoder_nand
Xt3_3 vdd vss nb2 c2_3 t3_3 trim_decoder_nand
Xt3_5 vdd vss nb2 c2_1 t3_5 trim_decoder_nor
Xt3_6 vdd vss nb2 nb1 t3_6 trim_decoder_nor
Xt3_7 vdd vss nb2 c2_3 t3_7 trim_decoder_nor

* four bits, inverted
Xc4_1 vdd vss b3 t3_1 c4_1 trim_decoder_nor
Xc4_2 vdd vss b3 t3_2 c4_2 trim_decoder_nor
Xc4_3 vdd vss b3 t3_3 c4_3 trim_decoder_nor
Xc4_4 vdd vss b3 b2 c4_4 trim_decoder_nor
Xc4_5 vdd vss b3 t3_5 c4_5 trim_decoder_nor
Xc4_6 vdd vss b3 t3_6 c4_6 trim_decoder_nor
Xc4_7 vdd vss b3 t3_7 c4_7 trim_decoder_nor
Xc4_9 vdd vss b3 t3_1 c4_9 trim_decoder_nand
Xc4_10 vdd vss b3 t3_2 c4_10 trim_decoder_nand
Xc4_11 vdd vss b3 t3_3 c4_11 trim_decoder_nand
Xc4_12 vdd vss b3 b2 c4_12 trim_decoder_nand
Xc4_13 vdd vss b3 t3_5 c4_13 trim_decoder_nand
Xc4_14 vdd vss b3 t3_6 c4_14 trim_decoder_nand
Xc4_15 vdd vss b3 t3_7 c4_15 trim_decoder_nand

* five bits, true
Xt1 vdd vss nb4 c4_1 t1 trim_decoder_nand
Xt2 vdd vss nb4 c4_2 t2 trim_decoder_nand
Xt3 vdd vss nb4 c4_3 t3 trim_decoder_nand
Xt4 vdd vss nb4 c4_4 t4 trim_decoder_nand
Xt5 vdd vss nb4 c4_5 t5 trim_decoder_nand
Xt6 vdd vss nb4 c4_6 t6 trim_decoder_nand
Xt7 vdd vss nb4 c4_7 t7 trim_decoder_nand
Xt8 vdd vss nb4 nb3 t8 trim_decoder_nand
Xt9 vdd vss nb4 c4_9 t9 trim_decoder_nand
Xt10 vdd vss nb4 c4_10 t10 trim_decoder_nand
Xt11 vdd vss nb4 c4_11 t11 trim_decoder_nand
Xt12 vdd vss nb4 c4_12 t12 trim_decoder_nand
Xt13 vdd vss nb4 c4_13 t13 trim_decoder_nand
Xt14 vdd vss nb4 c4_14 t14 trim_decoder_nand
Xt15 vdd vss nb4 c4_15 t15 trim_decoder_nand
Xt16 vdd vss nb4 t16 trim_decoder_inv
Xt17 vdd vss nb4 c4_1 t17 trim_decoder_nor
Xt18 vdd vss nb4 c4_2 t18 trim_decoder_nor
Xt19 vdd vss nb4 c4_3 t19 trim_decoder_nor
Xt20 vdd vss nb4 c4_4 t20 trim_decoder_nor
Xt21 vdd vss nb4 c4_5 t21 trim_decoder_nor
Xt22 vdd vss nb4 c4_6 t22 trim_decoder_nor
Xt23 vdd vss nb4 c4_7 t23 trim_decoder_nor
Xt24 vdd vss nb4 nb3 t24 trim_decoder_nor
Xt25 vdd vss nb4 c4_9 t25 trim_decoder_nor
Xt26 vdd vss nb4 c4_10 t26 trim_decoder_nor
Xt27 vdd vss nb4 c4_11 t27 trim_decoder_nor
Xt28 vdd vss nb4 c4_12 t28 trim_decoder_nor
Xt29 vdd vss nb4 c4_13 t29 trim_decoder_nor
Xt30 vdd vss nb4 c4_14 t30 trim_decoder_nor
Xt31 vdd vss nb4 c4_15 t31 trim_decoder_nor
.ends trim_decoder
