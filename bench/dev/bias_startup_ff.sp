bias start-up, ff 85 C 1.98 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 85
.param vsup=1.98
.param nsg=0.64 nvng=0.70 nva=0.59
.include bias_startup_cell.sp
.end
