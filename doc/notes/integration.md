# Integration notes

These are the failures met when the blocks were first put together in `netlist/midnotch.spice` and run by the sign-off benches.

**Both bits low at the operating point.** The comparator's SR latch has a symmetric balance point, and the operating point of the whole modulator landed on it through gmin stepping, which drops any nodeset. With dout and doutb both low every DAC's sink is switched off while its PMOS halves still source current, so dac1 pushed 36 uA of common-mode current into a1. a1 sat at 1.33 V instead of 0.82 V, and resonator1's Q in the loaded AC fixture fell from about 100 to 5. For a while the fixtures pushed the latch with an ideal 10 uA source into q and out of qb. The comparator now has an idle reset that holds q high while the clock is static, so the fixtures carry no push (comparator notes, where the ways tried first are listed). Every bench that needs the operating point still checks that dout and doutb sit at opposite rails.

**Input common mode.** The fixtures first biased the input at 0.9 V, while gm_input is a folded cascode built for 1.35 V. The tone run still worked, but the noise bench read 200 to 350 nV/rtHz flat over 2.3 to 2.7 MHz. All fixtures now take 1.35 V.

**Trim search too slow.** Sweeping all 32 codes with `alterparam` and `reset` took about 30 s of parsing and 25 s per code, because every reset rebuilt the circuit. The trim sources are now changed with `alter`, the codes that only need a choice are found by bisection inside ngspice (seven AC runs), and the full 32-code sweep is kept for the resonator benches, where the widest step is part of the figure.

**Bisection state lost between analyses.** ngspice keeps a `let` vector in the plot of the analysis that was current when it was made, so the search bounds vanished after the first AC run. The bounds are shell variables now.

**Tone run past its time-out.** With a 0.5 ns step ceiling the 320-clock run needed 6,600 time points for its first 3 us, about 31 minutes for the whole run, and the bench timed out at 40 minutes. With a 2 ns ceiling and the truncation-error control left to refine the clock edges, it takes about 28 minutes at typical and returns the tone within 0.5 dB.

## Tone run time

The 320-clock tone run is the longest job in CI. With ngspice's defaults (trapezoidal integration, reltol 1e-3, trtol 7 and a 2 ns step ceiling taken from the print step) the modulator bench at tt spent 785 s in the tone deck: 29,916 time points, 2,746 of them rejected, 120,523 iterations and 769 s of transient analysis, 591 s of it in device loads (modulator bench, tt, schematic, 2026-12-20, trim codes 16 and 16, `rusage all`). Factorisation, solves and truncation-error checks take about 15% of the analysis and parsing about 10 s, so only fewer time points or fewer device evaluations can shorten the run much. The trim search before it took another 189 s on the loaded machine.

Where the points fall was read from the raw time vector of the same deck stopped after 80 clocks (scratch decks, tt, 2026-12-20):

| Part of the clock | Points per clock, defaults | 10 ns ceiling | 10 ns ceiling, trtol 14 |
|---|---|---|---|
| 2 ns after the rising edge (clock ramp, StrongARM regeneration) | 15.3 | 13.8 | 10.6 |
| 2 to 10 ns after the rising edge | 6.7 | 6.0 | 4.9 |
| 2 ns after the falling edge (retiming latch, DAC switching) | 12.1 | 11.6 | 9.2 |
| 2 to 10 ns after the falling edge | 8.2 | 6.5 | 5.3 |
| the 80 ns between edges | 40.4 | 9.1 | 9.0 |
| whole clock | 82.6 | 47.1 | 39.0 |

Half the points of the default run sit between the edges, where the 2 ns ceiling and not the truncation error sets the step. Every corner of the clock source is a breakpoint, after which ngspice restarts with first-order integration and a tenth of the previous step, so each 1 ns clock ramp costs about four points before the comparator and the latches add their own. The default run needs 3.9 iterations a point and rejects 8.7% of its points.

### Comparing settings

Two runs that differ only numerically make the same decisions for 20 to 80 clocks and then follow different, equally valid bit sequences. A single pair of runs therefore compares two draws of the bit sequence, not two settings, and we used three figures instead.

1. The early trajectory. The four states of each setting are compared with a tight reference (reltol 1e-4, 0.5 ns ceiling) over the clocks before their bits first differ. This is deterministic and sensitive to the step, but it does not say how far the tone error and swing move.
2. Ensembles of whole runs. Scratch copies of the bench deck shift the tone's start phase by k times 0.01 degree (k = 1, 2, ...), and the bench's own run stands for k = 0. Such a shift does not change the expected tone amplitude or swing, but it gives a new bit sequence. We compare the means of each setting with their standard errors. Note that the swing is the largest state over the whole run, so one overload episode moves it a long way. We also count the 40-clock blocks whose largest state exceeds 0.55 V.
3. The ideal loop (`model/ideal_loop.py`) with the resonator frequency scaled by 1 - x, with 20 start phases for each x. Trapezoidal integration at step h lowers a resonance by about (omega h)^2/12, which is 0.2% at 2.5 MHz with 10 ns steps. For x between -0.2% and +0.5% the mean tone error moved by less than 0.005 dB and the mean peak state by less than 2%, so the shift of the resonators by the step should matter little by itself.

With seven to nine runs a setting the default runs scatter by 0.041 dB in tone error and 55 mV in swing (standard deviations), so the standard error of a difference of two means is about 0.019 dB in tone error and 34 mV in swing. The tone error can thus resolve a move of about 0.05 dB at two standard errors. The swing cannot resolve 5 mV, because a single overload episode moves it by tens of millivolts, and a 5 mV bound would take several hundred runs a setting.

### Results

Short runs of 80 clocks (scratch decks, tt, 2026-12-20). Iterations are the measure of work here, because three to four other jobs shared the machine and the analysis times of identical runs differed by up to 25%.

| Setting | Points per clock | Iterations | Rejected points | Analysis (s) | State error at clock 8, clock 20 (mV) | First differing bit |
|---|---|---|---|---|---|---|
| defaults | 82.6 | 30,507 | 679 | 205 | 0.3, 2.1 | 56 |
| bypass | 83.4 | 33,328 | 745 | 152 | wrong operating point | 8 |
| 5 ns ceiling | 55.8 | 23,782 | 629 | 175 | 1.8, 8.8 | 77 |
| 5 ns ceiling, trtol 14 | 46.5 | 16,644 | 115 | 131 | 3.2, 16 | 23 |
| 10 ns ceiling | 47.1 | 20,750 | 579 | 125 | 5.6, 28 | 23 |
| 10 ns ceiling, minbreak 1.5 ns | 47.1 | 20,750 | 579 | 158 | as the 10 ns ceiling | 23 |
| 10 ns ceiling, bypass | 47.8 | 22,815 | 630 | 103 | wrong operating point | 8 |
| 10 ns ceiling, trtol 14 | 39.0 | 14,941 | 125 | 117 | 7.0, 36 | 23 |
| 10 ns ceiling, trtol 20 | 36.9 | 14,358 | 86 | 113 | 8.0, 40 | 23 |
| reference: reltol 1e-4, 0.5 ns ceiling | 293.5 | 93,574 | 2,981 | 611 | | |

Whole 320-clock runs (scratch decks and the bench run, tt, 2026-12-20). Analysis times are means and depend on the load of the machine.

| Setting | Runs | Iterations a run | Analysis (s) | Tone error (dB), mean and standard error | Range (dB) | Swing (V), mean and standard error | Range (V) | Blocks above 0.55 V |
|---|---|---|---|---|---|---|---|---|
| defaults | 9 | 119,609 | 986 | 0.133 ± 0.014 | 0.079 to 0.190 | 0.504 ± 0.018 | 0.452 to 0.620 | 1 of 72 |
| 10 ns ceiling | 7 | 85,408 | 742 | 0.181 ± 0.012 | 0.153 to 0.235 | 0.488 ± 0.029 | 0.407 to 0.586 | 2 of 56 |
| 10 ns ceiling, trtol 14 | 4 | 60,566 | 505 | 0.416 ± 0.207 | 0.051 to 0.924 | 0.707 ± 0.072 | 0.526 to 0.876 | 7 of 32 |

The bench's own run (769 s of analysis) had the machine nearly to itself, and the scratch runs shared it at a load of 7 to 14 on 8 cores. Side by side, the two first runs with the 10 ns ceiling and trtol 14 took 467 and 463 s against 933 and 949 s for two default runs, and the 10 ns ceiling alone took 737 and 752 s against 1,022 and 1,014 s.

A 10 ns ceiling with trtol 14 halves the work (60,566 iterations against 119,609) and the analysis time, but it is not safe. Three of its four runs swing to 0.69 V or more, where the highest of the nine default runs reaches 0.62 V, 7 of its 32 blocks of 40 clocks exceed 0.55 V against 1 of the defaults' 72, and its tone error ranges from 0.05 to 0.92 dB. The mean swing moves by +0.20 V with a standard error of 0.07 V. These are overload episodes of 50 to 100 clocks in the middle of the run, after which the loop recovers. The coarser steps through the edges (the rising edge's regeneration and the falling edge's DAC switching) are the likely cause. In the 80-clock runs trtol 14 cut the points in the 10 ns after the edges from 38 to 30 a clock, left the 9 points between the edges alone and cut the rejected points from 579 to 125.

The 10 ns ceiling alone saves 29% of the iterations and about a quarter of the analysis time. Its mean swing agrees with the defaults' (a difference of -0.015 V, standard error 0.034 V), but its mean tone error is higher by 0.048 dB with a standard error of 0.019 dB. The move is 2.6 standard errors from zero and may lie anywhere from about 0.01 to 0.09 dB, so the 0.05 dB bound is not shown, and the move is probably real. Its early trajectory error is about 15 times that of the defaults, and its bits first differ from the reference's at clock 23 instead of 56.

Further settings were dropped for these reasons:

- `option bypass=1` puts the operating point on the comparator latch's balance point (dout at 0.88 V at t = 0, every state pair equal), after which the states run to 1.5 V. The same may have caused the earlier result of 3.41 dB and 1.027 V at ss with bypass (below), which was not rerun. Setting bypass only after the operating point, with `stop when time > 5e-7` and `resume`, ended the run at the stop with "Too many iterations without convergence" in batch mode.
- `option minbreak=1.5e-9` was meant to merge the two corners of each clock ramp, but the run made exactly the points of the 10 ns ceiling alone.
- trtol 20 saves only 4% of the iterations over trtol 14, and trtol 14 already fails.

The first attempt, on the first circuit with trim codes 15 and 14, compared single runs with a reltol 1e-4, 1 ns reference (scratch decks, tt, 2026-12-20):

| Setting | Tone error (dB) | Swing (V) | Note |
|---|---|---|---|
| defaults | 0.929 | 0.465 | 29,836 points, 120,481 iterations, 778 s |
| 10 ns ceiling, bypass | 0.868 | 0.424 | 18,153 points, 87,636 iterations, 482 s |
| 10 ns ceiling | 0.782 | 0.471 | 1.25 times faster than the defaults |
| 10 ns ceiling, reltol 2e-3 | 1.419 | 0.537 | |
| 10 ns ceiling, trtol 14 | 0.867 | 0.523 | |
| 10 ns ceiling, bypass, trtol 14 | 1.526 | 0.528 | |
| 10 ns ceiling, gear integration | 0.887 | 0.460 | more points than the defaults |
| 10 ns ceiling, bypass, vntol 1e-5, abstol 1e-11 | 0.973 | 0.446 | no fewer iterations than bypass alone |
| 20 ns ceiling, bypass | 0.722 | 0.603 | |
| reference: reltol 1e-4, 1 ns ceiling | 0.845 | 0.433 | 77,957 points, 282,638 iterations, about 2,900 s |

The bench then ran with the 10 ns ceiling and bypass and read 3.41 dB of tone error and a 1.027 V swing at ss, -40 C, 1.62 V, and 0.573 dB, 0.548 V at ff (modulator bench, schematic, 2026-12-20), where the CI run of that time with the defaults read 0.30 dB at ss. Single runs cannot separate a setting from the draw of the bit sequence, which is why the ensembles above replaced them.

Neither setting keeps the tone error within 0.05 dB, so the bench stays on ngspice's defaults and the tone run is not faster. The 10 ns ceiling also lengthens the steps 2 to 10 ns after each edge, and these runs do not tell whether its move comes from there or from the steps between the edges.

## Headroom at ss, -40 C, 1.62 V

`make headroom` holds 0.3 V differentially on a1, b1, a2 and b2 (floating sources, so the common-mode loops still set the common modes) and lists Vds - Vdsat of every transistor, for both signs of the hold. On the circuit of this release (schematic, 2026-12-20, trim codes 15 and 15) it found 12 devices in triode and 10 within 50 mV of it:

| Devices | Vds - Vdsat | Cause |
|---|---|---|
| resonator2's pairs and their replicas (xmbap, xmban, xmabp, xmabn, xmbarp/n, xmabrp/n) | -76 to -32 mV | the pairs run at Vdsat near 0.34 V under a cascode whose gate leaves their drains near 0.27 V at -40 C |
| resonator1's common-mode tails (xmtap, xmtan, xmtbp, xmtbn) | -6 to +34 mV | 0.06 V across 1 to 2 uA tails under sense pairs whose gates sit at the state |
| resonator2's common-mode tails, gm_input's output sinks (xmn4, xmn6) | +3 to +16 mV | at the edge |

The states held their common modes (a1 0.665 V, b1 0.859 V, a2 0.917 V, b2 0.901 V), and the tone run at this corner still returns the tone (modulator bench), but resonator2's pairs in triode set its gm by mobility, which is one cause of its drift and Q at -40 C (resonator notes).

On the circuit of this release's CI run (f9f9f4f, with the reworked resonators and the comparator's idle reset in place of the push), `make headroom` found 10 devices in triode, worst -33 mV: resonator2's input pair xmgcp/xmgcn (-33 mV) and its replicas (-2 mV), resonator1's a1-to-b1 pair xmbap/xmban (-15 mV) and resonator1's common-mode tails xmtbp/xmtbn (-17 mV) and xmtap/xmtan (0 mV). resonator2's other pairs and replicas, which read -76 to -32 mV before, now sit at the edge, +3 to +50 mV.

## Crossed corners

`make crossed` ran every block's short bench at six crossed corners on commit 8a08217 (2026-12-20), and its table is in the crossed-corner notes: 8 of 36 runs met their rows. These figures predate the present circuit: the extracted resonator1, the loop retune, the DAC filter's bypass, the Q repair and b1's rescale came later, and only the start-up bench has been run at the crossed corners since. The third column names the `signoff/pending` row that holds each miss.

| Bench | What missed at the crossed corners (8a08217) | Row in signoff/pending |
|---|---|---|
| resonator1, resonator2 | Q below 25 or negative in 10 of 12 runs (-174 to +18), centre error 1.9 to 11.7% | crossed_corners (Q), trim_resonator1, trim_resonator2 (centre) |
| stability | resonator2's b2 loop at -9.6 deg (ss, -40 C, 1.98 V) and 14.4 deg (ss, -40 C, 1.62 V, low resistors and capacitors) | crossed_corners |
| noise | 364 to 430 nV/rtHz | noise |
| startup | dac1's reference filter settles in 25.5 us (ss, -40 C, 1.98 V) and 25.8 us (ff, 85 C, 1.98 V, high resistors and capacitors) | none: the rerun with the filter's bypass settles within 10.0 us (below) |
| loop | pulse error 1.2 to 2.0% at five corners, with the coefficients solved once at tt | crossed_corners; the row itself is judged at tt |

One run could not judge its block. At ff, -40 C and 1.98 V with high resistors, the start-up bench's reference operating point (start-up legs cut, node guesses by supply) lands on the band-gap's zero-current state, with Vbg at 0.58 V. Guesses for va from 0.70 to 0.75 V and for the PMOS gates from the ss to the ff values did not move it, which points to gmin stepping dropping the guesses as it does for the comparator's latch. The transient in the same run starts the band-gap, whose current settles near 4.5 uA with va near 0.81 V, so the block starts there. The reference for that corner is still missing, and the run is counted as not met.

The start-up bench alone was run again at the six crossed corners after the DAC filter's power-up bypass (startup bench, schematic, 2026-12-20, table in the DAC notes). Every loop settles within 10.0 us there, and the reference operating point at ff, -40 C, 1.98 V with high resistors now finds the running band-gap. The other benches have not been run at the crossed corners since 8a08217.

## Loop retune after the resonator and comparator changes

With the reworked resonators, the finger-per-unit DAC arrays and the comparator's idle reset in place, the loop bench at tt read a pulse error of 0.997%, against 1.0. The measured errors were dac3 -8.4%, dac4 -19.1% and the direct path -14.6%: resonator2's fixed capacitance had changed, and the idle reset moved the bit-1 trip point from 36.1 to 32.6 mV. `design/retune_loop.py` on that run asked for dac3 at 2.753 uA, dac4 at 0.0468 uA and a direct path of 40.2 mV. dac3 could not take 2.75 uA in its old units (two units of 5 uA over nref give 2.5 or 3.3 uA), so cells between 1 and 5 uA now use 0.125 uA units, and dac3 is 22 of them. dac4 went to 0.0435 uA and the divider's middle resistor from 6.1 to 7.1 kohm. The loop bench then read 0.18% at tt, with ratio errors of +0.2% (dac2), +1.1% (dac3), -0.9% (dac4) and -4.1% (direct) (loop bench, schematic, 2026-12-20).

With the extracted resonator1 in every bench, the loop bench at tt read a pulse error of 0.748%, with ratio errors of +12.7% (dac2), +6.6% (dac3), +4.5% (dac4) and +1.7% (direct). b1 now holds less capacitance at the trimmed code (2.62 pF measured by the bench), so dac2's coefficient rose the most. `design/retune_loop.py` on that run asked for dac2 at 0.158 uA, dac3 at 2.612 uA, dac4 at 0.0416 uA and 0.983 of the direct path. dac3 took 21 units of 0.125 uA (2.625 uA) and the divider's middle resistor went from 7.1 to 7.0 kohm (l = 20.24 um). The next loop bench run at tt read 0.216%, with ratio errors of -1.5% (dac2), +1.8% (dac3), -1.8% (dac4) and +0.7% (direct) (loop bench, resonator1 extracted, the rest schematic, 2026-12-20).

The modulator bench on the release netlists (resonator1 extracted, 2026-12-20) read a tone error of 0.096, 0.496 and 0.732 dB and a largest state of 0.476, 0.514 and 0.656 V at tt, ss and ff, with the codes 16 and 16, 6 and 2, 29 and 31. The ss figures are back inside both rows (1.26 dB and 0.628 V in the CI run of f9f9f4f), and ff's swing is now over the 0.6 V row, with the supply drawing 1.41 mW during that run against 0.87 mW at tt, which points at overload episodes rather than a steady larger state. At ff resonator2 sits at code 31, chosen by the joint rule 1.3% below fs/4, and the loop was retuned at tt only. Which of these sets the ff swing has not been run apart.

After the Q repair at 85 C and 1.62 V (gm_input's headroom, the class-AB stage at l = 5, wider b1 loads; resonator and gm_input notes) the release run read a tone error of 0.137, 0.331 and 0.554 dB and a largest state of 0.486, 0.568 and 0.539 V at tt, ss and ff, with the codes 17 and 16, 6 and 2, 30 and 30, and 0.871 mW at tt (`signoff run signoff/midnotch.toml`, 2026-12-21). Every swing is inside the 0.6 V row again. The loop bench read a pulse error of 0.411% at tt without a retune.

With b1's scaling 1.2 times larger (resonator notes, b1's swing at ff, 85 C and 1.62 V) the release run read a tone error of 0.246, 0.809 and 0.408 dB and a largest state of 0.432, 0.501 and 0.464 V at tt, ss and ff, with the same codes, and 0.909 mW at tt (`signoff run signoff/midnotch.toml`, 2026-12-22). The loop bench read a pulse error of 0.405% at tt and a dac2 ratio error of -0.3%, so b1's charge reaches a1 as the solver assumes. The ss tone error rose from 0.331 to 0.809 dB. One run a corner cannot separate a change of the circuit from the draw of the bit sequence (Comparing settings, above), and no ensemble was run for it.

## Tone at 85 C and 1.62 V

The specification's tone rows run at the three sign-off corners, where ff sits at 1.98 V, with the tone starting at phase 0 on the first clock. An IF has no start phase that a user can choose, and at 85 C and 1.62 V the held 27 C codes leave both resonators below fs/4. Two own rows cover that end. tone_hot_low_supply and swing_hot_low_supply run the modulator bench at 85 C and 1.62 V for each process, with the codes of the 27 C, 1.8 V search, and the tone starting at the first clock at 0, 90, 180 and 270 degrees (the run's `phase_deg`). ngspice's sine source holds its value at the start phase until its delay, so at 90 and 270 degrees each input side sits 0.125 V above or below the common mode from time zero until the first clock, while the idle reset holds the bit; at 0 and 180 degrees it starts from zero. The tone is read from samples 64 to 319 with a Hann-weighted correlation normalised by the window's sum (`model/demod.py`), as in every tone row. A plain correlation of the same 256 samples reads a few tenths of a dB differently in either direction: its tone error differs from the Hann one by -0.26 to +0.30 dB (its amplitude by -0.40 to +0.20 dB) over the 15 modulator runs of the CI run of commit e72bef6 (2026-12-21; its bitstreams re-read in a scratch script, not committed).

The circuit before the Q repair (commit abcb5cc) missed the tone row there at ff. With codes 29 and 31 it read 0.614, 1.249, 1.321 and 0.485 dB at the four phases (modulator bench, ff, 85 C, 1.62 V, resonator1 extracted, 2026-12-21). On that circuit the resonator1 bench read a Q of 13.5 at that point with the bit held (run with commit e5119f4, which added the Q rows at the ends). With the Q repair the swing row then missed at ff (0.614 V on b1 at 0 degrees), which b1's rescale mended (resonator notes, b1's swing at ff, 85 C and 1.62 V). The release run now reads:

| Process | Codes | Tone error at 0, 90, 180, 270 deg (dB) | Largest state (V) |
|---|---|---|---|
| tt | 17, 16 | 0.104, 0.028, 0.169, 0.136 | 0.463, 0.421, 0.439, 0.477 |
| ss | 6, 2 | 0.106, 0.132, 0.105, 0.324 | 0.449, 0.424, 0.410, 0.408 |
| ff | 30, 30 | 0.123, 0.112, 0.229, 0.131 | 0.464, 0.504, 0.472, 0.467 |

These are the rows tone_hot_low_supply and swing_hot_low_supply of `signoff run signoff/midnotch.toml` on this release's netlists (resonator1 extracted, 2026-12-22). Both rows hold at every process and phase. At ff the four states peak within 0.07 V of each other in every run (0.431 to 0.504 V; per-state peaks read from the runs' waveforms with a scratch script), so no single state carries the largest value there now.
