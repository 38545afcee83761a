band-gap loop gain, tt 27 C 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include bias_loop_cell.sp
.end
