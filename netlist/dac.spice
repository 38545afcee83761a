* dac: cascoded current-steering cell, I_cell set by iout
.subckt dac vdd vss iref bit bitb outp outn iout=36u

* unit counts
* Every current is a whole number of identical units, so the ratios hold
* across corners. The 5 uA reference is split into nref units of iunit, the
* sink takes ntail of them, and the pmos side copies one unit.
* Each array is one device of the full width, so it takes its own mismatch draw, with one
* finger per unit. Drawn as single wide fingers they did not behave as their units in the
* models: at ss, -40 C, dac2 and dac4 lost 37% and 41% of their current against the same
* arrays copied with m, and the tone at ss read 3.4 dB low.
* Cells from 1 to 5 uA take 0.125 uA units, so dac3's 2.625 uA is 21 of them.
.param iunit = {iout >= 5u ? 1u : (iout >= 1u ? 0.125u : iout)}
.param nref = {floor(5u/iunit + 0.5)}
.param ntail = {floor(iout/iunit + 0.5)}
.param npref = {ntail >= 2 ? 1 : 2}
.param nphalf = {ntail >= 2 ? floor(ntail/2 + 0.5) : 1}
.param wn = {max(0.42, iunit/0.5u)}
.param wp = {max(0.42, iunit/npref/0.3u)}
.param wsw = {max(0.42, iout/10u)}
.param wcf = {iout >= 5u ? 40 : 20}
.param ld = {min(16, max(2, 160/(nref*wn)))}

* reference, self-cascoded nmos diode
XMR1 nr iref vss vss sky130_fd_pr__nfet_01v8 w={nref*wn} l=4 nf={nref} ad={0.29*nref*wn} as={0.29*nref*wn} pd={2*(nref*wn+0.29)} ps={2*(nref*wn+0.29)}
* 0.5 uA/um or less at L=4, gm/ID 13 to 20: build/gmid/nfet_01v8.csv
XMR2 iref iref nr vss sky130_fd_pr__nfet_01v8 w={nref*wn} l=1 nf={nref} ad={0.29*nref*wn} as={0.29*nref*wn} pd={2*(nref*wn+0.29)} ps={2*(nref*wn+0.29)}
* 4x the W/L of MR1, holds MR1 near 0.1 V drain: build/gmid/nfet_01v8.csv

* gate line filter
* The sink and pmos gates hang on an RC line, so the noise of the reference
* diode and of the bias leg, 10 pA/rtHz at the 36 uA cell's output through the
* 7.2x mirror, stops short of 2.5 MHz. Left alone the line would take 18 us
* to 1 % at ss and -40 C in the 36 uA cell, so it is bypassed at power-up.
XRF iref gate vss sky130_fd_pr__res_high_po w=0.35 l=538
* about 500 k, carries no dc current, so no drop and no 1/f
XCF gate vss sky130_fd_pr__cap_mim_m3_1 w={wcf} l={wcf}
* 3.2 pF in cells of 5 uA and up, pole below 100 kHz with the sink gates; 0.8 pF in the small cells, whose sinks barely see the gate

* power-up bypass
* The supply ramp couples st up through XCS, and the transmission gate then shorts
* RF, so the gate line follows the reference diode while the bias block starts.
* Once the reference is up, MD drains st and the transmission gate opens 5 to
* 11 us later. There is no keeper on purpose: the only dc state has st at vss
* and the bypass open, so an operating point can never start with the filter
* bypassed.
XCS vdd st sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* 0.4 pF, sets the delay with MD; fifty times the node's other load
XMD st iref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={ld} nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 60 to 120 nA with st high in every cell, L scaled with the cell's reference density; 16 um at most, since l = 20 um failed the operating point at ss
XMIP stb st vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverter, minimum
XMIN stb st vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* inverter, minimum
XMBN iref st gate vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 19 uA/um at 0.7 V gate-source, lvt for the body effect at the 0.75 V line: build/gmid/nfet_01v8_lvt.csv
XMBP iref stb gate vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 12.6 uA/um at 0.7 V, conducts while vdd is still low; at 0.42 um the 36 uA line lagged 75 mV at ss: build/gmid/pfet_01v8_lvt.csv

* steered sink
XMT1 nt gate vss vss sky130_fd_pr__nfet_01v8 w={ntail*wn} l=4 nf={ntail} ad={0.29*ntail*wn} as={0.29*ntail*wn} pd={2*(ntail*wn+0.29)} ps={2*(ntail*wn+0.29)}
* units of MR1
XMT2 cs gate nt vss sky130_fd_pr__nfet_01v8 w={ntail*wn} l=1 nf={ntail} ad={0.29*ntail*wn} as={0.29*ntail*wn} pd={2*(ntail*wn+0.29)} ps={2*(ntail*wn+0.29)}
* units of MR2
XMSN outn bit cs vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
* triode switch, small for low feedthrough: build/gmid/nfet_01v8.csv
XMSP outp bitb cs vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
* matches MSN

* dummy pair
* A currentless copy of the switch pair driven the other way round. Each
* output then sees one gate rising and one falling. Without it the switch
* charge of the smallest cell is 14 % of the 3.5 fC it delivers a clock.
XMDN outn bitb csd vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
* matches MSN
XMDP outp bit csd vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 nf=1 ad={0.29*wsw} as={0.29*wsw} pd={2*(wsw+0.29)} ps={2*(wsw+0.29)}
* matches MSN

* pmos reference leg, one unit
XML1 nl gate vss vss sky130_fd_pr__nfet_01v8 w={wn} l=4 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* unit of MR1
XML2 pg gate nl vss sky130_fd_pr__nfet_01v8 w={wn} l=1 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* unit of MR2
XMP1 pr pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={npref*wp} l=4 nf={npref} ad={0.29*npref*wp} as={0.29*npref*wp} pd={2*(npref*wp+0.29)} ps={2*(npref*wp+0.29)}
* 0.3 uA/um or less at L=4, gm/ID 8 to 14, lvt for headroom: build/gmid/pfet_01v8_lvt.csv
XMP2 pg pg pr vdd sky130_fd_pr__pfet_01v8_lvt w={npref*wp} l=1 nf={npref} ad={0.29*npref*wp} as={0.29*npref*wp} pd={2*(npref*wp+0.29)} ps={2*(npref*wp+0.29)}
* 4x the W/L of MP1, self-cascode

* half-cell sources
XMPP1 pp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={nphalf*wp} l=4 nf={nphalf} ad={0.29*nphalf*wp} as={0.29*nphalf*wp} pd={2*(nphalf*wp+0.29)} ps={2*(nphalf*wp+0.29)}
* units of MP1
XMPP2 outp pg pp vdd sky130_fd_pr__pfet_01v8_lvt w={nphalf*wp} l=1 nf={nphalf} ad={0.29*nphalf*wp} as={0.29*nphalf*wp} pd={2*(nphalf*wp+0.29)} ps={2*(nphalf*wp+0.29)}
* units of MP2
XMPN1 pn pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w={nphalf*wp} l=4 nf={nphalf} ad={0.29*nphalf*wp} as={0.29*nphalf*wp} pd={2*(nphalf*wp+0.29)} ps={2*(nphalf*wp+0.29)}
* units of MP1
XMPN2 outn pg pn vdd sky130_fd_pr__pfet_01v8_lvt w={nphalf*wp} l=1 nf={nphalf} ad={0.29*nphalf*wp} as={0.29*nphalf*wp} pd={2*(nphalf*wp+0.29)} ps={2*(nphalf*wp+0.29)}
* units of MP2
.ends dac
