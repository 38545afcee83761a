bias output currents over temperature, tt 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../netlist/bias.spice

vdd vdd 0 1.8
Xbias vdd 0 icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 ibg_d1 ibg_d2 ibg_d3 ibg_d4 ibg_cmp bias

* consumer diodes, two behind ammeters
.subckt bias_temp_load pin
XM pin pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_temp_load
vm_icg icg_in icg_meter 0
vm_ibg ibg_d1 ibg_meter 0
Xl1 icg_meter bias_temp_load
Xl2 icg_r1 bias_temp_load
Xl3 icg_r2 bias_temp_load
Xl4 ibg_r1 bias_temp_load
Xl5 ibg_r2 bias_temp_load
Xl6 ibg_meter bias_temp_load
Xl7 ibg_d2 bias_temp_load
Xl8 ibg_d3 bias_temp_load
Xl9 ibg_d4 bias_temp_load
Xl10 ibg_cmp bias_temp_load

* replica of the core resistor, read at 1 V
vrs rs 0 1
XRS rs 0 0 sky130_fd_pr__res_high_po w=1 l=98

.control
set num_threads=1
foreach t -40 27 85
  set temp = $t
  op
  let icg_ua = 1e6*i(vm_icg)
  let ibg_ua = 1e6*i(vm_ibg)
  let r_core_kohm = -1e-3/i(vrs)
  let icg_times_r2 = icg_ua*r_core_kohm*r_core_kohm
  echo "temp = $t"
  print icg_ua ibg_ua r_core_kohm icg_times_r2
end
.endc
.end
