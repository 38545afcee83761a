# dac design notes

The first cut scaled the sink by width above 0.3 uA and by length below it. The 35 nA cell came out 47 % high at tt, and the 0.18 uA cell moved from -21 % at ss to +27 % at ff, because the long devices fall in other model bins than the reference. At 0.42 um width the models also end at 20 um length. Every current is now a whole number of identical units within a cell, and the worst error over tt, ss and ff is 1.6 %.

The kit's device subcircuits use `mult` only to scale the mismatch draw. With `mult` alone every cell gave 5 uA. The unit devices carry both `m` and `mult`.

Without dummies the switch charge of the 35 nA cell was -0.49 fC a transition, 14 % of the 3.5 fC it delivers in a clock. A currentless switch pair driven the other way round now sits on the outputs, and every cell reads between +0.82 % and +1.04 % of its charge a clock. Rising edges add that charge and falling edges remove it on all four cells, so it acts like the whole pulse arriving about 0.9 ns early.

With the self-cascodes at L = 2 and 0.5 um the pmos halves ran 5 % above the sink in the 36 uA cell, and the 35 nA cell's reference pin fell to 0.495 V at ff and 85 C. At L = 4 and 1 um the common-mode excess is 2 % at tt (3.8 % at ff) and the pin stays above 0.51 V.

The modulator's noise at 2.5 MHz put 10.9 pA/rtHz on the 36 uA cell's differential output, 168 nV/rtHz at the input. The reference diode, the bias leg and the band-gap feeding it were copied 7.2 times onto the sink. The sink and pmos gates now sit behind about 500 k of res_high_po and a MIM capacitor (3.2 pF in cells of 5 uA and up, 0.8 pF below), and the cell gives 3.65 pA/rtHz, the sink's own noise. The cell currents, the charge per clock and the step settling are unchanged (bench/dev/dac_dc_*.sp, dac_tran.sp, dac_swing.sp). The filter slows the wake-up of the 36 uA cell to 18 us to 1 % at ss, -40 C and 1.62 V (bench/dev/dac_wake.sp). bench/dev/dac_noise.sp reads the output noise of the four cells behind the real bias block.

**Arrays as single wide fingers.** When each array became one device of the full width, so that it takes its own mismatch draw, the devices were first written with one finger. The tone at ss, -40 C, 1.62 V then read 3.36 dB low (modulator bench, schematic, 2026-12-20), while the same circuit with the arrays copied by m read 0.25 dB. The loop bench at ss showed why: dac2 gave 0.104 uA against 0.164 uA with m copies, dac4 0.0182 against 0.0311 uA, and the measured input transconductance fell from 6.67 to 5.66 uS. A single 0.42 um unit sink against a 60 um reference is far from the unit it copies. The arrays now keep their full width with one finger per unit (nf equal to the unit count). At ss the loop bench then reads dac2 at 0.142 uA, dac4 at 0.0244 uA and 6.61 uS, and at tt a pulse error of 0.350% (0.376% as single fingers).
