band-gap loop gain, ff 85 C 1.98 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vsup=1.98
.include bias_loop_cell.sp
.end
