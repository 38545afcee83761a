band-gap loop gain, ss -40 C 1.62 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vsup=1.62
.include bias_loop_cell.sp
.end
