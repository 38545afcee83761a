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
