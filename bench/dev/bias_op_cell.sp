* bias operating point, ten loaded outputs

.include ../../netlist/bias.spice

vdd vdd 0 {vsup}
Xbias vdd 0 icg_in icg_r1 icg_r2 ibg_r1 ibg_r2 ibg_d1 ibg_d2 ibg_d3 ibg_d4 ibg_cmp bias

* consumer diodes behind ammeters
.subckt bias_op_load pin
vmeter pin diode 0
XM diode diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_op_load
Xload_icg_in icg_in bias_op_load
Xload_icg_r1 icg_r1 bias_op_load
Xload_icg_r2 icg_r2 bias_op_load
Xload_ibg_r1 ibg_r1 bias_op_load
Xload_ibg_r2 ibg_r2 bias_op_load
Xload_ibg_d1 ibg_d1 bias_op_load
Xload_ibg_d2 ibg_d2 bias_op_load
Xload_ibg_d3 ibg_d3 bias_op_load
Xload_ibg_d4 ibg_d4 bias_op_load
Xload_ibg_cmp ibg_cmp bias_op_load

* replicas of the core resistor and of R2, read at 1 V
vrs rs 0 1
XRS rs 0 0 sky130_fd_pr__res_high_po w=1 l=98
vr2 r2_1 0 1
XR2a r2_1 r2_2 0 sky130_fd_pr__res_high_po w=1 l=105
XR2b r2_2 r2_3 0 sky130_fd_pr__res_high_po w=1 l=105
XR2c r2_3 r2_4 0 sky130_fd_pr__res_high_po w=1 l=105
XR2d r2_4 r2_5 0 sky130_fd_pr__res_high_po w=1 l=105
XR2e r2_5 r2_6 0 sky130_fd_pr__res_high_po w=1 l=105
XR2f r2_6 r2_7 0 sky130_fd_pr__res_high_po w=1 l=105
XR2g r2_7 0 0 sky130_fd_pr__res_high_po w=1 l=105

.control
set num_threads=1
op

* output currents in uA
let icg_in_ua = 1e6*i(v.xload_icg_in.vmeter)
let icg_r1_ua = 1e6*i(v.xload_icg_r1.vmeter)
let icg_r2_ua = 1e6*i(v.xload_icg_r2.vmeter)
let ibg_r1_ua = 1e6*i(v.xload_ibg_r1.vmeter)
let ibg_r2_ua = 1e6*i(v.xload_ibg_r2.vmeter)
let ibg_d1_ua = 1e6*i(v.xload_ibg_d1.vmeter)
let ibg_d2_ua = 1e6*i(v.xload_ibg_d2.vmeter)
let ibg_d3_ua = 1e6*i(v.xload_ibg_d3.vmeter)
let ibg_d4_ua = 1e6*i(v.xload_ibg_d4.vmeter)
let ibg_cmp_ua = 1e6*i(v.xload_ibg_cmp.vmeter)
print icg_in_ua icg_r1_ua icg_r2_ua
print ibg_r1_ua ibg_r2_ua ibg_d1_ua ibg_d2_ua ibg_d3_ua ibg_d4_ua ibg_cmp_ua

* supply, in total and without the output legs
let supply_ua = -1e6*i(vdd)
let outputs_ua = icg_in_ua + icg_r1_ua + icg_r2_ua + ibg_r1_ua + ibg_r2_ua + ibg_d1_ua + ibg_d2_ua + ibg_d3_ua + ibg_d4_ua + ibg_cmp_ua
let internal_ua = supply_ua - outputs_ua
print supply_ua outputs_ua internal_ua

* core law against the hand value 2(1 - 1/sqrt 4) = 1
let r_core = -1/i(vrs)
let gm_m1 = @m.xbias.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
let gmr_core = gm_m1*r_core
let core_branch_ua = 1e6*@m.xbias.xcore.xm1.msky130_fd_pr__nfet_01v8[id]
print core_branch_ua r_core gmr_core

* band-gap voltage as the branch current times R2
let r2 = -1/i(vr2)
let vbg = ibg_d1_ua*1e-6*r2
print r2 vbg v(xbias.va) v(xbias.xbandgap.vb)

* start-up legs once running
let startcore_inject_na = 1e9*@m.xbias.xstartcore.xms5.msky130_fd_pr__nfet_01v8[id]
let startcore_keeper_na = 1e9*abs(@m.xbias.xstartcore.xms1.msky130_fd_pr__pfet_01v8[id])
let startbg_inject_na = 1e9*@m.xbias.xstartbg.xmb5.msky130_fd_pr__nfet_01v8[id]
let startbg_sense_na = 1e9*@m.xbias.xstartbg.xmb2.msky130_fd_pr__nfet_01v8[id]
print startcore_inject_na startcore_keeper_na startbg_inject_na startbg_sense_na v(xbias.xstartcore.st) v(xbias.xstartbg.sense)

* headroom nodes
print v(xbias.vpg) v(xbias.vpc) v(xbias.vng) v(xbias.vpb) v(xbias.xbandgap.tail) v(xbias.xcore.src) v(icg_in) v(ibg_d1)
.endc
