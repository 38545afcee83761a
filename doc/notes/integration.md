# Integration notes

These are the failures met when the blocks were first put together in `netlist/midnotch.spice` and run by the sign-off benches.

**Both bits low at the operating point.** The comparator's SR latch has a symmetric balance point, and the operating point of the whole modulator landed on it through gmin stepping, which drops any nodeset. With dout and doutb both low every DAC's sink is switched off while its PMOS halves still source current, so dac1 pushed 36 uA of common-mode current into a1. a1 sat at 1.33 V instead of 0.82 V, and resonator1's Q in the loaded AC fixture fell from about 100 to 5. For a while the fixtures pushed the latch with an ideal 10 uA source into q and out of qb. The comparator now has an idle reset that holds q high while the clock is static, so the fixtures carry no push (comparator notes, where the ways tried first are listed). Every bench that needs the operating point still checks that dout and doutb sit at opposite rails.

**Input common mode.** The fixtures first biased the input at 0.9 V, while gm_input is a folded cascode built for 1.35 V. The tone run still worked, but the noise bench read 200 to 350 nV/rtHz flat over 2.3 to 2.7 MHz. All fixtures now take 1.35 V.

**Trim search too slow.** Sweeping all 32 codes with `alterparam` and `reset` took about 30 s of parsing and 25 s per code, because every reset rebuilt the circuit. The trim sources are now changed with `alter`, the codes that only need a choice are found by bisection inside ngspice (seven AC runs), and the full 32-code sweep is kept for the resonator benches, where the widest step is part of the figure.

**Bisection state lost between analyses.** ngspice keeps a `let` vector in the plot of the analysis that was current when it was made, so the search bounds vanished after the first AC run. The bounds are shell variables now.

**Tone run past its time-out.** With a 0.5 ns step ceiling the 320-clock run needed 6,600 time points for its first 3 us, about 31 minutes for the whole run, and the bench timed out at 40 minutes. With a 2 ns ceiling and the truncation-error control left to refine the clock edges, it takes about 28 minutes at typical and returns the tone within 0.5 dB.

## Tone run time

The 320-clock run spends most of its time evaluating devices: with ngspice's defaults (reltol 1e-3, a 2 ns step ceiling from the print step) `rusage all` gave 29,836 time points, 120,481 iterations and 742 s of analysis, 576 s of it in matrix loads, on the first circuit at tt with codes 15 and 14. Parsing and subcircuit expansion take another 44 s. We tried a 10 ns step ceiling, so the step between clock edges is set by truncation error alone, and `option bypass=1`, which skips devices whose terminal voltages have not moved. Both settings were run side by side on one loaded machine (scratch decks of the tone run, 2026-12-20):

| Deck | Time points | Iterations | Wall time (s) | Tone error (dB) | Swing (V) |
|---|---|---|---|---|---|
| defaults | 29,836 | 120,481 | 778 | 0.929 | 0.465 |
| 10 ns ceiling, bypass | 18,153 | 87,636 | 482 | 0.868 | 0.424 |
| reltol 1e-4, 1 ns ceiling (reference, run apart) | 77,957 | 282,638 | about 2,900 | 0.845 | 0.433 |

That is 1.6 times faster, not the factor of two we aimed for. Runs whose only difference is numerical put their bits apart within the first 30 clocks, after which the two bitstreams are different, equally valid sequences. Across such runs the tone error scatters by about 0.1 dB and the swing by about 25 mV, so a move of 0.05 dB or 5 mV cannot be told from that scatter. The default settings sit 0.085 dB and 32 mV from the tight reference, and the new ones 0.024 dB and 9 mV.

Other settings were tried on the same deck and dropped:

| Setting, on top of the 10 ns ceiling | Tone error (dB) | Swing (V) | Why dropped |
|---|---|---|---|
| none (10 ns ceiling alone) | 0.782 | 0.471 | 1.25 times faster only |
| reltol 2e-3 | 1.419 | 0.537 | 0.57 dB and 104 mV from the reference |
| trtol 14 | 0.867 | 0.523 | swing 90 mV from the reference |
| bypass and trtol 14 | 1.526 | 0.528 | 0.68 dB and 95 mV from the reference |
| gear integration | 0.887 | 0.460 | more time points than the default |
| bypass, vntol 1e-5, abstol 1e-11 | 0.973 | 0.446 | no fewer iterations than bypass alone |
| bypass, 20 ns ceiling | 0.722 | 0.603 | swing 170 mV from the reference |


## Headroom at ss, -40 C, 1.62 V

`make headroom` holds 0.3 V differentially on a1, b1, a2 and b2 (floating sources, so the common-mode loops still set the common modes) and lists Vds - Vdsat of every transistor, for both signs of the hold. On the circuit of this release (schematic, 2026-12-20, trim codes 15 and 15) it found 12 devices in triode and 10 within 50 mV of it:

| Devices | Vds - Vdsat | Cause |
|---|---|---|
| resonator2's pairs and their replicas (xmbap, xmban, xmabp, xmabn, xmbarp/n, xmabrp/n) | -76 to -32 mV | the pairs run at Vdsat near 0.34 V under a cascode whose gate leaves their drains near 0.27 V at -40 C |
| resonator1's common-mode tails (xmtap, xmtan, xmtbp, xmtbn) | -6 to +34 mV | 0.06 V across 1 to 2 uA tails under sense pairs whose gates sit at the state |
| resonator2's common-mode tails, gm_input's output sinks (xmn4, xmn6) | +3 to +16 mV | at the edge |

The states held their common modes (a1 0.665 V, b1 0.859 V, a2 0.917 V, b2 0.901 V), and the tone run at this corner still returns the tone (modulator bench), but resonator2's pairs in triode set its gm by mobility, which is one cause of its drift and Q at -40 C (resonator notes).

The modulator bench with these two settings then read 3.41 dB of tone error and a 1.027 V swing at ss, -40 C, 1.62 V, and 0.573 dB, 0.548 V at ff (modulator bench, schematic, 2026-12-20), where the last CI run with the default settings read 0.30 dB at ss. The bench is back on ngspice's defaults, so the tone run is not faster yet.

On the circuit of this release's CI run (f9f9f4f, with the reworked resonators and the comparator's idle reset in place of the push), `make headroom` found 10 devices in triode, worst -33 mV: resonator2's input pair xmgcp/xmgcn (-33 mV) and its replicas (-2 mV), resonator1's a1-to-b1 pair xmbap/xmban (-15 mV) and resonator1's common-mode tails xmtbp/xmtbn (-17 mV) and xmtap/xmtan (0 mV). resonator2's other pairs and replicas, which read -76 to -32 mV before, now sit at the edge, +3 to +50 mV.

## Crossed corners

`make crossed` ran every block's short bench at six crossed corners on commit 8a08217 (2026-12-20), and its table is in the crossed-corner notes: 8 of 36 runs met their rows. The misses are the rows that already stand open at the sign-off corners, seen again where the ranges cross.

| Bench | What missed at the crossed corners | Open row that covers it |
|---|---|---|
| resonator1, resonator2 | Q below 25 or negative in 9 of 12 runs (-174 to +18), centre error 1.9 to 11.7% | q_resonator1, q_resonator2, trim_resonator1, trim_resonator2 |
| stability | resonator2's b2 loop at -9.6 deg (ss, -40 C, 1.98 V) and 14.4 deg (ss, -40 C, 1.62 V, low resistors and capacitors) | stability |
| noise | 364 to 430 nV/rtHz | noise |
| startup | dac1's reference filter settles in 25.5 us (ss, -40 C, 1.98 V) and 25.8 us (ff, 85 C, 1.98 V, high resistors and capacitors) | startup_time |
| loop | pulse error 1.2 to 2.0% at five corners, with the coefficients solved once at tt | none: the row is judged at tt, and the tone and SNDR rows judge the corners |

One run could not judge its block. At ff, -40 C and 1.98 V with high resistors, the start-up bench's reference operating point (start-up legs cut, node guesses by supply) lands on the band-gap's zero-current state, with Vbg at 0.58 V. Guesses for va from 0.70 to 0.75 V and for the PMOS gates from the ss to the ff values did not move it, which points to gmin stepping dropping the guesses as it does for the comparator's latch. The transient in the same run starts the band-gap, whose current settles near 4.5 uA with va near 0.81 V, so the block starts there. The reference for that corner is still missing, and the run is counted as not met.

## Loop retune after the resonator and comparator changes

With the reworked resonators, the finger-per-unit DAC arrays and the comparator's idle reset in place, the loop bench at tt read a pulse error of 0.997%, against 1.0. The measured errors were dac3 -8.4%, dac4 -19.1% and the direct path -14.6%: resonator2's fixed capacitance had changed, and the idle reset moved the bit-1 trip point from 36.1 to 32.6 mV. `design/retune_loop.py` on that run asked for dac3 at 2.753 uA, dac4 at 0.0468 uA and a direct path of 40.2 mV. dac3 could not take 2.75 uA in its old units (two units of 5 uA over nref give 2.5 or 3.3 uA), so cells between 1 and 5 uA now use 0.125 uA units, and dac3 is 22 of them. dac4 went to 0.0435 uA and the divider's middle resistor from 6.1 to 7.1 kohm. The loop bench then read 0.18% at tt, with ratio errors of +0.2% (dac2), +1.1% (dac3), -0.9% (dac4) and -4.1% (direct) (loop bench, schematic, 2026-12-20).

With the extracted resonator1 in every bench, the loop bench at tt read a pulse error of 0.748%, with ratio errors of +12.7% (dac2), +6.6% (dac3), +4.5% (dac4) and +1.7% (direct). b1 now holds less capacitance at the trimmed code (2.62 pF measured by the bench), so dac2's coefficient rose the most. `design/retune_loop.py` on that run asked for dac2 at 0.158 uA, dac3 at 2.612 uA, dac4 at 0.0416 uA and 0.983 of the direct path. dac3 took 21 units of 0.125 uA (2.625 uA) and the divider's middle resistor went from 7.1 to 7.0 kohm (l = 20.24 um). The next loop bench run at tt read 0.216%, with ratio errors of -1.5% (dac2), +1.8% (dac3), -1.8% (dac4) and +0.7% (direct) (loop bench, resonator1 extracted, the rest schematic, 2026-12-20).
