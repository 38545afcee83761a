* comparator idle toggling, supply current and kickback
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /work/main/netlist/comparator.spice
.temp 27
.param supply=1.8

vdd vdd 0 {supply}

* bench bias, 5 uA into ibg at typical, following 1.2 V over res_high_po
XMQ0 q q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRQ q qr 0 sky130_fd_pr__res_high_po w=1 l=736.56
eqr qr vbgm q 0 1
vbgm vbgm 0 -1.2
XMQ1 ibgm q vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vmon ibgm ibg 0

* clock, 1 ns edges through 50 ohm
vclk clks 0 pulse(0 {supply} 50n 1n 1n 49n 100n)
rclk clks clk 50

* b2 stand-in, 0 V differential through 50k and 0.2 pF per side
vcmp dp 0 0.8
vcmn dn 0 0.8
rinp dp inp 50k
rinn dn inn 50k
cinp inp 0 0.2p
cinn inn 0 0.2p

* dac switch load
cbit bit 0 40f
cbitb bitb 0 40f

* supply of the block alone
vsense vdd vblock 0
X1 vblock 0 ibg clk inp inn bit bitb comparator

.control
set num_threads=1
tran 0.02n 2.05u
let vdiff = v(inp) - v(inn)
meas tran iavg avg i(vsense) from=1.05u to=2.05u
meas tran ibgavg avg i(vmon) from=1.05u to=2.05u
meas tran kickmax max v(inp) from=1.05u to=2.05u
meas tran kickmin min v(inp) from=1.05u to=2.05u
meas tran diffmax max vdiff from=1.05u to=2.05u
meas tran diffmin min vdiff from=1.05u to=2.05u
meas tran diffat find vdiff at=1.4495u
meas tran cmat find v(inp) at=1.4495u
meas tran thmean avg v(x1.th) from=1.05u to=2.05u
meas tran tlmean avg v(x1.tl) from=1.05u to=2.05u
let iblock = iavg
let kick_pp = kickmax - kickmin
let kick_diff_pp = diffmax - diffmin
print iblock ibgavg kick_pp kick_diff_pp diffat cmat thmean tlmean
.endc
.end
