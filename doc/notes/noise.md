# modulator noise at 2.5 MHz

The budget below comes from the loop-open noise deck of the modulator (500 ohm per side, input common mode 1.35 V, clock held low, output at b2) at tt, 27 C and 1.8 V with trim codes 15 and 14. Each device's output spectrum at 2.500 MHz was read from `noise ... 1` (one summary point per frequency) and divided by the gain from the input to b2, 315 V/V. The device powers add up to the total within 0.1 %. These runs used the resonators as they stood before their temperature rework (see the resonator notes). With the reworked resonators the project's noise bench reads 340 nV/rtHz at tt and 27 C, 347 nV with its 85 C run, 455 nV at ss and 326 nV at ff (signoff run of 2026-12-20).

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
