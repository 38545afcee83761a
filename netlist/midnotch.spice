* midnotch modulator top level
.subckt midnotch vdd vss vinp vinn clk trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 dout

* bias currents
xbias vdd vss icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 ibg_d1 ibg_d2 ibg_d3 ibg_d4 ibg_cmp bias

* input enters a1 with coefficient -1
xgm vdd vss icg_in vinp vinn a1n a1p gm_input

* trim decoders
xdec1 vdd vss trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 t1_16 t1_17 t1_18 t1_19 t1_20 t1_21 t1_22 t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31 trim_decoder
xdec2 vdd vss trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15 t2_16 t2_17 t2_18 t2_19 t2_20 t2_21 t2_22 t2_23 t2_24 t2_25 t2_26 t2_27 t2_28 t2_29 t2_30 t2_31 trim_decoder

* resonators
xres1 vdd vss icg_r1 ibg_r1 
+ t1_1 t1_2 t1_3 t1_4 t1_5 t1_6 t1_7 t1_8 t1_9 t1_10 t1_11 t1_12 t1_13 t1_14 t1_15 t1_16 t1_17 t1_18 t1_19 t1_20 t1_21 t1_22 t1_23 t1_24 t1_25 t1_26 t1_27 t1_28 t1_29 t1_30 t1_31
+ a1p a1n b1p b1n resonator1
xres2 vdd vss icg_r2 ibg_r2 
+ t2_1 t2_2 t2_3 t2_4 t2_5 t2_6 t2_7 t2_8 t2_9 t2_10 t2_11 t2_12 t2_13 t2_14 t2_15 t2_16 t2_17 t2_18 t2_19 t2_20 t2_21 t2_22 t2_23 t2_24 t2_25 t2_26 t2_27 t2_28 t2_29 t2_30 t2_31
+ a1p a1n a2p a2n b2p b2n resonator2

* feedback DACs, currents from the loop solver at the 1.8 ns loop delay measured at tt
* dac1 +1.1102 x 19.1 pF x 0.17 V / 100 ns
xdac1 vdd vss ibg_d1 dout doutb a1p a1n dac iout=36u
* dac2 to dac4 retuned by design/retune_loop.py from the loop bench at tt, resonator1 extracted
xdac2 vdd vss ibg_d2 dout doutb b1p b1n dac iout=0.158u
xdac3 vdd vss ibg_d3 dout doutb a2p a2n dac iout=2.625u
* dac4 outputs crossed for the sign
xdac4 vdd vss ibg_d4 dout doutb b2n b2p dac iout=0.0416u

* comparator, direct path inside
xcmp vdd vss ibg_cmp clk b2p b2n dout doutb comparator

* wire loads
* resonator1's own wiring comes with its extracted layout. What is left on a1 and b1 is the
* top-level wiring to gm_input, dac1 and resonator2 (a1) and to dac2 (b1).
cw_a1p a1p vss 50f
cw_a1n a1n vss 50f
cw_b1p b1p vss 10f
cw_b1n b1n vss 10f
cw_a2p a2p vss 30f
cw_a2n a2n vss 30f
cw_b2p b2p vss 40f
cw_b2n b2n vss 40f
cw_dout dout vss 40f
cw_doutb doutb vss 40f
cw_vinp vinp vss 30f
cw_vinn vinn vss 30f
cw_clk clk vss 20f
cw_icg_in icg_in vss 20f
cw_icg_r1 icg_r1 vss 20f
cw_icg_r2 icg_r2 vss 20f
cw_ibg_r1 ibg_r1 vss 20f
cw_ibg_r2 ibg_r2 vss 20f
cw_ibg_d1 ibg_d1 vss 20f
cw_ibg_d2 ibg_d2 vss 20f
cw_ibg_d3 ibg_d3 vss 20f
cw_ibg_d4 ibg_d4 vss 20f
cw_ibg_cmp ibg_cmp vss 20f
.ends midnotch
