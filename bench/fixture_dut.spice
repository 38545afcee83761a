* the modulator with its trim pins and output load
vt1_0 trim1_0 0 {t1_0*vdd}
vt1_1 trim1_1 0 {t1_1*vdd}
vt1_2 trim1_2 0 {t1_2*vdd}
vt1_3 trim1_3 0 {t1_3*vdd}
vt1_4 trim1_4 0 {t1_4*vdd}
vt2_0 trim2_0 0 {t2_0*vdd}
vt2_1 trim2_1 0 {t2_1*vdd}
vt2_2 trim2_2 0 {t2_2*vdd}
vt2_3 trim2_3 0 {t2_3*vdd}
vt2_4 trim2_4 0 {t2_4*vdd}
xdut vdd 0 vinp vinn clk trim1_0 trim1_1 trim1_2 trim1_3 trim1_4
+ trim2_0 trim2_1 trim2_2 trim2_3 trim2_4 dout midnotch
cout dout 0 50f
