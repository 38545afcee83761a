dac step response, tt 27 C 1.8 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../netlist/dac.spice

vdd vdd 0 1.8

* bit rises at 100 ns and 300 ns, falls at 200 ns, 1 ns edges
vbit bit 0 pulse(0 1.8 100n 1n 1n 99n 200n)
vbitb bitb 0 pulse(1.8 0 100n 1n 1n 99n 200n)

iref1 vdd r1 5u
Xdac1 vdd 0 r1 bit bitb p1 n1 dac iout=36u
vp1 p1 0 0.8
vn1 n1 0 0.8

iref2 vdd r2 5u
Xdac2 vdd 0 r2 bit bitb p2 n2 dac iout=0.18u
vp2 p2 0 0.8
vn2 n2 0 0.8

iref3 vdd r3 5u
Xdac3 vdd 0 r3 bit bitb p3 n3 dac iout=2.5u
vp3 p3 0 0.8
vn3 n3 0 0.8

iref4 vdd r4 5u
Xdac4 vdd 0 r4 bit bitb p4 n4 dac iout=0.035u
vp4 p4 0 0.8
vn4 n4 0 0.8

.save i(vp1) i(vn1) i(vp2) i(vn2) i(vp3) i(vn3) i(vp4) i(vn4) i(vdd) i(vbit) i(vbitb)

.control
set num_threads=1
tran 0.02n 400n 0 0.02n

foreach k 1 2 3 4
  let d = i(vp$k) - i(vn$k)

  * settled levels and the ideal step at each edge's midpoint
  meas tran high avg d from=180n to=199n
  meas tran low avg d from=280n to=299n
  let step = high - low
  let ideal = low + step*((time gt 100.5n) and (time lt 200.5n)) + step*(time gt 300.5n)
  let err = d - ideal
  let rel = abs(d - high*((time gt 100.5n) and (time lt 200.5n)) - high*(time gt 300.5n) - low*((time le 100.5n) or ((time ge 200.5n) and (time le 300.5n))))/abs(step)

  * charge error of each transition, against the ideal step
  meas tran qrise integ err from=95n to=195n
  meas tran qfall integ err from=195n to=295n
  let qrise_fc = qrise*1e15
  let qfall_fc = qfall*1e15
  let qpulse_fc = step/2*100n*1e15

  * 1 % settling from the edge midpoint; 0 when inside 1 % from the start
  let settle_rise_ns = 0
  let settle_fall_ns = 0
  meas tran trise when rel=0.01 cross=last from=100.5n to=199n
  meas tran tfall when rel=0.01 cross=last from=200.5n to=299n
  if ( trise > 100.5n )
    let settle_rise_ns = (trise - 100.5n)*1e9
  end
  if ( tfall > 200.5n )
    let settle_fall_ns = (tfall - 200.5n)*1e9
  end
  let icell_ua = step/2*1e6
  echo "dac$k"
  print icell_ua qpulse_fc qrise_fc qfall_fc settle_rise_ns settle_fall_ns
  unlet high low step ideal err rel qrise qfall trise tfall d
end

meas tran isupply avg i(vdd) from=100n to=300n
let supply_dacs_ua = (-isupply - 20u)*1e6
print supply_dacs_ua
.endc
.end
