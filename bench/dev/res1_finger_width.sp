* resonator1 a1-to-b1 device: one 1.66 um finger against two 0.83 um fingers
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
vg g 0 0.8
vwide dwide 0 0.4
vsplit dsplit 0 0.4
xwide dwide g 0 0 sky130_fd_pr__nfet_01v8 w=1.66 l=2 nf=1 ad=0.481 as=0.481 pd=3.90 ps=3.90
xsplit1 dsplit g 0 0 sky130_fd_pr__nfet_01v8 w=0.83 l=2 nf=1 ad=0.241 as=0.241 pd=2.24 ps=2.24
xsplit2 dsplit g 0 0 sky130_fd_pr__nfet_01v8 w=0.83 l=2 nf=1 ad=0.241 as=0.241 pd=2.24 ps=2.24
.control
set num_threads=1
op
let wide = -i(vwide)
let split = -i(vsplit)
let ratio = split / wide
echo "wide_a = $&wide"
echo "split_a = $&split"
print ratio
.endc
.end
