bias start-up, tt 27 C 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.param nsg=0.76 nvng=0.73 nva=0.70
.include bias_startup_cell.sp
.end
