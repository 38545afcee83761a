# gm_input design notes

The input transconductor is an nmos pair with a floating res_high_po degeneration resistor between its sources and its own current sink under each source. Its drains fold into pmos sources, and pmos cascodes carry the signal down to the outputs, where cascoded nmos sinks take the folded bias. Every bias current is a copy of icg, so Gm follows 1/R and the pair's gm follows the constant-gm law. The input common mode is 1.35 V.

Dev benches are bench/dev/gmin_dc.sp (dc sweep with an odd fit up to the fifth power, output current against output common mode, outputs split to 0.6 V and 1.2 V), bench/dev/gmin_ac.sp (Gm at 2.5 MHz and .noise) and bench/dev/gmin_hd3.sp (2.5 MHz tone at 0.315 V peak differential, harmonics by `fourier`).

## Headroom at the outputs

The outputs sit on a1, whose common mode resonator1 sets between about 0.79 V (ss, -40 C) and 0.92 V (ff, 85 C). Above them the supply has to hold the fold sources' degeneration, the fold sources and the fold cascodes. Every drop in that stack is a bias current times a res_high_po resistor, and the currents of the resonator law rise by about half at ff and 85 C, so the stack grows by a third there while 1.62 V leaves only about 0.72 V above a1. The pmos sources and cascodes are therefore 7.5 um units at 0.67 uA/um, and the drops are 0.17 V (fold degeneration) and 0.15 V (source Vsd, set by XRC0). The output sinks' cascode gate sits 0.35 V above the sinks' own degeneration, which keeps the sinks saturated at 85 C.

The headroom bench at ff, 85 C, 1.62 V (`signoff sim bench/headroom/headroom.toml headroom --corner ff_085C_1v98 --at temp=85 --at vdd=1.62`, schematic, 2026-12-21) holds 0.3 V across every state and lists each device's Vds - Vdsat. The fold sources keep +34 mV and the output sinks +40 mV. The fold cascodes on the side that a1 pulls high read -76 mV, against -276 mV before this change, so at that corner the largest a1 peaks still take them to the edge of saturation. The pmos cascode of the nmos cascode bias (XMP7, -209 mV), its source (XMP6, -48 mV) and the reference cascode XMP1 (-19 mV) are in triode there. They only set bias voltages, and the output sinks stay saturated.

## Results

Dev decks at the sign-off corners, with each corner's transistor, resistor and capacitor models (2026-12-21).

| Figure | tt 27 C 1.8 V | ss -40 C 1.62 V | ff 85 C 1.98 V |
|---|---|---|---|
| Gm at 2.5 MHz (uS) | 64.2 | 60.7 | 69.5 |
| HD3 at 0.315 V peak, transient (dBc) | -61.0 | -60.9 | -61.3 |
| HD3 at 0.315 V peak, cubic fit of the dc sweep (dBc) | -61.6 | -61.4 | -61.9 |
| Input-referred noise at 2.5 MHz (nV/rtHz) | 71.6 | 66.0 | 74.2 |
| Supply current (uA) | 140 | 124 | 161 |
| Net output current at 0.9 V, both outputs (uA) | +1.8 | -0.6 | +5.4 |

With the outputs split to 0.6 V and 1.2 V, Gm drops by 0.1%. The cubic term at tt is -2.04 uS/V^2 against a linear term of 64.2 uS.

## Failures met

A plain degenerated pair with its drains on the outputs gave HD3 of -30 dBc. The sources follow the input by 0.25 V peak, so the sinks fell into triode on one side while the drains came too close to the sources on the other. No common mode fits both at 0.9 V out, so the pair now folds into pmos sources and the input common mode was raised to 1.35 V.

Gm came out at 55 uS instead of 65 uS because the body effect of the input pair adds gmb to the degeneration loop. The resistor was shortened to 22.2k.

The pmos sources drawn as one 13-finger device carried 3.5% less current than 13 times the single-finger reference in the models, and nf = 2 and narrow fingers changed it again. The net output current was -4.5 uA. The sources and cascodes are now separate unit devices, which also keeps their mismatch draws apart.

**Fold cascodes in triode at 85 C and 1.62 V.** With 3.75 um pmos units, 0.25 V of fold degeneration and 0.2 V from XRC0, the fold nodes sat at 1.04 V at ff, 85 C, 1.62 V while a1 sat at 0.90 V. The cascodes had 0.13 V across them against a vdsat of 0.29 V, and each unit's gds was 38 uS against 5 uS at 1.98 V. gm_input's outputs then loaded a1 so heavily that resonator1's Q fell to 13.5 there (resonator1 bench). The output sinks were in triode at the same point. The units were doubled in width and the drops cut as described above, and the resonator1 bench now reads Q = 29.9 there with the bit held and 31.7 with the states centred (resonator notes).

The wider units and the smaller drops cost some of the fold node's impedance. With the fold degeneration at 0.13 V, Gm fell by 2.2%, and restoring it with a 21.6k degeneration resistor left HD3 at -60.4 dBc at tt and -60.0 dBc at ss (cubic fit). At 0.17 V Gm is 0.4% low with the original resistor and HD3 stays near -61 dBc. The cost is a little Q at the ends of resonator1's range: 30.2 against 31.4 at ff, 85 C, 1.62 V with the bit held, and a net 1/Q of 0.20% against 0.28% at ss, -40 C, 1.62 V with the states centred (dev deck bench/dev/res_budget.py on the extracted resonator1 with the new sizes entered by hand, 2026-12-21).

## Open points

Noise is 72 nV/rtHz against about 20. Every class-A bias current in the signal path adds 4kT I/V_drop referred through Gm, and with 25 to 65 uA per device against 64 uS no drop that fits in 1.8 V brings them near 20 nV. The smaller fold degeneration raised it from 67 nV. A quiet version needs the bias devices to carry signal too (complementary current reuse) or a smaller current per side with another way to keep HD3.

Supply current is 140 uA against the 130 uA share.
