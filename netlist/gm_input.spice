* gm_input: resistor-degenerated folded-cascode input transconductor
.subckt gm_input vdd vss icg vinp vinn outp outn

* nmos reference from icg
XMB0 icg icg nb0 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1.25 uA/um, gm/ID 12 at L=2: build/gmid/nfet_01v8.csv, unit of every nmos sink, long for low 1/f noise
XRB0 nb0 vss vss sky130_fd_pr__res_high_po w=1 l=91.05
* 30k, 0.15 V, scaled copy of the sink degeneration
XMB1 pbias icg nb1 vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit copy of XMB0, feeds the pmos reference
XRB1 nb1 vss vss sky130_fd_pr__res_high_po w=1 l=91.05
* matches XRB0

* pmos reference and cascode bias
XRP0 vdd sp0 vss sky130_fd_pr__res_high_po w=1 l=103.34
* 34k, 0.17 V at 5 uA; the drop grows by a third at ff and 85 C, where the fold cascodes need the room
XMP0 dp0 pgate sp0 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* 0.67 uA/um, gm/ID 12 at L=0.5: build/gmid/pfet_01v8_lvt.csv, unit of every pmos source, wide for a low vdsat at ff and 85 C
XMP1 pgate pbias dp0 dp0 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* unit cascode, body on its own source like the fold cascodes so their Vsg match
XRC0 pgate pbias vss sky130_fd_pr__res_high_po w=1 l=91.04
* 30k, 0.15 V sets Vsd of every pmos source

* nmos cascode bias
XRP3 vdd sp3 vss sky130_fd_pr__res_high_po w=1 l=103.34
* matches XRP0
XMP6 cp3 pgate sp3 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* unit source, 5 uA
XMP7 ncas pbias cp3 cp3 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* unit cascode
XMC0 ncas ncas nz vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.5 uA/um, gm/ID 14 at L=0.5: build/gmid/nfet_01v8.csv, unit of the output cascodes
XRZ nz vss vss sky130_fd_pr__res_high_po w=1 l=213.97
* 70k, 0.35 V, so the output sinks keep 0.2 V across them

* input pair
XM1 f1 vinp s1 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
* 40 uA, 1.25 uA/um, gm/ID 15 at L=1: build/gmid/nfet_01v8.csv, large area for 1/f noise
XM2 f2 vinn s2 vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
* matches XM1
XRD s1 s2 vss sky130_fd_pr__res_high_po w=1 l=66.94
* 22.2k, Gm = 64.8 uS with the body effect of XM1, XM2

* tail sinks
XMN1 s1 icg n1 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
* 8 units of XMB0, 40 uA
XRN1 n1 vss vss sky130_fd_pr__res_high_po w=1 l=10.36
* 3.75k, 0.15 V
XMN2 s2 icg n2 vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=4.64 as=5.8 pd=34.3 ps=42.9
* matches XMN1
XRN2 n2 vss vss sky130_fd_pr__res_high_po w=1 l=10.36
* matches XRN1

* fold sources
XRP1 vdd sp1 vss sky130_fd_pr__res_high_po w=1 l=6.89
* 2.6k, 0.17 V
XRP2 vdd sp2 vss sky130_fd_pr__res_high_po w=1 l=6.89
* matches XRP1
* 13 units of XMP0 a side, 65 uA, drawn as separate devices because the models shift the current per finger with nf
XMP2_0 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_1 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_2 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_3 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_4 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_5 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_6 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_7 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_8 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_9 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_10 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_11 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP2_12 f1 pgate sp1 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_0 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_1 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_2 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_3 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_4 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_5 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_6 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_7 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_8 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_9 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_10 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_11 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP3_12 f2 pgate sp2 vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* fold cascodes
* 5 units of XMP1 a side, 25 uA at rest
XMP4_0 outn pbias f1 f1 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP4_1 outn pbias f1 f1 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP4_2 outn pbias f1 f1 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP4_3 outn pbias f1 f1 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP4_4 outn pbias f1 f1 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP5_0 outp pbias f2 f2 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP5_1 outp pbias f2 f2 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP5_2 outp pbias f2 f2 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP5_3 outp pbias f2 f2 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMP5_4 outp pbias f2 f2 sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.5 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* output sinks
XMN3 outn ncas c1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
* 5 units of XMC0
XMN4 c1 icg n3 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
* 5 units of XMB0, 25 uA
XRN3 n3 vss vss sky130_fd_pr__res_high_po w=1 l=17.28
* 6k, 0.15 V
XMN5 outp ncas c2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=5 ad=1.74 as=1.74 pd=13.7 ps=13.7
* matches XMN3
XMN6 c2 icg n4 vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=5 ad=3.48 as=3.48 pd=25.7 ps=25.7
* matches XMN4
XRN4 n4 vss vss sky130_fd_pr__res_high_po w=1 l=17.28
* matches XRN3

.ends gm_input
