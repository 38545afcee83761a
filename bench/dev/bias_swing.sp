bias output compliance, ss -40 C 1.62 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.include ../../netlist/bias.spice

vdd vdd 0 1.62
Xbias vdd 0 icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 ibg_d1 ibg_d2 ibg_d3 ibg_d4 ibg_cmp bias

* two outputs held by swept sources, the rest on consumer diodes
vicg icg_in 0 0.75
vibg ibg_d1 0 0.75
.subckt bias_swing_load pin
XM pin pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_swing_load
Xl2 icg_r1 bias_swing_load
Xl3 icg_r2 bias_swing_load
Xl4 ibg_r1 bias_swing_load
Xl5 ibg_r2 bias_swing_load
Xl7 ibg_d2 bias_swing_load
Xl8 ibg_d3 bias_swing_load
Xl9 ibg_d4 bias_swing_load
Xl10 ibg_cmp bias_swing_load

.control
set num_threads=1
dc vicg 0.5 1.0 0.25 vibg 0.5 1.0 0.25

* outer index is vibg, inner vicg; points 0, 4, 8 lie on the diagonal
let icg = i(vicg)
let ibg = i(vibg)
let icg_spread_pct = 100*(icg[8] - icg[0])/icg[4]
let ibg_spread_pct = 100*(ibg[8] - ibg[0])/ibg[4]
let icg_at_0v5_ua = 1e6*icg[0]
let icg_at_1v0_ua = 1e6*icg[8]
let ibg_at_0v5_ua = 1e6*ibg[0]
let ibg_at_1v0_ua = 1e6*ibg[8]
print icg_at_0v5_ua icg_at_1v0_ua icg_spread_pct
print ibg_at_0v5_ua ibg_at_1v0_ua ibg_spread_pct
.endc
.end
