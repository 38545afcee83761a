* modulator transient fixture: 500 ohm input, clock through 50 ohm with 1 ns edges
.param vin_cm=1.35
vsup vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {clock_start-0.5n} 1n 1n 49n 100n)
rclk clk_source clk 50
vcm cm 0 {vin_cm}
vtp tone_p cm sin(0 {tone_amp/2} {tone_hz} {clock_start} 0 {tone_phase_deg})
vtn tone_n cm sin(0 {-tone_amp/2} {tone_hz} {clock_start} 0 {tone_phase_deg})
rsp tone_p vinp 500
rsn tone_n vinn 500
* The operating point finds the comparator's latch at its symmetric balance point, both
* bits low. A push on the latch that ends long before the first clock starts the run
* from a valid state.
ikick_q 0 xdut.xcmp.q pwl(0 10u 0.1u 10u 0.2u 0)
ikick_qb xdut.xcmp.qb 0 pwl(0 10u 0.1u 10u 0.2u 0)
