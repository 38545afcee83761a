Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation with short runs of the ideal loop.
Each finding below is stated as a case that fails, with what we changed and the test or run that now covers it.
Rows R1 to R12 are the first review. Rows C1 to C6 come from a second reading of the plan, done after the first circuit was started.
Where the covering part is not built yet, the row says so and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Row
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - R1
     - resonator1's a1 node carries about 3.9 times the dac1 current at its peak. Class-A stages sized for that peak push the modulator past 1.2 mW.
     - blocks power
     - The b1-to-a1 stage is class-AB, idling near a quarter of its peak. Every transconductor is budgeted from C w0 V_peak at -4 dBFS.
     - ``modulator`` bench prints ``power_mw``.
   * - R2
     - The noise budget left out the load current sources of the b1-to-a1 stage and the source resistance, which puts the sum over 60 nV/rtHz.
     - blocks noise
     - Noise is counted device by device. The first cut still has PMOS loads on a1 (see the resonator notes).
     - ``noise`` bench, ngspice ``.noise`` estimate.
   * - R3
     - Both centres off the same way with a low Q costs up to 10 dB of SNDR while the trim and Q rows pass.
     - blocks sndr_peak
     - SNDR budget, Q designed for 100, resonator2's ladder half a step from resonator1's.
     - The model's SNDR rows, not built yet.
   * - R4
     - Running the pairs nearer weak inversion widens the process span of f0, so the end codes cannot reach ss or ff.
     - blocks trim rows
     - The span is measured at ss and ff before the ladder is sized. The ladder is a geometric thermometer with a step of margin at each end.
     - ``resonator1`` and ``resonator2`` benches, and the unit test of the search on a resonator 3% past code 31.
   * - R5
     - A fixed trim code in the noise bench leaves the resonators far off centre at ss and ff, and gc alone then refers 76 to 143 nV to the input.
     - blocks noise
     - The noise bench runs the shared trim search first and prints the codes it used.
     - ``noise`` bench.
   * - R6
     - The constant-gm core has a loop gain below one and no crossover, so a phase-margin measure on it fails the run.
     - blocks stability
     - Phase margin is judged only on loops with a crossover. The core is judged by the start-up rows.
     - ``stability`` and ``startup`` benches.
   * - R7
     - A start-up ratio taken against an operating point of the same netlist reads 1.00 for a dead core.
     - blocks startup
     - Each ratio divides by a reference from a copy with the start-up leg cut and a nodeset on the intended state.
     - ``startup`` bench, and the planted fault that removes the start-up device.
   * - R8
     - Q taken from the 3 dB width cannot tell +Q from -Q, so an oscillating resonator can pass.
     - blocks Q rows
     - Q is taken with its sign from the phase slope at the peak.
     - ``resonator1`` and ``resonator2`` benches, and a unit test on a synthetic resonance at Q of +50 and -50.
   * - R9
     - A rectangular correlation scatters by 0.3 dB with the tone's phase, and an input coefficient of -1.1107 reads 0.91 dB high.
     - blocks agreement
     - Hann-weighted correlation normalised by the window's sum, one start phase shared by all runs, input coefficient -1.
     - Unit tests of the demodulator on ideal-loop streams at 20 start phases.
   * - R10
     - The 320-clock swing peak moves by 0.84 to 1.24 times with the tone's phase, so states scaled to 0.5 V can fail the swing rows.
     - costs swing margin
     - States are scaled for 0.6 V peak on a long -4 dBFS run (0.17 V per loop unit in resonator1, 0.10 V in resonator2).
     - ``modulator`` bench prints ``swing_v``. The model's long run comes with the model.
   * - R11
     - An integrator whose input and output common modes are equal has no headroom window at ss, -40 C, 1.62 V.
     - blocks tone at corners
     - See the resonator notes for the first cut's common modes and the headroom run.
     - Headroom run at ss, -40 C, 1.62 V in the resonator notes.
   * - R12
     - gm_input with a 75 uA tail gives HD3 of -49 dBc at -4 dBFS.
     - costs SNDR and IM3 margin
     - Tail raised to about 130 uA. The cubic term is fitted from a DC sweep.
     - gm_input notes. IM3 is judged by the model, not built yet.
