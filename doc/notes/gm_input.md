# gm_input design notes

The input transconductor is an nmos pair with a floating res_high_po degeneration resistor between its sources and its own current sink under each source. Its drains fold into pmos sources, and pmos cascodes carry the signal down to the outputs, where cascoded nmos sinks take the folded bias. Every bias current is a copy of icg, so Gm follows 1/R and the pair's gm follows the constant-gm law. The input common mode is 1.35 V.

Dev benches are bench/dev/gmin_dc.sp (dc sweep with an odd fit up to the fifth power, output current against output common mode, outputs split to 0.6 V and 1.2 V), bench/dev/gmin_ac.sp (Gm at 2.5 MHz and .noise) and bench/dev/gmin_hd3.sp (2.5 MHz tone at 0.315 V peak differential, harmonics by `fourier`).

## Results

| Figure | tt 27 C 1.8 V | ss -40 C 1.62 V | ff 85 C 1.98 V |
|---|---|---|---|
| Gm at 2.5 MHz (uS) | 64.8 | 61.3 | 70.0 |
| HD3 at 0.315 V peak, transient (dBc) | -61.9 | -62.2 | -62.0 |
| HD3 at 0.315 V peak, cubic fit of the dc sweep (dBc) | -62.6 | -63.0 | -62.7 |
| Input-referred noise at 2.5 MHz (nV/rtHz) | 67.3 | 62.2 | 69.5 |
| Supply current (uA) | 139 | 124 | 160 |
| Net output current at 0.9 V, both outputs (uA) | -1.4 | -3.9 | +2.5 |

Over an output common mode of 0.6 to 1.0 V the net output current moves by 0.7 uA at tt. With the outputs split to 0.6 V and 1.2 V, Gm drops by 0.3%. The cubic term at tt is -1.83 uS/V^2 against a linear term of 64.8 uS.

## Failures met

A plain degenerated pair with its drains on the outputs gave HD3 of -30 dBc. The sources follow the input by 0.25 V peak, so the sinks fell into triode on one side while the drains came too close to the sources on the other. No common mode fits both at 0.9 V out, so the pair now folds into pmos sources and the input common mode was raised to 1.35 V.

Gm came out at 55 uS instead of 65 uS because the body effect of the input pair adds gmb to the degeneration loop. The resistor was shortened to 22.2k.

The pmos sources drawn as one 13-finger device carried 3.5% less current than 13 times the single-finger reference in the models, and nf = 2 and narrow fingers changed it again. The net output current was -4.5 uA. The sources and cascodes are now separate unit devices, which also keeps their mismatch draws apart.

## Open points

Noise is 67 nV/rtHz against about 20. Every class-A bias current in the signal path adds 4kT I/V_drop referred through Gm, and with 25 to 65 uA per device against 64.8 uS no drop that fits in 1.8 V brings them near 20 nV. At tt ngspice lists 26 nV from the two tail sinks, 22 nV from the output sinks, 15 nV from the fold sources and 13 nV from the input pair, about a third of it 1/f noise. It lists no entry for the res_high_po resistors, and the remaining 52 nV matches a hand estimate for the sink and source degeneration resistors and the 22.2k degeneration. A quiet version needs the bias devices to carry signal too (complementary current reuse) or a smaller current per side with another way to keep HD3.

Supply current is 139 uA against the 130 uA share.

At ss the fold node sits at 1.13 V, so an output much above 1.0 V would take the cascodes out of saturation (an estimate from the operating point). The benches at ss only held the outputs at 0.9 V.
