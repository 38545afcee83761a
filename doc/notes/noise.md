# modulator noise at 2.5 MHz

The current budget is the per-device table at the end of this note, which `make noise-table` writes from the noise bench's own loop-open deck (design/noise_table.py), so it is read from a run and never by hand. The sections before it record how the DAC reference filter was found, on the circuit as it stood before the resonators' temperature rework.

## DAC reference filter

The budget below comes from the loop-open noise deck of the modulator (500 ohm per side, input common mode 1.35 V, clock held low, output at b2) at tt, 27 C and 1.8 V with trim codes 15 and 14. Each device's output spectrum at 2.500 MHz was read from `noise ... 1` (one summary point per frequency) and divided by the gain from the input to b2, 315 V/V. The device powers add up to the total within 0.1 %. With the reworked resonators the project's noise bench reads 340 nV/rtHz at tt and 27 C, 347 nV with its 85 C run, 455 nV at ss and 326 nV at ff (signoff run of 2026-12-20).

The `noise2` integrated summary is no use on a 2 kHz sweep. Its shares summed to 134 % of the total and put 90 % on the 35 nA DAC cell, which the spectra place near zero. Read the `noise1` spectra instead.

| Block | Before (nV/rtHz) | After (nV/rtHz) |
|---|---|---|
| resonator1 | 308 | 308 |
| dac1 | 114 | 54 |
| bias | 107 | 33 |
| gm_input | 71 | 71 |
| dac2 | 24 | 24 |
| resonator2 | 14 | 18 |
| dac3 | 6 | 7 |
| comparator, dac4, source resistors | below 1 | below 1 |
| Total | 354 | 324 |

Before the change, dac1 and the bias block together gave 157 nV. Most of it was the 5 uA reference of dac1 multiplied by the 7.2x mirror: the cell's reference diode (88 nV), the ibg_d1 output leg (59 nV) and the band-gap amplifier pair (46 nV each). An RC filter on the cell's gate line removed that path. What remains in dac1 is the sink's own noise (35 and 28 nV from the two self-cascode halves) and the two pmos halves (20 nV each). What remains in the bias block reaches resonator1 through icg_r1 and gm_input through icg_in, 15 nV or less per device.

Resonator1 is the limit. Its b1-to-a1 pair alone gives 175 and 120 nV (30 % of it 1/f), its load devices 92 and 63 nV and its tail 85 nV. With gm_input, the DACs and the bias silenced, the total would still be 308 nV against 60.

gm_input stays at 71 nV, which matches its 67 nV alone. The drop across each bias resistor in its signal path is already near what 1.62 V allows, as its own notes explain.

## Corners

The project's noise bench (trim search, then the deck at its own temperature and at 85 C) read as follows, before and after the filter. At every corner but tt 27 C the gain from the input to b2 falls to about 1 V/V, because the trim codes found at 27 C and 1.8 V leave the resonators off 2.5 MHz. These figures measure that detuning more than the blocks' noise. At tt and 85 C, resonator2 gives 498 nV, resonator1 284 nV and dac3 170 nV.

| Corner | Before (nV/rtHz) | After (nV/rtHz) |
|---|---|---|
| tt 27 C 1.8 V | 356 | 324 |
| tt 85 C 1.8 V | 665 | 611 |
| ss -40 C 1.62 V | 510 | 485 |
| ss 85 C 1.62 V | 694 | 671 |
| ff 85 C 1.98 V | 671 | 646 |

## Attempts on the noise row

The row asks for 60 nV/rtHz at the worst corner. Each figure below is the noise bench's `.noise` estimate on the schematic.

| Attempt | Noise at tt, 27 C (nV/rtHz) | Supply | Outcome |
|---|---|---|---|
| First circuit as landed (signoff run of 2026-12-20) | 340.5 (344.4 at 85 C) | 0.884 mW | in the netlists |
| Revised first stage of the first-stage notes (I_dac1 near 75 uA, class-AB resonator1, one-tail gm_input), by analysis | 48 planned, about 78 with the kit's NMOS gamma of 2.2 | 0.88 mW planned | not built: rows F1 to F4 of the design review table show a common-mode latch, no operating point for gm_input and the noise against power; 60 nV at the worst corner would take about 1.38 mW |
| resonator1's a1-to-b1 stage, its loads and common-mode loop, and the b1 capacitance all three times wider, dac2 three times the current (scratch copy, noise bench at tt, 2026-12-20) | 262.8 (277.1 at 85 C) | about 0.98 mW, estimated from the added stage currents | not kept: 23% less noise for about 0.09 mW, with the power row 2% away |

The routes tried so far trade noise against the 1.0 mW power row, and none comes within a factor of four of the row with this kit's device noise.

The extracted resonator1 with its smaller b1 capacitors (layout notes, Q flips and the ladder runs out) made it worse. The noise bench read 314.2 nV/rtHz at tt (328.4 at 85 C) and 504.7 at ss, -40 C (380.8 at 85 C) in a `signoff run` of commit 547df3b, against 291.5, 321.9, 339.6 and 349.8 in the CI run of f9f9f4f. b1's share of the input noise goes as Ca/Cb, and b1 now carries 0.67 pF less a side, which fits the direction, but the change also brought the drawn block, its finger models and the loop retune, and no run has split them. Raising the a1-to-b1 stage's gm instead of cutting Cb would recentre the block without that cost, at a few microwatts and a new layout of that pair.

The Q repair at 85 C and 1.62 V (resonator notes) raised the figures again, to 343.8 nV/rtHz at tt (85 C run), 517.2 at ss (-40 C run) and 313.0 at ff (release run of 2026-12-21, `signoff run signoff/midnotch.toml`), 2.5% to 4.7% above the runs before it. gm_input alone went from 67 to 72 nV/rtHz at tt with its smaller fold degeneration (gm_input notes), and the b1 loads are 1.5 times wider at the same current. No per-device table was run to split the rest.

b1's rescale (resonator notes, b1's swing at ff, 85 C and 1.62 V) left b1's own noise where it was, since b1's noise reaches the input as its current times w0 Ca over the a1-to-b1 and input transconductances, and neither moved. The release run read 340.2 nV/rtHz at tt (85 C run; 314.0 at 27 C), 478.4 at ss (-40 C run) and 311.8 at ff (noise bench, .noise estimate, `signoff run signoff/midnotch.toml`, 2026-12-22). No per-device table was run to say why ss fell by 7.5%.

## Per-device table

<!-- noise-table: begin -->
Written by `make noise-table` from the loop-open noise deck of the noise bench (schematic, ngspice `.noise` estimate, input-referred at 2.5 MHz).

### Typical

tt_027C_1v80, run at 27 C, trim codes 15 and 15 from the trim search. The noise bench read 340.5 nV/rtHz at the corner's own temperature and 344.4 at 85 C. This deck reads 340.5 nV/rtHz at 2.5 MHz (gain 541.5 V/V from the input to b2).

| Block | nV/rtHz | share of power | of it 1/f |
|---|---|---|---|
| resonator1 | 321.1 | 88.9% | 154.6 |
| gm_input | 71.5 | 4.4% | 19.3 |
| bias | 63.0 | 3.4% | 9.6 |
| dac1 | 54.7 | 2.6% | 16.4 |
| dac2 | 21.1 | 0.4% | 4.5 |
| resonator2 | 16.6 | 0.2% | 8.9 |
| dac3 | 6.0 | 0.0% | 1.6 |
| source | 4.1 | 0.0% | 0.0 |
| dac4 | 0.8 | 0.0% | 0.1 |
| comparator | 0.0 | 0.0% | 0.0 |
| dec1 | 0.0 | 0.0% | 0.0 |
| dec2 | 0.0 | 0.0% | 0.0 |

| Block | Node | nV/rtHz | share of power | devices |
|---|---|---|---|---|
| resonator1 | b1 | 296.5 | 75.8% | 85 |
| resonator1 | a1 | 97.9 | 8.3% | 78 |
| resonator1 | bias | 74.7 | 4.8% | 3 |
| gm_input | a1 | 71.4 | 4.4% | 62 |
| bias | bias | 63.0 | 3.4% | 77 |
| dac1 | a1 | 54.6 | 2.6% | 15 |
| dac2 | b1 | 21.1 | 0.4% | 15 |
| resonator2 | a2 | 12.0 | 0.1% | 87 |
| resonator2 | b2 | 11.2 | 0.1% | 81 |
| dac3 | a2 | 6.0 | 0.0% | 15 |
| source | in | 4.1 | 0.0% | 2 |

| Device | Block | Node | nV/rtHz | of it 1/f |
|---|---|---|---|---|
| xdut.xres1.xmbap | resonator1 | b1 | 186.1 | 112.9 |
| xdut.xres1.xmban | resonator1 | b1 | 125.8 | 76.0 |
| xdut.xres1.xmtbn | resonator1 | b1 | 87.0 | 14.2 |
| xdut.xres1.xmlbn | resonator1 | b1 | 85.7 | 7.3 |
| xdut.xres1.xmfixb | resonator1 | b1 | 67.9 | 11.6 |
| xdut.xres1.xmabn | resonator1 | a1 | 65.0 | 31.6 |
| xdut.xres1.xmlbp | resonator1 | b1 | 58.6 | 5.1 |
| xdut.xres1.xmsub | resonator1 | bias | 51.1 | 8.7 |
| xdut.xres1.xmbarp | resonator1 | b1 | 46.6 | 28.0 |
| xdut.xres1.xmabp | resonator1 | a1 | 46.5 | 17.4 |
| xdut.xres1.xmbarn | resonator1 | b1 | 46.3 | 27.6 |
| xdut.xres1.xmcbp | resonator1 | b1 | 44.9 | 22.2 |
| xdut.xres1.xmcmb | resonator1 | b1 | 43.5 | 3.6 |
| xdut.xres1.xmibg | resonator1 | bias | 41.5 | 7.0 |
| xdut.xres1.xmcrbn | resonator1 | b1 | 38.1 | 16.6 |
| xdut.xres1.xmtbp | resonator1 | b1 | 36.2 | 5.8 |
| xdut.xres1.xmlan | resonator1 | a1 | 35.6 | 6.9 |
| xdut.xres1.xmicg | resonator1 | bias | 35.3 | 13.8 |
| xdut.xres1.xmcrbp | resonator1 | b1 | 35.3 | 21.5 |
| xdut.xdac1.xmt1 | dac1 | a1 | 34.9 | 4.9 |
| xdut.xres1.xmlap | resonator1 | a1 | 31.5 | 6.1 |
| xdut.xres1.xmldb | resonator1 | b1 | 30.7 | 2.6 |
| xdut.xdac1.xmt2 | dac1 | a1 | 30.0 | 15.5 |
| xdut.xres1.xmcbn | resonator1 | b1 | 27.4 | 17.1 |
| xdut.xbias.xcore.xm1 | bias | bias | 27.1 | 8.1 |
| xdut.xbias.xicg_r1.xmo | bias | bias | 27.0 | 1.9 |
| xdut.xgm.xrp2 | gm_input | a1 | 24.3 | 0.0 |
| xdut.xbias.xcore.xm3 | bias | bias | 24.3 | 1.7 |
| xdut.xres1.xminjb | resonator1 | b1 | 24.1 | 2.0 |
| xdut.xgm.xrd | gm_input | a1 | 22.4 | 0.0 |
| xdut.xgm.xrp1 | gm_input | a1 | 21.7 | 0.0 |
| xdut.xbias.xcore.xrs | bias | bias | 20.9 | 0.0 |
| xdut.xgm.xrn2 | gm_input | a1 | 20.6 | 0.0 |
| xdut.xgm.xmn2 | gm_input | a1 | 19.7 | 8.9 |
| xdut.xdac1.xmpn1 | dac1 | a1 | 19.0 | 0.7 |
| xdut.xgm.xrn4 | gm_input | a1 | 18.9 | 0.0 |
| 1024 others | | | 78.1 | |

### ss at 85 C

ss_n40C_1v62, run at 85 C, trim codes 3 and 1 from the trim search. The noise bench read 558.1 nV/rtHz at the corner's own temperature and 386.0 at 85 C. This deck reads 386.0 nV/rtHz at 2.5 MHz (gain 17.6 V/V from the input to b2).

| Block | nV/rtHz | share of power | of it 1/f |
|---|---|---|---|
| resonator1 | 351.0 | 82.7% | 156.7 |
| resonator2 | 100.2 | 6.7% | 48.4 |
| gm_input | 84.7 | 4.8% | 20.0 |
| dac1 | 61.0 | 2.5% | 15.6 |
| bias | 55.3 | 2.1% | 7.0 |
| dac3 | 35.2 | 0.8% | 8.1 |
| dac2 | 21.7 | 0.3% | 4.1 |
| dac4 | 4.5 | 0.0% | 0.5 |
| source | 4.4 | 0.0% | 0.0 |
| comparator | 0.1 | 0.0% | 0.0 |
| dec1 | 0.0 | 0.0% | 0.0 |
| dec2 | 0.0 | 0.0% | 0.0 |

| Block | Node | nV/rtHz | share of power | devices |
|---|---|---|---|---|
| resonator1 | b1 | 324.2 | 70.5% | 85 |
| resonator1 | a1 | 115.2 | 8.9% | 78 |
| gm_input | a1 | 84.5 | 4.8% | 62 |
| resonator2 | a2 | 72.3 | 3.5% | 87 |
| resonator1 | bias | 69.7 | 3.3% | 3 |
| resonator2 | b2 | 68.3 | 3.1% | 81 |
| dac1 | a1 | 61.0 | 2.5% | 15 |
| bias | bias | 55.3 | 2.1% | 77 |
| dac3 | a2 | 35.1 | 0.8% | 15 |
| dac2 | b1 | 21.7 | 0.3% | 15 |
| resonator2 | bias | 9.9 | 0.1% | 3 |
| resonator2 | a2/b2 | 7.1 | 0.0% | 4 |
| gm_input | bias | 5.5 | 0.0% | 2 |
| dac4 | b2 | 4.5 | 0.0% | 15 |
| source | in | 4.4 | 0.0% | 2 |

| Device | Block | Node | nV/rtHz | of it 1/f |
|---|---|---|---|---|
| xdut.xres1.xmbap | resonator1 | b1 | 209.1 | 116.1 |
| xdut.xres1.xmban | resonator1 | b1 | 144.7 | 80.1 |
| xdut.xres1.xmlbn | resonator1 | b1 | 101.9 | 8.0 |
| xdut.xres1.xmtbn | resonator1 | b1 | 78.0 | 10.9 |
| xdut.xres1.xmabn | resonator1 | a1 | 74.7 | 31.6 |
| xdut.xres1.xmlbp | resonator1 | b1 | 71.2 | 5.8 |
| xdut.xres1.xmfixb | resonator1 | b1 | 66.7 | 9.6 |
| xdut.xres1.xmabp | resonator1 | a1 | 55.5 | 18.2 |
| xdut.xres1.xmsub | resonator1 | bias | 47.3 | 6.8 |
| xdut.xres1.xmbarp | resonator1 | b1 | 47.2 | 25.9 |
| xdut.xres1.xmbarn | resonator1 | b1 | 47.0 | 25.7 |
| xdut.xres2.xmbap | resonator2 | b2 | 45.4 | 25.9 |
| xdut.xres1.xmcmb | resonator1 | b1 | 43.2 | 3.2 |
| xdut.xres1.xmlan | resonator1 | a1 | 43.1 | 7.5 |
| xdut.xres1.xmcbp | resonator1 | b1 | 42.2 | 17.2 |
| xdut.xres2.xmabn | resonator2 | a2 | 41.9 | 24.9 |
| xdut.xres1.xmcrbn | resonator1 | b1 | 41.1 | 16.9 |
| xdut.xdac1.xmt1 | dac1 | a1 | 39.8 | 4.7 |
| xdut.xres2.xmban | resonator2 | b2 | 38.4 | 22.0 |
| xdut.xres1.xmlap | resonator1 | a1 | 37.9 | 6.6 |
| xdut.xres1.xmibg | resonator1 | bias | 36.9 | 5.3 |
| xdut.xres2.xmabp | resonator2 | a2 | 36.8 | 19.6 |
| xdut.xres1.xmicg | resonator1 | bias | 35.4 | 12.7 |
| xdut.xres1.xmldb | resonator1 | b1 | 33.5 | 2.7 |
| xdut.xdac1.xmt2 | dac1 | a1 | 32.4 | 14.7 |
| xdut.xres1.xmcbn | resonator1 | b1 | 31.7 | 17.1 |
| xdut.xres1.xmtbp | resonator1 | b1 | 31.1 | 4.3 |
| xdut.xres1.xmcrbp | resonator1 | b1 | 30.6 | 16.7 |
| xdut.xgm.xrp2 | gm_input | a1 | 29.0 | 0.0 |
| xdut.xbias.xicg_r1.xmo | bias | bias | 27.5 | 1.8 |
| xdut.xgm.xrd | gm_input | a1 | 26.4 | 0.0 |
| xdut.xgm.xrp1 | gm_input | a1 | 25.8 | 0.0 |
| xdut.xres1.xminjb | resonator1 | b1 | 24.4 | 1.8 |
| xdut.xdac3.xmt1 | dac3 | a2 | 24.4 | 2.9 |
| xdut.xgm.xrn2 | gm_input | a1 | 24.4 | 0.0 |
| xdut.xres2.xmlan | resonator2 | a2 | 24.3 | 3.8 |
| xdut.xres2.xmlap | resonator2 | a2 | 23.8 | 3.7 |
| xdut.xgm.xmn2 | gm_input | a1 | 23.2 | 9.2 |
| xdut.xres2.xmlbn | resonator2 | b2 | 22.9 | 3.5 |
| xdut.xbias.xcore.xm1 | bias | bias | 22.4 | 5.8 |
| xdut.xres2.xmgcp | resonator2 | a2 | 22.1 | 7.2 |
| xdut.xgm.xrn4 | gm_input | a1 | 22.1 | 0.0 |
| xdut.xdac1.xmpn1 | dac1 | a1 | 22.1 | 0.7 |
| xdut.xres2.xmgcn | resonator2 | a2 | 21.6 | 7.0 |
| xdut.xgm.xrn1 | gm_input | a1 | 21.3 | 0.0 |
| xdut.xbias.xcore.xm3 | bias | bias | 21.3 | 1.4 |
| 1014 others | | | 90.0 | |
<!-- noise-table: end -->
