* bias start-up from 0 V: fast and slow supply ramps against an independent reference

.include netlist/bias.spice

.subckt startup_load pin
vmeter pin diode 0
XM diode diode 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends startup_load

* full bias, 1 us ramp
vfast vdd_fast 0 pwl(0 0 1u {vdd})
Xfast vdd_fast 0 f_icg_in f_icg_r1 f_icg_r2 f_ibg_r1 f_ibg_r2 f_ibg_d1 f_ibg_d2 f_ibg_d3 f_ibg_d4 f_ibg_cmp bias
Xfast_icg f_icg_in startup_load
Xfast_ibg f_ibg_cmp startup_load
Xfast_l2 f_icg_r1 startup_load
Xfast_l3 f_icg_r2 startup_load
Xfast_l4 f_ibg_r1 startup_load
Xfast_l5 f_ibg_r2 startup_load

* the DAC cells on their filtered reference lines, bit high, outputs held at the a1 common mode
Xfast_d1 vdd_fast 0 f_ibg_d1 vdd_fast 0 f_d1p f_d1n dac iout=36u
vfast_d1p f_d1p 0 0.8
vfast_d1n f_d1n 0 0.8
Xfast_d2 vdd_fast 0 f_ibg_d2 vdd_fast 0 f_d2p f_d2n dac iout=0.178u
vfast_d2p f_d2p 0 0.8
vfast_d2n f_d2n 0 0.8
Xfast_d3 vdd_fast 0 f_ibg_d3 vdd_fast 0 f_d3p f_d3n dac iout=2.53u
vfast_d3p f_d3p 0 0.8
vfast_d3n f_d3n 0 0.8
Xfast_d4 vdd_fast 0 f_ibg_d4 vdd_fast 0 f_d4p f_d4n dac iout=0.035u
vfast_d4p f_d4p 0 0.8
vfast_d4n f_d4n 0 0.8

* full bias, 10 us ramp
vslow vdd_slow 0 pwl(0 0 10u {vdd})
Xslow vdd_slow 0 s_icg_in s_icg_r1 s_icg_r2 s_ibg_r1 s_ibg_r2 s_ibg_d1 s_ibg_d2 s_ibg_d3 s_ibg_d4 s_ibg_cmp bias
Xslow_icg s_icg_in startup_load
Xslow_ibg s_ibg_cmp startup_load
Xslow_l2 s_icg_r1 startup_load
Xslow_l3 s_icg_r2 startup_load
Xslow_l4 s_ibg_r1 startup_load
Xslow_l5 s_ibg_r2 startup_load

* the DAC cells on their filtered reference lines, bit high, outputs held at the a1 common mode
Xslow_d1 vdd_slow 0 s_ibg_d1 vdd_slow 0 s_d1p s_d1n dac iout=36u
vslow_d1p s_d1p 0 0.8
vslow_d1n s_d1n 0 0.8
Xslow_d2 vdd_slow 0 s_ibg_d2 vdd_slow 0 s_d2p s_d2n dac iout=0.178u
vslow_d2p s_d2p 0 0.8
vslow_d2n s_d2n 0 0.8
Xslow_d3 vdd_slow 0 s_ibg_d3 vdd_slow 0 s_d3p s_d3n dac iout=2.53u
vslow_d3p s_d3p 0 0.8
vslow_d3n s_d3n 0 0.8
Xslow_d4 vdd_slow 0 s_ibg_d4 vdd_slow 0 s_d4p s_d4n dac iout=0.035u
vslow_d4p s_d4p 0 0.8
vslow_d4n s_d4n 0 0.8

* reference: start-up legs cut, steady supply, nodeset on the running state
.subckt startup_reference vdd
Xcore vdd 0 vpg vpc vng bias_core
Xbg vdd 0 vpc vng vpb vpb va bias_bandgap
Xleg_cg vdd 0 vpg vpc icg bias_leg
Xleg_bg vdd 0 vpb vpc ibg bias_leg
Xicg icg startup_load
Xibg ibg startup_load
.ends startup_reference

* The running state moves with process and temperature, and a wrong guess lands the operating
* point on the dead band-gap (guesses taken from the supply alone did at ff, -40 C, 1.98 V with
* high resistors). Three copies start from the hand values at ss -40 C, tt 27 C and ff 85 C, and
* the first copy that passes the hand check below becomes the reference.
vref vdd_ref 0 {vdd}
Xref_cold vdd_ref startup_reference
Xref_room vdd_ref startup_reference
Xref_hot vdd_ref startup_reference
.nodeset v(xref_cold.vpg)={vdd-0.87} v(xref_cold.vpc)={vdd-1.10} v(xref_cold.vng)=0.75 v(xref_cold.vpb)={vdd-0.91}
+ v(xref_cold.va)=0.815 v(xref_cold.xbg.vb)=0.815
.nodeset v(xref_room.vpg)={vdd-0.76} v(xref_room.vpc)={vdd-1.07} v(xref_room.vng)=0.73 v(xref_room.vpb)={vdd-0.76}
+ v(xref_room.va)=0.70 v(xref_room.xbg.vb)=0.70
.nodeset v(xref_hot.vpg)={vdd-0.69} v(xref_hot.vpc)={vdd-1.08} v(xref_hot.vng)=0.73 v(xref_hot.vpb)={vdd-0.63}
+ v(xref_hot.va)=0.59 v(xref_hot.xbg.vb)=0.59

* replicas of R2 and of the core resistor, read at 1 V
vr2 r2_1 0 1
XR2a r2_1 r2_2 0 sky130_fd_pr__res_high_po w=1 l=105
XR2b r2_2 r2_3 0 sky130_fd_pr__res_high_po w=1 l=105
XR2c r2_3 r2_4 0 sky130_fd_pr__res_high_po w=1 l=105
XR2d r2_4 r2_5 0 sky130_fd_pr__res_high_po w=1 l=105
XR2e r2_5 r2_6 0 sky130_fd_pr__res_high_po w=1 l=105
XR2f r2_6 r2_7 0 sky130_fd_pr__res_high_po w=1 l=105
XR2g r2_7 0 0 sky130_fd_pr__res_high_po w=1 l=105
vrs rs 0 1
XRS rs 0 0 sky130_fd_pr__res_high_po w=1 l=95.2

.save i(v.xfast_icg.vmeter) i(v.xfast_ibg.vmeter) v(xfast.va)
.save i(vfast_d1p) i(vfast_d1n) i(vslow_d1p) i(vslow_d1n) i(vfast_d2p) i(vfast_d2n) i(vslow_d2p) i(vslow_d2n) i(vfast_d3p) i(vfast_d3n) i(vslow_d3p) i(vslow_d3n) i(vfast_d4p) i(vfast_d4n) i(vslow_d4p) i(vslow_d4n)
.save i(v.xslow_icg.vmeter) i(v.xslow_ibg.vmeter) v(xslow.va)
.save i(vr2) i(vrs)
.save i(v.xref_cold.xicg.vmeter) i(v.xref_cold.xibg.vmeter) v(xref_cold.va) @m.xref_cold.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
.save i(v.xref_room.xicg.vmeter) i(v.xref_room.xibg.vmeter) v(xref_room.va) @m.xref_room.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]
.save i(v.xref_hot.xicg.vmeter) i(v.xref_hot.xibg.vmeter) v(xref_hot.va) @m.xref_hot.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]

.control
set num_threads=1

* reference and its hand checks
* The reference must agree with the hand values: core gm R = 2(1 - 1/sqrt 4) within 30%
* (moderate inversion reads about 0.86) and Vbg within 1.1 to 1.3 V. If no copy passes, every
* ratio below is zero.
op
let reference_ok = 0
let k_core = 1
let k_ibg = 1
let k_va = 1
foreach copy cold room hot
  let core_ua = 1e6*i(v.xref_{$copy}.xicg.vmeter)
  let ibg_ua = 1e6*i(v.xref_{$copy}.xibg.vmeter)
  let vbg = ibg_ua*1e-6*(-1/i(vr2))
  let gmr = @m.xref_{$copy}.xcore.xm1.msky130_fd_pr__nfet_01v8[gm]*(-1/i(vrs))
  let copy_ok = (abs(gmr - 1) lt 0.3)*(abs(vbg - 1.2) lt 0.1)
  echo "reference copy $copy: core $&core_ua uA, ibg $&ibg_ua uA, Vbg $&vbg V, gm R $&gmr, ok $&copy_ok"
  if reference_ok eq 0
    let ref_core_ua = core_ua
    let ref_ibg_ua = ibg_ua
    let ref_vbg = vbg
    let ref_gmr = gmr
    if copy_ok
      let reference_ok = 1
      let k_core = core_ua*1e-6
      let k_ibg = ibg_ua*1e-6
      let k_va = v(xref_{$copy}.va)
    end
  end
end
echo "reference_core_ua = $&ref_core_ua"
echo "reference_ibg_ua = $&ref_ibg_ua"
echo "reference_vbg_v = $&ref_vbg"
echo "reference_gm_r = $&ref_gmr"
echo "reference_ok = $&reference_ok"
set k_ok = "$&reference_ok"
set k_core = "$&k_core"
set k_ibg = "$&k_ibg"
set k_va = "$&k_va"

tran 5n 40u 0 20n

* Vbg is the band-gap branch current times R2, so the ibg lines stand for it; va is the
* node the band-gap amplifier regulates. Settling is counted from the start of the ramp.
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
  meas tran f_core find core at=39.9u
  meas tran f_ibg find bgi at=39.9u
  meas tran f_va find bgv at=39.9u
  let settle = t_core*1e6
  echo "settle_us = $&settle"
  let settle = t_ibg*1e6
  echo "settle_us = $&settle"
  let settle = t_va*1e6
  echo "settle_us = $&settle"
  let ratio = (f_core + 1)*$k_ok
  echo "ratio = $&ratio"
  let ratio = (f_ibg + 1)*$k_ok
  echo "ratio = $&ratio"
  let ratio = (f_va + 1)*$k_ok
  echo "ratio = $&ratio"
  unlet core bgi bgv core_err ibg_err va_err t_core t_ibg t_va f_core f_ibg f_va settle ratio
  * Each DAC's steered current settles through its reference filter; it is judged against its own
  * value at the end of the run, because a DAC is no self-biased loop.
  foreach cell 1 2 3 4
    let steer = i(v{$ramp}_d{$cell}n) - i(v{$ramp}_d{$cell}p)
    meas tran f_steer find steer at=39.9u
    let steer_err = abs(steer/f_steer - 1)
    meas tran t_steer when steer_err=0.02 cross=last
    let settle = t_steer*1e6
    echo "settle_us = $&settle"
    unlet steer steer_err f_steer t_steer settle
  end
end
.endc
.end
