* band-gap amplifier loop gain, broken at the amplifier output

.include ../../netlist/bias.spice

vdd vdd 0 {vsup}
Xcore vdd 0 vpg vpc vng bias_core
Xstartcore vdd 0 vng vpg bias_startcore
Xbandgap vdd 0 vpc vng amp vpb va bias_bandgap

* The inductor closes the loop at DC only, and the capacitor drives vpb.
Lbreak amp vpb 1G
Cinject vpb inject 1
vinject inject 0 dc 0 ac 1

* real loads on vpb
Xstartbg vdd 0 vng vpb bias_startbg
Xleg1 vdd 0 vpb vpc o1 bias_leg
Xleg2 vdd 0 vpb vpc o2 bias_leg
Xleg3 vdd 0 vpb vpc o3 bias_leg
Xleg4 vdd 0 vpb vpc o4 bias_leg
Xleg5 vdd 0 vpb vpc o5 bias_leg
Xleg6 vdd 0 vpb vpc o6 bias_leg
Xleg7 vdd 0 vpb vpc o7 bias_leg

* replica of everything vpb drives, hung on the amplifier output
Xrep_start vdd 0 vng amp bias_startbg
Xrep_a vdd 0 amp vpc ra bias_leg
Xrep_b vdd 0 amp vpc rb bias_leg
Xrep1 vdd 0 amp vpc r1 bias_leg
Xrep2 vdd 0 amp vpc r2 bias_leg
Xrep3 vdd 0 amp vpc r3 bias_leg
Xrep4 vdd 0 amp vpc r4 bias_leg
Xrep5 vdd 0 amp vpc r5 bias_leg
Xrep6 vdd 0 amp vpc r6 bias_leg
Xrep7 vdd 0 amp vpc r7 bias_leg

* consumer diodes
.subckt bias_loop_load pin
XM pin pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_loop_load
Xl1 o1 bias_loop_load
Xl2 o2 bias_loop_load
Xl3 o3 bias_loop_load
Xl4 o4 bias_loop_load
Xl5 o5 bias_loop_load
Xl6 o6 bias_loop_load
Xl7 o7 bias_loop_load
Xla ra bias_loop_load
Xlb rb bias_loop_load
Xlr1 r1 bias_loop_load
Xlr2 r2 bias_loop_load
Xlr3 r3 bias_loop_load
Xlr4 r4 bias_loop_load
Xlr5 r5 bias_loop_load
Xlr6 r6 bias_loop_load
Xlr7 r7 bias_loop_load

.control
set num_threads=1
op
print v(va) v(xbandgap.vb) v(vpb) v(amp)
ac dec 40 10 1g

* return ratio, positive at DC for negative feedback
let rr = -v(amp)/v(vpb)
let rr_db = db(rr)
let rr_deg = 180/pi*cph(rr)
meas ac dc_gain_db find rr_db at=10
meas ac ugf_hz when rr_db=0
meas ac phase_at_ugf find rr_deg when rr_db=0
let bandgap_loop_ugf_mhz = ugf_hz/1e6
let bandgap_loop_pm_deg = 180 + phase_at_ugf
print dc_gain_db bandgap_loop_ugf_mhz bandgap_loop_pm_deg
.endc
