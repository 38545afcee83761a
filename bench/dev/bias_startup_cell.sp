* bias start-up from 0 V, fast and slow supply ramps

.include ../../netlist/bias.spice

* consumer diode behind an ammeter
.subckt bias_startup_load pin
vmeter pin diode 0
XM diode diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_startup_load

* full bias, 1 us ramp
vfast vdd_fast 0 pwl(0 0 1u {vsup})
Xfast vdd_fast 0 f_icg_in f_icg_r1 f_icg_r2 f_ibg_r1 f_ibg_r2 f_ibg_d1 f_ibg_d2 f_ibg_d3 f_ibg_d4 f_ibg_cmp bias
Xfast_icg f_icg_in bias_startup_load
Xfast_ibg f_ibg_d1 bias_startup_load
Xfast_l2 f_icg_r1 bias_startup_load
Xfast_l3 f_icg_r2 bias_startup_load
Xfast_l4 f_ibg_r1 bias_startup_load
Xfast_l5 f_ibg_r2 bias_startup_load
Xfast_l6 f_ibg_d2 bias_startup_load
Xfast_l7 f_ibg_d3 bias_startup_load
Xfast_l8 f_ibg_d4 bias_startup_load
Xfast_l9 f_ibg_cmp bias_startup_load

* full bias, 100 us ramp
vslow vdd_slow 0 pwl(0 0 100u {vsup})
Xslow vdd_slow 0 s_icg_in s_icg_r1 s_icg_r2 s_ibg_r1 s_ibg_r2 s_ibg_d1 s_ibg_d2 s_ibg_d3 s_ibg_d4 s_ibg_cmp bias
Xslow_icg s_icg_in bias_startup_load
Xslow_ibg s_ibg_d1 bias_startup_load
Xslow_l2 s_icg_r1 bias_startup_load
Xslow_l3 s_icg_r2 bias_startup_load
Xslow_l4 s_ibg_r1 bias_startup_load
Xslow_l5 s_ibg_r2 bias_startup_load
Xslow_l6 s_ibg_d2 bias_startup_load
Xslow_l7 s_ibg_d3 bias_startup_load
Xslow_l8 s_ibg_d4 bias_startup_load
Xslow_l9 s_ibg_cmp bias_startup_load

* no start-up legs, 1 us ramp: should stay dead
vbare vdd_bare 0 pwl(0 0 1u {vsup})
Xbare_core vdd_bare 0 b_vpg b_vpc b_vng bias_core
Xbare_bg vdd_bare 0 b_vpc b_vng b_vpb b_vpb b_va bias_bandgap
Xbare_leg_cg vdd_bare 0 b_vpg b_vpc b_icg bias_leg
Xbare_leg_bg vdd_bare 0 b_vpb b_vpc b_ibg bias_leg
Xbare_icg b_icg bias_startup_load
Xbare_ibg b_ibg bias_startup_load

* reference: no start-up legs, steady supply, nodeset on the running state
vref vdd_ref 0 {vsup}
Xref_core vdd_ref 0 r_vpg r_vpc r_vng bias_core
Xref_bg vdd_ref 0 r_vpc r_vng r_vpb r_vpb r_va bias_bandgap
Xref_leg_cg vdd_ref 0 r_vpg r_vpc r_icg bias_leg
Xref_leg_bg vdd_ref 0 r_vpb r_vpc r_ibg bias_leg
Xref_icg r_icg bias_startup_load
Xref_ibg r_ibg bias_startup_load
* guesses per corner: pmos Vsg (nsg), vng (nvng), va (nva)
.nodeset v(r_vpg)={vsup-nsg} v(r_vpc)={vsup-nsg-0.3} v(r_vng)={nvng} v(r_vpb)={vsup-nsg} v(r_va)={nva} v(xref_bg.vb)={nva}

* replica of R2, read at 1 V
vr2 r2_1 0 1
XR2a r2_1 r2_2 0 sky130_fd_pr__res_high_po w=1 l=105
XR2b r2_2 r2_3 0 sky130_fd_pr__res_high_po w=1 l=105
XR2c r2_3 r2_4 0 sky130_fd_pr__res_high_po w=1 l=105
XR2d r2_4 r2_5 0 sky130_fd_pr__res_high_po w=1 l=105
XR2e r2_5 r2_6 0 sky130_fd_pr__res_high_po w=1 l=105
XR2f r2_6 r2_7 0 sky130_fd_pr__res_high_po w=1 l=105
XR2g r2_7 0 0 sky130_fd_pr__res_high_po w=1 l=105

* replica of the core resistor, read at 1 V
vrs rs 0 1
XRS rs 0 0 sky130_fd_pr__res_high_po w=1 l=98

.save i(v.xfast_icg.vmeter) i(v.xfast_ibg.vmeter) v(xfast.va)
.save i(v.xslow_icg.vmeter) i(v.xslow_ibg.vmeter) v(xslow.va)
.save i(v.xbare_icg.vmeter) i(v.xbare_ibg.vmeter) v(b_va)
.save i(v.xref_icg.vmeter) i(v.xref_ibg.vmeter) v(r_va) i(vr2) i(vrs) i(vfast) i(vslow)
.save @m.xref_core.xm1.msky130_fd_pr__nfet_01v8[gm]

.control
set num_threads=1

* reference and its hand checks
op
let ref_core_ua = 1e6*i(v.xref_icg.vmeter)
let ref_ibg_ua = 1e6*i(v.xref_ibg.vmeter)
let ref_va = v(r_va)
let r2 = -1/i(vr2)
let ref_vbg = ref_ibg_ua*1e-6*r2
let ref_gmr = @m.xref_core.xm1.msky130_fd_pr__nfet_01v8[gm]*(-1/i(vrs))
let hand_gmr = 2*(1 - 1/sqrt(4))
print ref_core_ua ref_ibg_ua ref_va ref_vbg ref_gmr hand_gmr
* The analysis below opens a new plot, so the references travel as variables.
let k_core = ref_core_ua*1e-6
let k_ibg = ref_ibg_ua*1e-6
set k_core = "$&k_core"
set k_ibg = "$&k_ibg"
set k_va = "$&ref_va"

tran 5n 200u 0 20n

* settle to within 2 % of the reference, for good
* Vbg is the branch current times R2 here, so the ibg lines stand for it too;
* va, the node the amplifier regulates, is followed as the voltage.
foreach ramp fast slow
  let core = i(v.x{$ramp}_icg.vmeter)/$k_core - 1
  let bgi = i(v.x{$ramp}_ibg.vmeter)/$k_ibg - 1
  let bgv = v(x{$ramp}.va)/$k_va - 1
  let core_err = abs(core)
  let ibg_err = abs(bgi)
  let va_err = abs(bgv)
  meas tran t_core when core_err=0.02 cross=last
  meas tran t_ibg when ibg_err=0.02 cross=last
  meas tran t_va when va_err=0.02 cross=last
  meas tran f_core find core at=199u
  meas tran f_ibg find bgi at=199u
  meas tran f_va find bgv at=199u
  let startup_{$ramp}_core_settle_us = t_core*1e6
  let startup_{$ramp}_ibg_settle_us = t_ibg*1e6
  let startup_{$ramp}_va_settle_us = t_va*1e6
  let startup_{$ramp}_core_ratio = f_core + 1
  let startup_{$ramp}_ibg_ratio = f_ibg + 1
  let startup_{$ramp}_va_ratio = f_va + 1
  print startup_{$ramp}_core_settle_us startup_{$ramp}_ibg_settle_us startup_{$ramp}_va_settle_us
  print startup_{$ramp}_core_ratio startup_{$ramp}_ibg_ratio startup_{$ramp}_va_ratio
  unlet core bgi bgv core_err ibg_err va_err t_core t_ibg t_va f_core f_ibg f_va
end

* copy without start-up legs
meas tran f_bare_core find i(v.xbare_icg.vmeter) at=199u
meas tran f_bare_ibg find i(v.xbare_ibg.vmeter) at=199u
meas tran f_bare_va find v(b_va) at=199u
let nostart_core_ratio = f_bare_core/$k_core
let nostart_ibg_ratio = f_bare_ibg/$k_ibg
let nostart_va_ratio = f_bare_va/$k_va
print nostart_core_ratio nostart_ibg_ratio nostart_va_ratio

* supply current at the end
meas tran i_fast find i(vfast) at=199u
meas tran i_slow find i(vslow) at=199u
let supply_fast_ua = -1e6*i_fast
let supply_slow_ua = -1e6*i_slow
print supply_fast_ua supply_slow_ua
.endc
