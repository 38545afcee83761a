* resonator AC fixture: the whole modulator at rest, clock held low
.param vin_cm=1.35
vsup vdd 0 {vdd}
vclk clk 0 0
vcm cm 0 {vin_cm}
rsp cm vinp 500
rsn cm vinn 500
