# Resonator design notes

Both resonators are built from pseudo-differential NMOS transconductors (no tail) with cascodes, PMOS loads on pfet_01v8_lvt, and a replica pair that feeds the load gate forward. The pfet_01v8 threshold is near 1.0 V at l = 1 um and above, so PMOS input pairs and CMOS inverter stages have no room at 1.62 V. Every state node sits at V(icg), the gate voltage of the l = 4 um diode on the icg pin, which also sets the idle current of every stage that reads the node. That diode carries icg less half of ibg (see Temperature drift).

## Trim

Each resonator decodes its 5-bit code in netlist/trim_decoder.spice to 31 thermometer lines (52 two-input gates and 5 inverters, 218 minimum-size devices). Every line switches one unit on each of the two integrating capacitors. A unit is a MIM capacitor from each output to a switch node, with an nfet_01v8 switch between the two switch nodes and a small pull-down that holds them at vss while the unit is on. Unit k is 1.9% of the total capacitance at code k-1, counting the fixed capacitors, device and switch junctions, and the bench's next-stage loads, so f0 falls by 1.9% a code. At typical resonator1 lands within 0.1% of 2.5 MHz at code 15, and resonator2 sits half a step away. The untrimmed span measured with the bias block is 0.83 to 1.23 of typical for resonator1 and 0.81 to 1.26 for resonator2 (ss with res and cap high, ff with res and cap low, 27 C, 1.8 V). At 27 C and 1.8 V the nearest codes are 5 (ss), 15 (tt) and 26 (ff) for resonator1, and 3, 14 and 28 for resonator2.

## Q

resonator1's Q is the small difference of three terms, each near 1.5% to 2% of the loop phase at 2.5 MHz:

    1/Q = loss_a + loss_b - lag

loss_a and loss_b are the real parts of the a1 and b1 node admittances over their imaginary parts (every output conductance on the node, the loads of the next stages and the ladder switches included), and lag is the phase of the product of the two transadmittances, b1 to a1 and a1 to b1, away from -180 degrees. `bench/dev/res_budget.py` measures all three inside the loaded modulator for either resonator, with the bit held as in the resonator bench, or with `--centred` after the DAC currents have been balanced as in the bench's centred reading. It injects a differential current at each state in turn, inverts the 2 by 2 impedance matrix at the centre and prints the terms, and with `--common-mode` it adds a common-mode current at each state and prints the 4 by 4 paths. The sum agrees with the pole found from the matrix.

The tables in these notes were read with two earlier decks, one for each resonator, which ran ngspice without the sign-off's compatibility settings (`ngbehavior=hsa`). The joined deck takes them. At tt, 27 C, codes 16 and 16 on the present schematics the difference is large enough to matter: resonator2 reads Q = 115.6 with them and 83.7 without (the resonator2 bench read 103.1), and resonator1 2.838 MHz and Q = 228 against 2.769 MHz and 172 (dev deck runs of 2026-12-20).

The a1 loss is the largest term and comes about half from resonator1 (the class-AB pair and the PMOS loads, l = 2) and half from gm_input's folded-cascode outputs and dac1. It rises at 85 C, mostly through gm_input's fold cascodes (l = 0.5), whose output conductance triples from -40 C to 85 C, and most of all at 85 C and 1.62 V, where the resonator law's currents are at their largest and the supply leaves the least room. The b1 loss there comes mostly from the b1 loads. The lag comes mostly from the b1-to-a1 stage, a transcapacitance lag that grows with L squared, so the length of Mabp (l = 5) is the Q setting. That stage runs in strong inversion, so its lag moves little with temperature. The a1-to-b1 pair (l = 2, moderate inversion) lags 0.2% to 0.4%, more when cold.

The loss spreads far more over the corners than the lag. It is least at ss, -40 C, 1.62 V and largest at ff, 85 C, 1.62 V, where gm_input's and the loads' headroom runs out, while the lag moves by about 0.4%. The lag is therefore set to leave a small positive 1/Q at the cold end, where the states sit centred (the running loop holds them there on average), and the headroom of every device on a1 and b1 at 1.62 V and 85 C sets how low Q falls at the hot end.

| Point (code) | loss_a | loss_b | lag | 1/Q | Q, phase slope | 1/Q, states centred | Q, states centred |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V (17) | 1.80% | 0.36% | 1.40% | 0.76% | 122 | 0.72% | 128 |
| tt, -40 C, 1.62 V (17) | 1.79% | 0.28% | 1.45% | 0.62% | 146 | 0.44% | 188 |
| tt, 85 C, 1.62 V (17) | 2.24% | 0.71% | 1.38% | 1.57% | 63 | 1.46% | 67 |
| tt, 85 C, 1.98 V (17) | 1.83% | 0.44% | 1.41% | 0.86% | 109 | 0.86% | 110 |
| ss, 27 C, 1.8 V (6) | 1.68% | 0.31% | 1.51% | 0.47% | 180 | 0.39% | 204 |
| ss, -40 C, 1.62 V (6) | 1.79% | 0.25% | 1.63% | 0.41% | 198 | 0.20% | 301 |
| ss, -40 C, 1.98 V (6) | 1.90% | 0.24% | 1.70% | 0.44% | 190 | 0.42% | 195 |
| ss, 85 C, 1.62 V (6) | 1.86% | 0.53% | 1.53% | 0.86% | 109 | 0.77% | 121 |
| ss, 85 C, 1.98 V (6) | 1.67% | 0.37% | 1.56% | 0.48% | 176 | 0.47% | 179 |
| ff, 27 C, 1.8 V (30) | 1.94% | 0.43% | 1.24% | 1.13% | 85 | 1.11% | 87 |
| ff, -40 C, 1.62 V (30) | 1.81% | 0.32% | 1.28% | 0.85% | 111 | 0.74% | 126 |
| ff, -40 C, 1.98 V (30) | 1.90% | 0.28% | 1.35% | 0.83% | 114 | 0.85% | 110 |
| ff, 85 C, 1.62 V (30) | 3.32% | 1.16% | 1.17% | 3.32% | 30 | 3.12% | 32 |
| ff, 85 C, 1.98 V (30) | 2.05% | 0.56% | 1.23% | 1.38% | 71 | 1.37% | 71 |

The figures are from the budget deck on the extracted resonator1 of the netlists before b1's rescale (Failures met, b1's swing at ff, 85 C and 1.62 V), with the 27 C codes that the resonator1 bench chose for each process (2026-12-21); the deck was not rerun after it. The loss and lag columns are those with the bit held. 1/Q stays between 0.20% and 1.6% away from ff at 85 C and 1.62 V, where it reaches 3.3% (Q 30). The smallest margin is ss at -40 C and 1.62 V with the states centred, 0.20%, and the held bit adds loss there (0.41%), because the class-AB devices then run at unequal currents.

Mismatch moves the net phase little. At tt, 27 C, 1.8 V the resonator1 bench reads Q = 97.2 (code 17) without mismatch and 91.9 to 108.8 (codes 11 to 19) over the eight samples (`signoff run signoff/midnotch.toml`, 2026-12-22).

Note that the resonator bench reads Q from the phase slope over five points 0.15% apart, which cannot resolve a pole narrower than about 0.3%. The old circuit read +290 at tt, 27 C, while the pole from the matrix had Q near 1900 (1/Q = 0.05%). Figures above about 200 are therefore lower bounds, and only the budget shows how close to zero the net phase sits.

## Failures met

**Common-mode latch.** With a replica of one eighth feeding a load mirror of two, only half of the square-law common-mode current of the class-AB stage was cancelled. The two pseudo-differential stages form a positive common-mode loop, and the operating point settled with a1 at 0.24 V and b1 at 1.30 V. The replicas were doubled so that the feed-forward cancels exactly, and the common-mode amplifier now steers a PMOS injection into the load diode against a fixed sink, so its range is centred on zero.

**Negative Q.** With the a1-to-b1 pair at l = 4 um the measured Q was -281 at typical. The transconductance of a long channel at 2 uA/um lags by about 1.4% at 2.5 MHz, more than the 1.4% of loss at both nodes. The pair moved to l = 2 um (cascoded, so its output conductance does not matter) and Q became +177.

**b1 common-mode offset.** b1 sat 60 mV above V(icg) because the replica drain sat at the load-diode voltage while the pair drain sat under its cascode. The replica now has its own cascode on vcn, and b1 is within 16 mV of V(icg).

**resonator2 Q near zero.** With l = 4 um loads resonator2 read Q = 2200, so the margin to a negative Q was a fraction of a percent. The loads moved to l = 2 um, which adds about 0.25% of loss per node, and Q is now 107.

**Common-mode margin at code 0.** A unit that is on loads the common mode through its pull-down, so the common-mode capacitance grows with the code and the loops are fastest at code 0. With the fixed capacitance mostly floating, resonator1 had 32 degrees on the b1 loop and about 20 degrees on the a1 loop at code 0 (typical), and resonator2 had 49 degrees. The fixed capacitance of b1, a2 and b2 is now all grounded, and 1.5 pF of the floating a1 capacitor became 3 pF more on each side of its grounded pair. The differential capacitance is unchanged, and the worst margin is now 58 degrees over tt, ss at -40 C and 1.62 V, and ff at 85 C and 1.98 V.

**Loop gain read through a voltage injection alone.** The injector gate is a few hundred kilohms at the crossover, not far above the diode that drives it, so a series source alone read a gain that rose again above 30 MHz. The stability decks now combine a series and a shunt injection (Middlebrook's double injection), which removes the loading error.

**resonator2 short of range at ff.** The first ladder put resonator2's ff code at 29, two codes from the end, because its span is wider than resonator1's. Every resonator2 capacitor grew by one step, which puts ss at code 3 and ff at code 28.

**Pairs in triode.** The cascode gate vcn sat at 0.96 V, which left the drains of the cascoded pairs (a1-to-b1, both resonator2 pairs and gc) near 0.2 V. Those devices ran at the edge of triode, where gm follows mobility and drain voltage rather than the current, so no current law could hold f0. Half of ibg taken off the icg pin moved resonator1 at -40 C from +14% to +7% and left 85 C and resonator2 where they were. The vcn diode is now narrower (vcn near 1.15 V), the drains sit at 0.33 to 0.43 V, and the pair widths were cut so that each gm is back near its earlier 27 C value (gc near 8.8 uS). resonator2's f0 at code 15 rose by 34% before the widths were cut, so its earlier figures had been set by the triode loss of gm.

**Curvature left by the ibg share.** With the pairs saturated, the share of ibg sets the slope. A third of ibg left +4.7% at -40 C and -4.7% at 85 C. More share bends the cold end down faster than it lifts the hot end, because the pairs run in strong inversion (gm/ID 5 to 6.5 at 85 C) and their gm/ID falls faster than the current rises. Half of ibg is the chosen compromise.

**Negative Q at -40 C with the bit held.** Q read +266 at tt, 27 C but -37 at tt, -40 C, 1.98 V and -30 at ss (resonator1 bench). The bench holds the bit, so dac1's 36 uA sits on one side of a1 and the b1-to-a1 stage balances it with b1 about 120 mV apart (Mabp near 21 uA and Mabn near 58 uA at tt, -40 C). Each half of the b1 common-mode sense then works about 60 mV off balance in weak inversion, its two sides have unequal gm, and part of the b1 signal is read as common mode, which the loop drives onto b1 near its crossover. The unequal class-AB devices turn b1 common mode back into a1 current. With the budget deck this path added 1.4% of lag at 27 C and 4.4% at -40 C, against 0.9% for everything else. A common-mode-only capacitor of 100 pF on b1 (a diagnosis with a negative floating capacitor) or 100 pF on pcmb brought the lag to 0.92% at both temperatures, and the same on a1 changed nothing. Halving the loop gain (Minjb at twice Mcmb) gave Q = 151 at tt, -40 C, 1.98 V, and lvt sense devices at gm/ID 10 gave 123. Both together leave 0.05% to 0.25% of it at the corners checked (ss and ff at -40 C and 85 C), against 1.4% to 4.4% at tt with the old loop. The b1 loop now crosses at 0.31 to 0.65 MHz with 81 to 87 degrees of margin at codes 0, 15 and 31, and the a1 loop keeps 62 degrees or more (stability bench at the three corners, 2026-12-20).

With the path gone the loss was left over, and 1/Q came out near 1.45% (Q 65) at every temperature. The a1-to-b1 pair at l = 3.5 raised tt to 94 (27 C) and 124 (-40 C), but its moderate-inversion lag grows when cold, so ss at -40 C read 224 and ff at 85 C 63. The lag was moved to the b1-to-a1 stage, which runs in strong inversion. With Mabp at l = 6 ff at 85 C, 1.98 V read 79, and ss at -40 C, 1.62 V was left at 1/Q = 0.11%, so l = 5.5 was chosen. The b1 fixed capacitors lost the added gate capacitance and Ca lost 0.3 pF, which keeps the 27 C codes at 2 (ss), 15 (tt) and 29 (ff).

**ff at 85 C and 1.62 V.** There gm_input's fold cascodes left saturation (each XMP4 unit read 38 uS of gds, against 5 uS at 1.98 V), the a1 loss reached 6.2% and Q was 13.5 (resonator1 bench). With gm_input's outputs moved onto voltage sources that follow a1 in a scratch copy of the top level, the budget deck read Q = 41.5 with the bit held (47.3 centred), so the rest of the drop was resonator1's own. The b1 loads, which carry twice their typical current there, had 0.18 V over their vdsat on the high side and four times their gds at 1.98 V (operating point of the loaded modulator, scratch deck, 2026-12-21). gm_input was given wider pmos units and smaller drops (gm_input notes), and the b1 loads are 1.5 times wider. The bench now reads 29.9 with the bit held and 31.7 with the states centred.

**Negative Q at ss, -40 C, 1.62 V with the states centred.** The resonator1 bench held the bit, so dac1's current sat on one side of a1 and b1 sat about 0.12 V apart, with the class-AB devices at unequal currents. That state carries more loss than the running loop's, whose states sit centred on average. With each DAC's held imbalance taken back the bench read Q = -257 at ss, -40 C, 1.62 V, where the loss is least and the lag greatest. The budget deck put the net phase there at -0.13%, so the resonator grew by itself. Mabp, Mabn and their replicas went from l = 5.5 to l = 5 at the same W/L, which takes about 0.2% of lag away, and Cgbp and Cgbn grew from 0.55 to 0.66 pF for the gate capacitance that b1 lost. The bench now reads Q = 232 there with the states centred and 170 with the bit held.

A shorter stage was tried first. At l = 4 the cold margin grew to 0.35%, but the resonator then drifted 1.4 points further at ss, -40 C, 1.62 V at a fixed code (-11.3% against -9.8% in the budget deck, on the extracted resonator1 with the sizes entered by hand), which would have made trim_resonator1 worse by more than a tenth, so l = 5 was kept. With l = 5 the resonator1 bench reads trim_resonator1 at 11.63% against 11.19% before, and gm_input's wider units and the wider b1 loads raised the noise bench's figure by 2.5% to 4.7% at the three corners (343.8, 517.2 and 313.0 nV/rtHz).

**Pulse response at tt after the Q change.** With this resonator1 the loop bench at tt read a pulse error of 1.057% against the 1.0% limit, where the previous resonator1 read 0.375% in the same bench on the same day. The bench's measured a1 capacitance fell from 18.74 pF to 18.15 pF (Ca lost 0.3 pF to keep the ss code off the end of the ladder) and gc rose from 8.50 uS to 8.74 uS, so the dac2, dac3 and direct-path ratio errors all moved by about -6%. Ca stayed at 4.11 pF; the loop was retuned afterwards (integration notes, Loop retune after the resonator and comparator changes), and the release run of 2026-12-22 reads 0.405% at tt.

**b1's swing at ff, 85 C and 1.62 V.** With the 27 C codes held there (30 and 30), the trim rows' drift moves resonator1 6.7% and resonator2 14.5% below their 27 C centres (resonator benches, release run of 2026-12-21), so both notches sit below the tone. The tone run starting at 0 degrees read a largest state of 0.614 V on b1, over the 0.6 V row, with a1 at 0.500 V, a2 at 0.546 V and b2 at 0.535 V in the same run (modulator bench, `signoff sim` at ff, 85 C, 1.62 V, netlists of 7a666d6, 2026-12-22). Before the Q repair resonator1's Q there was 13.5 (ff at 85 C and 1.62 V, above); near 30 it damps the states less. In a scratch copy of `model/ideal_loop.py` (not committed) with resonator1 6.3% and resonator2 13.9% low at Q 32 and 47, the largest value of each state over twelve start phases rose by 18% to 33% against the ideal loop, b1's by 25%. The fix gives b1 room without touching the loop. The b1-to-a1 stage (Mabp, Mabn, their replicas and the a1 loads) is 1.2 times wider at the same current density, so its gm and current are 1.2 times larger, and b1's capacitance (Cgbp, Cgbn and every b1 ladder unit) is 1.2 times larger. f0 and every loop coefficient are unchanged (dac2's charge reaches a1 through the larger gm, so dac2 stays at 0.158 uA), and b1 swings 1/1.2 as far. The wider stage adds loss on a1: Q at tt fell from 113.6 to 97.2 and at this point from 29.9 to 29.5, and the power at tt rose from 0.871 to 0.909 mW. The listed misses moved little: trim_resonator1 from 11.63% to 11.36% at its worst point and from 7.64% to 7.79% here, noise from 517.2 to 478.4 nV/rtHz at ss. The same point now reads a largest state of 0.464 to 0.504 V over the four phases, and 0.408 to 0.504 V over the three processes (release run, 2026-12-22).

## Temperature drift

The pairs still run at about twice the core's density, so the diode on the icg pin takes icg less half of ibg, which rises faster with temperature than icg alone. At tt and 1.8 V with the code chosen at 27 C, resonator1 moves by -0.8% at -40 C and -3.3% at 85 C (it moved by +14% and -11%), and resonator2 by -1.0% and -5.1% (it moved by +21% and -16%). This still misses the +/-0.5% target at the hot end. The subtraction also doubles the supply sensitivity of icg, so f0 moves by about -1.7% and +1.6% from 1.62 V to 1.98 V (it moved by about 1%).

At ss (res and cap high) the worst drift over temperature and supply is -5.1% for resonator1 and -6.4% for resonator2, both at -40 C and 1.62 V. At ff (res and cap low) it is -6.1% and -10.0%, both at 85 C and 1.62 V, against -13% and -18% before. The drift decks are bench/dev/res_drift_tt.sp, res_drift_ss.sp and res_drift_ff.sp.

The steeper law widens the process span. resonator1 now sits at codes 4, 15 and 29 (ss, tt, ff at 27 C and 1.8 V), and resonator2 at codes 1, 15 and 31, so resonator2 has lost its two-code margin at both ends. Its ladder needs a wider range, or its ibg share has to shrink. Q at 85 C and 1.62 V stays below 50 for resonator2, as it did before the change (36 at tt, 18 at ff, against 35 and 21 before), and resonator2 reads 45 at ff, 27 C and 1.62 V (42 before).

## Supply sensitivity of resonator1, extracted

With the extracted block at its 27 C code, the resonator1 bench reads these centre moves at tt (`signoff run signoff/midnotch.toml`, extracted, code 17, 2026-12-22):

| Point | Centre move (%) | Q, bit held | Q, states centred |
|---|---|---|---|
| 27 C, 1.8 V | 0 | 97.2 | 100.1 |
| -40 C, 1.62 V | -7.25 | 111.5 | 133.2 |
| -40 C, 1.98 V | -1.17 | 102.4 | 107.7 |
| 85 C, 1.62 V | -4.32 | 57.2 | 59.7 |
| 85 C, 1.98 V | -1.03 | 88.0 | 89.4 |

At 1.98 V the two temperature ends sit within 1.2% of the 27 C centre, so the supply carries most of the error, 6.1% over the supply range at -40 C and 3.3% at 85 C. Operating points of the extracted block at ss, -40 C, with the bit held (scratch decks from the bench's own netlists, 2026-12-20) show where it comes from. From 1.62 to 1.98 V the a1 common mode rises by 12 mV while V(icg), its reference, moves by 1 mV. The a1-to-b1 pair has no tail, so its current follows its gate, and at gm/ID near 12 the 12 mV lift the pair current from 2.75 to 3.18 uA a side (+15.6%) and its gm by 8.5%. The b1 common mode rises by 10 mV as well, and the class-AB stage's mean gm follows it by 5.6%. Together they move f0 by about 7%. The a1 error has the cause recorded in the bias notes: the a1 loads gain 1.2 uA a side over the supply through their output conductance, and the common-mode loop corrects that with only about 110 uS a side.

The pseudo-differential pairs turn every millivolt of common-mode error into about 1.2% of pair current, so the 0.2% aim for the supply term asks for the a1 common mode to hold within about 0.3 mV. No loop of the present kind does that. The stage needs its current set by a tail, or loads whose current does not follow the supply, and both change the plan. That rework has not been started.

The extracted block also drifts further with temperature at ss than its schematic: -9.6% against -2.9% at -40 C and 1.62 V, code 5 and code 11 (resonator1 bench of signoff/resonator1.toml, extracted and `--schematic`, same netlists, 2026-12-20). In the same decks the a1-to-b1 pair's gm falls to 0.835 of its 27 C value when drawn, against 0.883 in the schematic, and the class-AB stage's to 0.962 against 1.063. The schematic writes most devices as one finger, while the layout draws 2 to 8 narrower fingers. The models bin on the finger width, and one 22 um finger of Mabp carries 17% more current than eight 2.75 um fingers at the same bias (0.7 V gate, 0.5 V drain, ss, 27 C, scratch deck). The schematic now carries the layout's finger counts (`nf`), and with them it reads -10.3% at ss, -40 C and 1.62 V (code 10) and Q = 156.7 at tt (code 20, against 16 for the extracted block, whose wiring makes up the rest), so the schematic can be used again to tune the temperature law (resonator1 bench of signoff/resonator1.toml with `--schematic`, 2026-12-20).

## Drift of resonator2

With the bit held, resonator2's states do not sit at V(icg). a2 sits 40 to 140 mV above it and b2 31 to 80 mV above, because the replica feed-forward cancels the pairs' own common-mode current and leaves each common-mode loop to balance its error currents with about 6.5 uS (the 400 k degeneration). Every 0.1 uA of error then costs about 15 mV, and the tailless pairs turn it into current. Two error currents grow with the supply. The fixed sinks under the load gates (Mfixa, Mfixb) have their drains on pga and pgb, which follow vdd, and sink 3% more at 1.98 V. dac3's net common-mode current into a2 rises from 0.155 to 0.215 uA. At tt and -40 C a2 rises 21 mV and b2 11 mV from 1.62 to 1.98 V, the a2-to-b2 pair's current by 19% and its gm by 8.4%, enough for the 6.7% move of f0 (scratch operating points from the resonator2 bench's own netlists, 2026-12-21).

The temperature term has two causes. At 85 C the pairs leave saturation. With vcn near 1.15 V the b2-to-a2 pair sits 59 mV inside its vdsat at ff and at the edge at tt, and at ff the a2-to-b2 pair's gm/ID falls from 6.1 to 3.2 between -40 and 85 C while its current rises 42%. The cold end is set by the ibg share, and with half of ibg taken off the icg diode ss loses 11% of its gm at -40 C. The sign change of the term between ss and ff follows dac3's common-mode error, about 0.41 uA at ff and 0.06 uA at ss, because the a2 offset it leaves lifts the cold current more than the hot.

We tried a change inside the structure (attempt 5 below) and left it out:

| Device | Change | Reason |
|---|---|---|
| Msinka, Msinkb (new) | nfet_01v8 w = 1, l = 0.5, gate on vcn | cascode the fixed sinks, so their current no longer follows vdd |
| Mfixa1-4, Mfixb1-4 | w 2.8 to 2.98 um | the sink current at 27 C is kept |
| Mvcn | w 0.59 to 0.50 um | vcn near 1.2 V, so the pair drains sit at 0.35 to 0.47 V and the pairs stay saturated at 85 C |
| Msub | w 14 to 11.5 um | the icg diode carries icg less 0.41 of ibg, a flatter law at -40 C |
| Micg | w 1.24 to 1.68 um | the pairs keep their 27 C gm with the smaller share |

The resonator2 bench read (`signoff sim signoff/midnotch.toml resonator2 --corner CORNER --at temp=-40,85 --at vdd=1.62,1.98`, resonator1 extracted, 2026-12-21, against the release run of 3438bfa):

| Point | tt, centre error (%) | ss | ff | Q, tt / ss / ff |
|---|---|---|---|---|
| 27 C code | 16 to 15 | 2 to 0 | 30 to 31 | |
| -40 C, 1.62 V | 4.07 to 1.86 | 11.76 to 7.24 | 7.31 to 6.10 | 152 / 108 / 188 |
| -40 C, 1.98 V | 4.85 to 3.59 | 4.04 to 3.60 | 12.91 to 9.11 | 92 / 67 / 118 |
| 85 C, 1.62 V | 9.62 to 6.52 | 4.83 to 3.28 | 15.57 to 11.18 | 99 / 69 / 70 |
| 85 C, 1.98 V | 6.83 to 4.21 | 1.77 to 1.21 | 12.70 to 7.81 | 82 / 55 / 97 |

Every point improved, and Q at ff, 85 C, 1.62 V rose from 47 to 70. From 1.62 to 1.98 V at tt and -40 C, b2 moved 1.5 mV and a2 12.8 mV. The rest of a2's move is dac3's common-mode current.

The modulator bench on the same netlists (`signoff sim signoff/midnotch.toml modulator --corner CORNER`, 2026-12-21) read a tone error of 0.207, 0.778 and 0.042 dB and a largest state of 0.554, 0.504 and 0.469 V at tt, ss and ff, against 0.137, 0.331 and 0.554 dB and 0.486, 0.568 and 0.539 V in the release run. At 85 C and 1.62 V the tone read 0.139 to 0.442 dB and the largest state 0.448 to 0.633 V over the three processes and four phases. The largest state at tt rose by 14%, more than the tenth that a change to swing_corners may cost, so the change was left out. One run a corner cannot separate that from the draw of the bit sequence (the swing scatters by about 55 mV between runs, integration notes), and the ensembles that would decide it were not run. A scratch copy of the ideal loop (`model/ideal_loop.py`) with both resonators detuned and damped as the benches read them at ss, -40 C, 1.62 V, over eight start phases, puts the tone error's mean at 0.40 dB with the change and 0.62 dB without, so the ss tone figure is most likely a draw as well. With resonator2 exactly at fs/4 and resonator1 still 11% low, the same model reads 1.18 dB, so the two drifts have to be mended together.

The change also uses the whole ladder. ss trimmed at code 0 and ff at code 31, with about 1.7% and 1.9% of centre left before the search fails. The eight mismatch samples at tt spread over codes 13 to 20 (release run), and a spread of that size would also run the present ladder off at the process ends, where it has two codes (ss) and one (ff) to spare. resonator2 needs a wider ladder, or dac3's common-mode error mended, before the drift change can go in.

## Attempts on the trim rows

| Attempt | What changed | trim_resonator1 worst (%) | trim_resonator2 worst (%) | Run |
|---|---|---|---|---|
| 1 | Pairs on the constant-gm current alone | fixed-code drift +14 and -11 | fixed-code drift +21 and -16 | resonator drift decks, tt, schematic |
| 2 | Pairs on icg less half of ibg, cascode headroom (Temperature drift above) | 7.95 (ff, 85 C, 1.62 V) | 11.86 (ff, 85 C, 1.62 V) | CI run of the first circuit, schematic |
| 3 | Cascode on the bias core's M2 side, supply span of icg 2.2% to 0.3% (bias notes) | 7.9 (ff, 85 C, 1.62 V) | 14.7 (ss, -40 C, 1.62 V) | CI run of f9f9f4f, schematic |
| 4 | resonator1 drawn and extracted, b1 fixed capacitance resized so every corner trims | 8.1 at tt (-40 C, 1.62 V), ss and ff in the CI run | unchanged circuit | resonator1 bench, tt, extracted |
| 5 | resonator2's fixed sinks cascoded, vcn raised, icg diode on 0.41 of ibg, left out (Drift of resonator2) | unchanged circuit | 15.57 to 11.18 (ff, 85 C, 1.62 V), every point better, largest state at tt 0.486 to 0.554 V | resonator2 and modulator benches, resonator1 extracted |
| 6 | resonator1's vcn raised 50 mV (Mbdiode, Mbsource w 7, Mvcn w 0.52) and Mfixa 3% wider, left out | ss, -40 C, 1.62 V 12.06 to 11.89, ss, 85 C, 1.98 V 2.86 to 3.03, supply term unchanged | unchanged circuit | resonator1 bench at the ends, `--schematic` (tt and ss); ff from scratch decks |

Attempts 1 to 4 moved the temperature term. Attempt 5 took resonator2's supply term at its source but cost the ladder's margin and, in one run, the typical swing. Attempt 6 lifted resonator1's hot end by about 1% (ff, 85 C, 1.62 V from -7.05 to -6.08% at code 31 in a scratch deck) but left its supply term where it was, and the schematic at ff has no code that reaches fs/4, so the bench could not read ff. It was not carried into the layout. In resonator1 about 45% of the a1 loop's extra correction current over the supply comes from gm_input and dac1, 24% from the drain-voltage mismatch between Mlda and the loads, 18% from Mfixa's output conductance and 12% from the replicas (scratch operating points at tt, 27 C, 2026-12-21). The centre at tt and ss is linear in the supply and sits low at both temperature ends even at 1.8 V, so a smaller supply slope lowers the 1.98 V points as much as it lifts the 1.62 V points. A cut of the supply term has to come with a new temperature law.

## resonator2 Q and common-mode loops

resonator2 is now judged where the modulator uses it: the resonator2 bench trims it inside the loaded modulator with the clock held low, so the bit rests and dac3's 2.53 uA sits on one side of a2. The loop answers that static current with about 0.12 V of differential offset on b2 (dac3's current over the b2-to-a2 transconductance, 10 uS at tt). In operation b2 swings by the same order, so the resonator has to keep its Q with b2 well off balance, and the bench checks exactly that.

We read the loss and lag terms with bench/dev/res_budget.py (then a deck of its own for resonator2). It injects a differential current at a2 and at b2 in the loaded modulator, inverts the 2 by 2 impedance matrix at the peak and splits 1/Q into the loss tangent of each node, Re(Y)/Im(Y), less the phase lag of each transconductance. The split agrees with the phase-slope Q of the same deck, and with the bench, within about 10%. With a common-mode current at each node as well, the 4 by 4 matrix shows the paths between differential and common mode.

### Why the loaded Q was negative

The bare figure of 107 came from a deck with a1 held by ideal sources and no DAC, on the circuit before the pairs left triode, so it never saw the offset. In the loaded modulator at tt the old circuit read -96 at code 15 in the dev deck (-92.4 in the bench). Its nodes had 20.9 mrad of loss and the a2-to-b2 stage lagged by 4.0 mrad as expected, but the b2-to-a2 stage lagged by 27 mrad. The extra lag came through b2's common mode:

1. At 0.12 V of offset the undegenerated b2-to-a2 pair splits its current 2:1 at tt (2.3 and 4.8 uA) and 4.5:1 at ss and -40 C, so a b2 common-mode voltage becomes a differential current into a2 (5.8 uS at ss and -40 C, against 7.6 uS of signal transconductance).
2. The b2 common-mode sense pairs ran at 0.5 uA in weak inversion, linear to about 40 mV, with their tails at the edge of triode at ss and -40 C (59 mV across them). With b2 off balance they turned the differential b2 voltage into common-mode current (0.6 uS).
3. The common-mode loops crossed over at 1.2 to 2.7 MHz, on the resonance, so this path came back with a large phase at f0.

An ideal common-mode clamp on b2 in the dev deck (diagnosis only) proved the path. The same clamp on a2 changed nothing.

| Case (loaded modulator, old circuit) | Q | b2-to-a2 lag (mrad) |
|---|---|---|
| tt, 27 C, 1.8 V, code 15 | -96 | 27.0 |
| same, offset cancelled by a 1.27 uA dc current into a2 | +79 | 4.1 |
| same, b2 common mode clamped | +74 | 4.3 |
| tt, -40 C, 1.62 V, code 15 | -19 | 67.2 |
| same, a2 and b2 common modes clamped | +101 | 5.0 |

The sign change with temperature follows from the same path. The pairs lose current at -40 C, so the split at a fixed offset grows, and the loops' phase at f0 moves with their crossover.

### Changes

| Change | Reason |
|---|---|
| Each sense pair split by 400 k of res_high_po, with a 0.5 uA tail on either side, on nfet_01v8_lvt | linear to about 0.2 V, so an offset or a signal on the states no longer moves the common-mode current; lvt keeps the tails saturated at ss and -40 C (130 mV across them) |
| Injection ratio 2 (was 4), fixed sinks 2 uA (were 4) | crossovers of 0.19 to 0.54 MHz, near or below f0/5, at every corner and code |
| Diodes, injectors and fixed sinks drawn from units of the devices they match, and a diode on the reference side of the sense | a 5.8 um diode under 2.9 um loads put 2.4% more current into the loads, which moved the states 0.11 V once the loop was slower |
| Loads cascoded (l=2 loads, l=1 cascodes, gate from a 1 uA diode and 500 k leg) | the loads' gds was most of the node loss and moved it by 2:1 over the corners (see below) |
| 580 ohm of res_high_po in series with each integrating capacitor | a defined loss of w R Cf^2/Ctot per node, largest at ss and low codes, where the lag is largest |
| Ladder step 2.23% (was 1.9%), fixed capacitors 0.825 and 0.789 pF (were 0.907 and 0.871) | the process span at 27 C and 1.8 V is about 33 steps of 1.9%, which left ss or ff at an end code |

The loads' gds set the loss before they were cascoded. With l=2 loads the nodes carried 20 to 30 mrad of loss (Q 42 at ff, 85 C, 1.98 V). At l=4 the loss fell to 10.3 mrad at ss and -40 C, below the 11.8 mrad of lag there (Q -333), but stayed at 29 mrad at ff, 85 C and 1.62 V (Q 43), where the loads' vdsat rises to 0.42 V and they see only 0.64 to 0.77 V. Doubling their width gave Q 54 there. Cascoded with l=0.5 cascodes the loads still gave Q 66 there, because the short cascodes had too little gain. With l=1 cascodes Q reached 112.

### Budget

The lag is the transconductors' own: the pole at each cascode source (w Cx/gm of the cascode, about 10 fF against 30 to 90 uS) and the non-quasi-static lag of the l=2 pairs. It is largest where the pairs carry least current (ss, -40 C). The loss is now the series resistors, dac3's output (about 5 mrad at a2 at ff and 85 C, read by moving dac3's outputs off a2), and what is left of the loads and cascodes. The resistor term scales with Cf/Ctot, so it is about twice as large at code 1 (ss) as at code 29 (ff).

Terms from the earlier resonator2 deck on the final schematic (2026-12-20, without the compatibility settings), in mrad at the peak, with the codes that the bench chose:

| Point | Code | Loss a2 | Loss b2 | Lag, both stages | Net 1/Q | Q (dev deck) | Q (bench) |
|---|---|---|---|---|---|---|---|
| tt, 27 C, 1.8 V | 14 | 10.35 | 5.40 | 8.34 | 7.4 | 124 | 116.3 |
| ss, -40 C, 1.62 V | 1 | 10.95 | 7.01 | 12.58 | 5.4 | 161 | 146.3 |
| ss, 85 C, 1.98 V | 1 | 14.83 | 9.18 | 9.94 | 14.1 | 70 | 67.6 |
| ff, 85 C, 1.62 V | 29 | 9.72 | 6.44 | 6.63 | 9.5 | 100 | 94.4 |

The lag spreads from 6.6 to 12.6 mrad and the loss from 16 to 24 mrad, so net 1/Q stays between 5 and 14 mrad. The aim of 4 to 7 mrad is met at the cold points and missed at the hot ss points by the resistor term.

### Common-mode loops

Phase margin and crossover of resonator2's loops from the stability bench (schematic, 2026-12-20). Every other loop of the bench is unchanged (59.9 degrees or more), and the row is met at all three corners.

| Corner | Loop | Code 0 | Code 15 | Code 31 |
|---|---|---|---|---|
| tt | a2 | 89.5 deg, 0.446 MHz | 90.1 deg, 0.320 MHz | 90.7 deg, 0.224 MHz |
| tt | b2 | 87.8 deg, 0.454 MHz | 88.4 deg, 0.323 MHz | 88.9 deg, 0.225 MHz |
| ss | a2 | 89.6 deg, 0.384 MHz | 90.1 deg, 0.271 MHz | 90.5 deg, 0.188 MHz |
| ss | b2 | 88.3 deg, 0.390 MHz | 88.8 deg, 0.274 MHz | 89.2 deg, 0.189 MHz |
| ff | a2 | 89.8 deg, 0.535 MHz | 90.5 deg, 0.390 MHz | 91.2 deg, 0.276 MHz |
| ff | b2 | 87.7 deg, 0.541 MHz | 88.5 deg, 0.391 MHz | 89.1 deg, 0.275 MHz |

At ff and code 0 the crossovers sit at f0/4.6, just above the f0/5 aim. The slower loops leave more of the states' common mode to the replica feed-forward, so its matching errors now show. The wide spread of trim codes under mismatch (5 to 19 in the samples below) most likely comes from there, through the pairs' current, but the samples' common modes have not been read.

### Results

Signed Q from the resonator2 bench (`signoff sim signoff/midnotch.toml resonator2 --corner CORNER --samples 0`, schematic, 2026-12-20), with the code that the search chose at 27 C and 1.8 V and the bench's centre error at each point:

| Corner | Code | Point | Q | Centre error (%) |
|---|---|---|---|---|
| tt | 14 | 27 C, 1.8 V | 116.3 | 1.14 |
| tt | 14 | -40 C, 1.62 V | 189.1 | 11.39 |
| tt | 14 | -40 C, 1.98 V | 117.8 | 1.56 |
| tt | 14 | 85 C, 1.62 V | 113.2 | 6.51 |
| tt | 14 | 85 C, 1.98 V | 99.5 | 2.91 |
| ss | 1 | -40 C, 1.62 V (corner) | 146.3 | 18.66 |
| ss | 1 | -40 C, 1.98 V | 83.6 | 7.16 |
| ss | 1 | 85 C, 1.62 V | 78.5 | 3.05 |
| ss | 1 | 85 C, 1.98 V | 67.6 | 3.50 |
| ff | 29 | -40 C, 1.62 V | 235.4 | 4.41 |
| ff | 29 | -40 C, 1.98 V | 157.6 | 6.01 |
| ff | 29 | 85 C, 1.62 V | 94.4 | 11.02 |
| ff | 29 | 85 C, 1.98 V (corner) | 116.3 | 7.69 |

Q is positive everywhere and at least 80 except at ss and 85 C, where the series resistors are at their largest (res high, code 1) and the lag at its smallest. The resistors are sized for the cold ss points. From w R Cf^2/Ctot they give about 17 mrad at ss and code 1, so 470 ohm in place of 580 (l=7 instead of l=9) would put ss at 85 C and 1.98 V near Q = 87 and leave ss at -40 C and 1.62 V near 280. That resize has not been run.

The centre drift got worse at -40 C and 1.62 V (tt 11.4%, ss 18.7%, against 3.0% at tt before) and better at the other points of tt and ff. The states now sit at V(icg), where the old sense's drain-voltage offset held them about 45 mV higher, and the cascoded loads take 0.5 V of the 0.8 V that the states leave under a 1.62 V supply. Which of the two sets the cold, low-supply loss of f0 has not been separated yet.

### Mismatch

Q over the eight fixed mismatch samples at tt (`signoff sim signoff/midnotch.toml resonator2 --corner tt_027C_1v80 --samples 8 --at temp=27 --at vdd=1.8`, schematic, 2026-12-20):

| Sample | Code | Q |
|---|---|---|
| nominal | 14 | 116.3 |
| 1 | 5 | 115.4 |
| 2 | 13 | 110.6 |
| 3 | 14 | 126.9 |
| 4 | 15 | 120.6 |
| 5 | 12 | 103.8 |
| 6 | 17 | 111.6 |
| 7 | 12 | 125.2 |
| 8 | 19 | 137.6 |

Q stays positive and at least 103.8 in every sample, so q_resonator2_mismatch is met. The codes spread from 5 to 19, all inside the ladder.

### Not run on this circuit

The modulator bench (tone, swing and power) and the noise bench were not run on this version. The supply current changed by the common-mode sinks (4 uA less) and the load cascode leg (1 uA more), so the power should fall by about 5 uW, but no run shows it yet.
