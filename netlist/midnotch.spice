* midnotch modulator top level
.subckt midnotch vdd vss vinp vinn clk trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 dout

* bias currents
xbias vdd vss icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 ibg_d1 ibg_d2 ibg_d3 ibg_d4 ibg_cmp bias

* input enters a1 with coefficient -1
xgm vdd vss icg_in vinp vinn a1n a1p gm_input

* resonators
xres1 vdd vss icg_r1 ibg_r1 trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 a1p a1n b1p b1n resonator1
xres2 vdd vss icg_r2 ibg_r2 trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 a1p a1n a2p a2n b2p b2n
+ resonator2

* feedback DACs, currents from the loop solver at a 2 ns loop delay
* dac1 +1.1102 x 19.1 pF x 0.17 V / 100 ns
xdac1 vdd vss ibg_d1 dout doutb a1p a1n dac iout=36u
* dac2 +0.0349 x 3.0 pF x 0.17 V / 100 ns
xdac2 vdd vss ibg_d2 dout doutb b1p b1n dac iout=0.178u
* dac3 +1.6898 x 1.5 pF x 0.10 V / 100 ns
xdac3 vdd vss ibg_d3 dout doutb a2p a2n dac iout=2.53u
* dac4 -0.0232 x 1.5 pF x 0.10 V / 100 ns, outputs crossed for the sign
xdac4 vdd vss ibg_d4 dout doutb b2n b2p dac iout=0.035u

* comparator, direct path inside
xcmp vdd vss ibg_cmp clk b2p b2n dout doutb comparator

* wire loads
cw_a1p a1p vss 50f
cw_a1n a1n vss 50f
cw_b1p b1p vss 30f
cw_b1n b1n vss 30f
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
