* noise fixture: differential source through 500 ohm per side, clock held low
.param vin_cm=1.35
vsup vdd 0 {vdd}
vclk clk 0 0
vcm cm 0 {vin_cm}
vsig sig 0 dc 0 ac 1
* test balun, bench side only
ep tone_p cm sig 0 0.5
en tone_n cm sig 0 -0.5
rsp tone_p vinp 500
rsn tone_n vinn 500
