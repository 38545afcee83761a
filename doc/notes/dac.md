# dac design notes

The first cut scaled the sink by width above 0.3 uA and by length below it. The 35 nA cell came out 47 % high at tt, and the 0.18 uA cell moved from -21 % at ss to +27 % at ff, because the long devices fall in other model bins than the reference. At 0.42 um width the models also end at 20 um length. Every current is now a whole number of identical units within a cell, and the worst error over tt, ss and ff is 1.6 %.

The kit's device subcircuits use `mult` only to scale the mismatch draw. With `mult` alone every cell gave 5 uA. The unit devices carry both `m` and `mult`.

Without dummies the switch charge of the 35 nA cell was -0.49 fC a transition, 14 % of the 3.5 fC it delivers in a clock. A currentless switch pair driven the other way round now sits on the outputs, and every cell reads between +0.82 % and +1.04 % of its charge a clock. Rising edges add that charge and falling edges remove it on all four cells, so it acts like the whole pulse arriving about 0.9 ns early.

With the self-cascodes at L = 2 and 0.5 um the pmos halves ran 5 % above the sink in the 36 uA cell, and the 35 nA cell's reference pin fell to 0.495 V at ff and 85 C. At L = 4 and 1 um the common-mode excess is 2 % at tt (3.8 % at ff) and the pin stays above 0.51 V.

The modulator's noise at 2.5 MHz put 10.9 pA/rtHz on the 36 uA cell's differential output, 168 nV/rtHz at the input. The reference diode, the bias leg and the band-gap feeding it were copied 7.2 times onto the sink. The sink and pmos gates now sit behind about 500 k of res_high_po and a MIM capacitor (3.2 pF in cells of 5 uA and up, 0.8 pF below), and the cell gives 3.65 pA/rtHz, the sink's own noise. The cell currents, the charge per clock and the step settling are unchanged (bench/dev/dac_dc_*.sp, dac_tran.sp, dac_swing.sp). On its own the filter slows the wake-up of the 36 uA cell to 18 us to 1 % at ss, -40 C and 1.62 V (bench/dev/dac_wake.sp, where the reference current steps up on a steady supply). bench/dev/dac_noise.sp reads the output noise of the four cells behind the real bias block.

**Arrays as single wide fingers.** When each array became one device of the full width, so that it takes its own mismatch draw, the devices were first written with one finger. The tone at ss, -40 C, 1.62 V then read 3.36 dB low (modulator bench, schematic, 2026-12-20), while the same circuit with the arrays copied by m read 0.25 dB. The loop bench at ss showed why: dac2 gave 0.104 uA against 0.164 uA with m copies, dac4 0.0182 against 0.0311 uA, and the measured input transconductance fell from 6.67 to 5.66 uS. A single 0.42 um unit sink against a 60 um reference is far from the unit it copies. The arrays now keep their full width with one finger per unit (nf equal to the unit count). At ss the loop bench then reads dac2 at 0.142 uA, dac4 at 0.0244 uA and 6.61 uS, and at tt a pulse error of 0.350% (0.376% as single fingers).

## Power-up bypass of the reference filter

With the cells on their filtered lines, the startup bench read dac1 settling to 2 % in 17.8 us (tt), 21.3 us (ss) and 14.6 us (ff) after the 1 us ramp and 21.9, 26.6 and 18.1 us after the 10 us ramp, while the bias block's own loops were settled by 8.3 us. At the crossed corners dac1 read 25.5 us (ss, -40 C, 1.98 V) and 25.75 us (ff, 85 C, 1.98 V, high resistors). The gate line's time constant is about 2.8 us at tt, and the sink gate starts 0.7 V away from its final value, which at gm/ID near 15 is about six time constants to 2 % of the current. A shorter time constant would let the reference noise through, so the filter stays as it is and is shorted while the bias block starts.

Each cell has a transmission gate across RF, driven by a node st that the supply ramp couples up through a 0.4 pF MIM capacitor. While st is high the gate line follows the reference diode directly. MD, a long NMOS whose gate is on the unfiltered reference pin, then drains st with 60 to 120 nA, and the bypass opens 6 to 10 us after the start of the 1 us ramp and 10 to 17 us after the start of the 10 us ramp. The cell's current has settled before the bypass opens, so the release only has to be clean. Once st is below 0.5 V the cell current stays within 0.08 % of its final value on the 1 us ramp and within 0.39 % on the 10 us ramp at the sign-off corners. At the crossed corners the figures are 0.15 % and 0.85 %, the latter at ff, 85 C, 1.62 V. There st passes the inverter's threshold at 9.3 us, before the ramp ends, and the line trails the last part of the ramp through RF. MD's length follows the cell's reference density, so every cell opens at about the same time. On slower ramps st is drained as soon as the reference is up, and the line then trails the ramp through RF. On a 100 us ramp (a copy of the startup deck) dac1 settled by 89.9 us at ss, -40 C, 1.62 V and by 77.4 us at tt, before the ramp ended. st has no keeper, so the only dc solution has st at vss and both bypass devices off. The noise bench, the loop bench and any operating point therefore see the filter exactly as before. Once open, both devices have at least 0.5 V of reverse gate drive and no drain-source voltage. At 40 us the lines sit within 0.5 uV of their reference pins at all nine corners run, so the leakage drop on RF is negligible.

| Cell | MD length | Bypass opens, 1 us ramp | Bypass opens, 10 us ramp |
|---|---|---|---|
| dac1 (36 uA) | 16 um | 6.6 to 9.3 us | 10.6 to 15.4 us |
| dac2 (0.178 uA) | 13.6 um | 6.2 to 8.0 us | 10.2 to 14.1 us |
| dac3 (2.53 uA in the bench) | 9.5 um | 6.2 to 8.8 us | 10.2 to 14.9 us |
| dac4 (0.035 uA in the bench) | 2.7 um | 6.5 to 10.4 us | 10.8 to 16.8 us |

Opening times are read where st falls below 0.3 V, over tt, ss and ff (startup bench deck with st saved, schematic, 2026-12-20).

Three versions were tried before this one.

- Minimum bypass devices (0.42 um NMOS and PMOS) left dac1's line up to 75 mV behind the reference at ss, -40 C, 1.62 V, because both run with a large source-to-body voltage there (0.75 V on the NMOS, 0.87 V on the PMOS). The release then stepped dac1's current by 5.5 % (1 us ramp) and 15 % (10 us ramp), and the bench read 20.4 us. An lvt NMOS of 1 um and an lvt PMOS of 2 um keep the line within a few millivolts and give 9.5 us.
- MD at 20 um in every cell opened dac4 at 21 to 28 us (tt and ff), because its reference density is six times lower than dac1's. MD's length now scales with the density.
- MD at 20 um in every cell, and again at 20 um in dac1 with 17 um in dac2, made the operating point at the start of the transient fail at ss, -40 C, 1.62 V, where every supply is at 0 V (singular matrix at MD's internal source in dac2, then gmin and source stepping failed). MD is therefore at most 16 um long.

With the bypass the startup bench reads at most 7.9 us at tt, 9.5 us at ss and 6.9 us at ff, and 10.0 us at the worst crossed corner (ss, -40 C, 1.98 V), where that figure is the bias core's own loop on the 10 us ramp and dac1 settles in 8.3 us. The slowest cell anywhere is dac1 at ss, -40 C, 1.62 V on the 10 us ramp, at 9.5 us. The cell currents and the output noise at 2.5 MHz moved by less than 0.02 % at tt, ss and ff (bench/dev/dac_dc_*.sp and dac_noise.sp, 2026-12-20). dac1 gives 3.691 pA/rtHz at tt, 3.310 at ss and 3.734 at ff. The ss figures were read on the sign-off corner's own model header, because the dev decks' `.lib` call for ss stops on a negative Vsat at -40 C, with or without the bypass.

At tt the loop bench reads a pulse error of 0.1805 % with the bypass in place, and dac1 at 36.3 uA (loop bench, schematic, 2026-12-20). The noise bench reads 291.5 nV/rtHz at 27 C and 321.9 at 85 C, the figures of the CI run of f9f9f4f without the bypass (noise bench, .noise estimate, schematic, 2026-12-20). The modulator bench reads 0.849 mW against 0.8496 mW without the bypass, a tone error of 0.196 dB against 0.115 dB and a swing of 0.412 V against 0.466 V, at the same trim codes (16 and 16). The two bit streams agree for the first 122 of 320 clocks. The integrator states differ by 0.2 uV at clock 5 and 1.4 uV at clock 20, while one clock of dac1 moves a1 by about 0.2 V, so the cells deliver the same charge. The later spread is the tone run's own sensitivity to small numerical differences, which grow until one bit decision flips (modulator bench, schematic, both runs 2026-12-20).
