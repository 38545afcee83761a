bias start-up, ss -40 C 1.62 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vsup=1.62
.param nsg=0.90 nvng=0.76 nva=0.82
.include bias_startup_cell.sp
.end
