* comparator trip points by bisection, delay and metastability
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/netlist/comparator.spice
.temp 27
.param supply=1.8 vcm=0.8

vdd vdd 0 {supply}

* bench bias, 5 uA into ibg at typical, following 1.2 V over res_high_po
XMQ0 q q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRQ q qr 0 sky130_fd_pr__res_high_po w=1 l=736.56
eqr qr vbgm q 0 1
vbgm vbgm 0 -1.2
XMQ1 ibg q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock, 1 ns edges through 50 ohm
vclk clks 0 pulse(0 {supply} 50n 1n 1n 49n 100n)
rclk clks clk 50

* input: a preset level until 60 ns, then the test level
vt vt 0 0
vsg sg 0 0.1
vpl pl 0 pwl(0 1 60n 1 61n 0)
bdp dp 0 v = vcm + 0.5*(v(vt) + v(sg)*v(pl))
bdn dn 0 v = vcm - 0.5*(v(vt) + v(sg)*v(pl))
rinp dp inp 50k
rinn dn inn 50k
cinp inp 0 0.2p
cinn inn 0 0.2p

* dac switch load
cbit bit 0 40f
cbitb bitb 0 40f

X1 vdd 0 ibg clk inp inn bit bitb comparator

* Start every run with the bit at 1. The tap reservoirs recover from a bit toggle with about
* 320 ns, so an arbitrary starting state would move the trip point by about 0.3 mV.
.nodeset v(x1.q)=1.8 v(x1.qb)=0

.control
set num_threads=1
set noaskquit

* trip point while the bit is 1
alter vsg dc = 0.1
let lo = 0
let hi = 0.08
let n = 0
while n < 14
  let mid = (lo + hi)/2
  alter vt dc = $&mid
  tran 0.1n 240n
  let last = length(v(bit)) - 1
  if v(bit)[last] > 0.9
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let n = n + 1
end
let trip1 = (lo + hi)/2

* trip point while the bit is 0
alter vsg dc = -0.1
let lo = -0.08
let hi = 0
let n = 0
while n < 14
  let mid = (lo + hi)/2
  alter vt dc = $&mid
  tran 0.1n 240n
  let last = length(v(bit)) - 1
  if v(bit)[last] > 0.9
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let n = n + 1
end
let trip0 = (lo + hi)/2
let offset = (trip1 + trip0)/2
let direct = (trip1 - trip0)/2
print trip1 trip0 offset direct

* delay from the falling clk at the pin, bit falling
alter vsg dc = 0.1
alter vt dc = 0
tran 0.01n 240n
meas tran tclk when v(clk)=0.9 fall=2
meas tran tbit when v(bit)=0.9 fall=1 from=195n
meas tran tbitb when v(bitb)=0.9 rise=1 from=195n
let delay_fall = tbit - tclk
let delay_fall_b = tbitb - tclk
print delay_fall delay_fall_b
destroy

* delay, bit rising
alter vsg dc = -0.1
tran 0.01n 240n
meas tran tclk when v(clk)=0.9 fall=2
meas tran tbit when v(bit)=0.9 rise=1 from=195n
meas tran tbitb when v(bitb)=0.9 fall=1 from=195n
let delay_rise = tbit - tclk
let delay_rise_b = tbitb - tclk
print delay_rise delay_rise_b
destroy

* metastability, 100 uV either side of the trip point
* Same time step as the bisection. The step alone moves the decision by about 100 uV, so the
* direction is not checked here, only that one side resolves and the bit is a clean level.
alter vsg dc = 0.1
let vtest = trip1 + 100e-6
alter vt dc = $&vtest
tran 0.1n 240n
let either = v(x1.som) + v(x1.sop)
meas tran tck when v(clk)=0.9 rise=2
meas tran tdec when either=0.9 rise=1 from=150n
meas tran bitlevel find v(bit) at=230n
let regen_above = tdec - tck
print regen_above bitlevel
destroy
let vtest = trip1 - 100e-6
alter vt dc = $&vtest
tran 0.1n 240n
let either = v(x1.som) + v(x1.sop)
meas tran tck when v(clk)=0.9 rise=2
meas tran tdec when either=0.9 rise=1 from=150n
meas tran bitlevel find v(bit) at=230n
let regen_below = tdec - tck
print regen_below bitlevel
.endc
.end
