* resonator AC fixture: the whole modulator at rest, clock held low
.param vin_cm=1.35
vsup vdd 0 {vdd}
vclk clk 0 0
vcm cm 0 {vin_cm}
rsp cm vinp 500
rsn cm vinn 500
* The operating point finds the comparator's latch at its symmetric balance point, both
* bits low, which would switch every DAC's sink off. A static push on the latch settles a
* valid state; an ideal current source adds no conductance or noise to the small signal.
ikick_q 0 xdut.xcmp.q dc 10u
ikick_qb xdut.xcmp.qb 0 dc 10u
