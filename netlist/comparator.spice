* comparator: StrongARM with direct-path pair, SR latch and retiming latch
.subckt comparator vdd vss ibg clk inp inn bit bitb

* clock buffer
XMNCK1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPCK1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* logic, L=0.15 for speed (ft 60 GHz at gm/ID 10: build/gmid/nfet_01v8.csv), pmos twice for its lower id/w
XMNCK2 ck clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPCK2 ck clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* drives the StrongARM tail and resets, about 15 fF

* StrongARM, decides on the rising edge
* Each pair has its own tail. With a shared tail the split between the pairs follows their
* common-mode difference exponentially, and 11 mV moved the direct-path gain by 17%.
XMT1 tail1 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail, L=1 degenerates the pair and slows the integration
XMT2 tail2 ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matches XMT1
XMA1 p1 inp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair 1, lvt, starts the decision in weak inversion (gm/ID 23 at 0.5 V, L=0.25: build/gmid/nfet_01v8_lvt.csv), area for offset
XMA2 p2 inn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches XMA1
XMB1 p1 g2p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair 2, equal to pair 1 so the direct path has unit gain
XMB2 p2 g2n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matches XMB1
XMN1 om op p1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regeneration nmos, L=0.15 for ft 60 GHz: build/gmid/nfet_01v8.csv
XMN2 op om p2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches XMN1
XMP1 om op vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regeneration pmos, L=0.15
XMP2 op om vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches XMP1
XMR1 om ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switches, resets in about 0.2 ns
XMR2 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR3 p1 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMR4 p2 ck vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers, so the SR latch loads both StrongARM outputs equally
XMNB1 som om vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB1 som om vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* logic sizes; both see reset-high inputs at the decision
XMNB2 sop op vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPB2 sop op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR latch, holds the decision while the StrongARM resets
XMS1 s1 sop vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* nor gates, series pmos twice the nmos
XMS2 q qb s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 q sop vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 s5 som vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6 qb q s5 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7 qb som vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idle reset
* Once clk has stayed low for about 0.4 us, as in every operating point, the stack pulls qb
* low and the latch has a single static state (q high), so no operating-point method can
* stop at its balance point. clkn lets go at the first rising edge, before the decision.
XMKI1 clkn clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKI2 clkn clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* own inverter on the clk pin, so the clock buffer's load is unchanged
XMKC idle clkn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* fills idle in about 3 ns of every high phase (60 uA: build/gmid/pfet_01v8.csv)
XMKL idle ibg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* copy of XMD0 at about a twentieth, 0.25 uA, so idle falls about 0.1 V in a low phase
XCKI idle vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* 0.1 pF
XMKJ1 idleb idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKJ2 idleb idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* The static state keeps idle at 0 V, where gmin stepping also pulls it, so the stack is
* already on while the latch first gains regeneration on the way to the operating point.
XMK1 qb clkn kmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK2 kmid idleb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* three times the pull-up of qb's nor (449 against 148 uA/um at L=0.15), so qb cannot stay high
XMKQ q vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy, matches XMK1's drain on q

* retiming latch, transparent while clk is low
XMC1a c1p q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1b lqb ck c1p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC1c lqb clkb c1n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC1d c1n q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked inverters, logic sizes
XMC2a c2p qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2b lq ck c2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2c lq clkb c2n vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2d c2n qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3a c3p lqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3b lq clkb c3p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC3c lq ck c3n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC3d c3n lqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* hold inverters, half strength so the input side wins
XMC4a c4p lq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4b lqb clkb c4p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC4c lqb ck c4n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMC4d c4n lq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* delay chain, sets the bit about 1.3 ns after the falling clk
XMND1 d1 lqb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD1 d1 lqb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=1 logic for a slow, repeatable stage delay
XMND2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND3 d3 lq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD3 d3 lq vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMND4 d4 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMPD4 d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output drivers, 40 fF each
XMNO1 bit d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO1 bit d2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 0.2 ns edges into 40 fF
XMNO2 bitb d4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO2 bitb d4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* direct-path current from ibg
XMD0 ibg ibg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA, 1.25 uA/um, gm/ID 11 at L=4: build/gmid/nfet_01v8.csv, long so the copy ignores its drain voltage
XMD1 pdiv ibg vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit copy of XMD0
XMD2 pdiv pdiv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 5 uA, lvt for headroom: with the 1 V pfet XMD1 fell out of saturation at ss, -40 C, 1.62 V
XMD3 th pdiv vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit copy of XMD2, feeds the divider

* divider, taps about 0.8 V
XRMID th tl vss sky130_fd_pr__res_high_po w=1 l=21.52
* 7.4k, 37.2 mV at 5 uA, set by the loop solver from the measured trip points
XRBOT tl vss vss sky130_fd_pr__res_high_po w=1 l=473.3
* 154.2k, tap common mode 0.8 V

* tap reservoirs
* Each tap holds 2 pF so that the TGs can pin pair 2's gates during the tail kick and
* so that swapping the gate parasitics between taps moves the taps by about 1%.
XCTH th vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* 2 pF at 2 fF/um^2
XCTL tl vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
* matches XCTH

* tap switches, bit = 1 puts -31 mV on pair 2
XMG1n tl bit g2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG1p tl bitb g2p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt transmission gates, 4 um, stay on at 0.8 V at ss, -40 C, 1.62 V (vgs 0.5 V at gm/ID 23, L=0.25: build/gmid/nfet_01v8_lvt.csv)
XMG2n th bit g2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG2p th bitb g2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG3n th bitb g2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG3p th bit g2p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG4n tl bitb g2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMG4p tl bit g2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends comparator
