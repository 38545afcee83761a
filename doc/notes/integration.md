# Integration notes

These are the failures met when the blocks were first put together in `netlist/midnotch.spice` and run by the sign-off benches.

**Both bits low at the operating point.** The comparator's SR and retiming latches have a symmetric balance point, and the operating point of the whole modulator lands on it through gmin stepping, which drops any nodeset. With dout and doutb both low every DAC's sink is switched off while its PMOS halves still source current, so dac1 pushed 36 uA of common-mode current into a1. a1 sat at 1.33 V instead of 0.82 V, and resonator1's Q in the loaded AC fixture fell from about 100 to 5. The first fix pushed the latch from the bench with an ideal current source, which no longer stands. The latch now has a weak always-on pull-down on qb (0.42/8 um, 7 uA with qb high at tt), and every bench takes its operating point from a simulated power-up (`optran 0 0 0 50n 20u 5u`: no Newton, gmin or source stepping, a 5 us supply ramp inside 20 us of transient). The skew alone did not decide the state. Through gmin stepping q came up high at tt but low at ss and ff, and with a 0.42/2 um skew the ss point was left between the rails. A nodeset on q and qb with `itl1=2000` was dropped by gmin stepping in the same way. With the power-up, q came up high and qb low at tt, ss and ff (scratch decks of the loaded modulator, 2026-12-20). Every bench that needs the operating point still checks that dout and doutb sit at opposite rails.

**Input common mode.** The fixtures first biased the input at 0.9 V, while gm_input is a folded cascode built for 1.35 V. The tone run still worked, but the noise bench read 200 to 350 nV/rtHz flat over 2.3 to 2.7 MHz. All fixtures now take 1.35 V.

**Trim search too slow.** Sweeping all 32 codes with `alterparam` and `reset` took about 30 s of parsing and 25 s per code, because every reset rebuilt the circuit. The trim sources are now changed with `alter`, the codes that only need a choice are found by bisection inside ngspice (seven AC runs), and the full 32-code sweep is kept for the resonator benches, where the widest step is part of the figure.

**Bisection state lost between analyses.** ngspice keeps a `let` vector in the plot of the analysis that was current when it was made, so the search bounds vanished after the first AC run. The bounds are shell variables now.

**Tone run past its time-out.** With a 0.5 ns step ceiling the 320-clock run needed 6,600 time points for its first 3 us, about 31 minutes for the whole run, and the bench timed out at 40 minutes. With a 2 ns ceiling and the truncation-error control left to refine the clock edges, it takes about 28 minutes at typical and returns the tone within 0.5 dB.
