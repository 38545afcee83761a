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
     - Every state sits near V(icg), 0.79 to 0.94 V over the corners, and each stage reads one node and drives the other through NMOS pairs with PMOS loads and cascodes, as the resonator notes describe. The tone runs at ss, -40 C, 1.62 V and at ff stay within 0.6 V of swing but for ff (0.62 V).
     - ``modulator`` bench at every corner. The operating point with 0.3 V forced on each state at ss, -40 C, 1.62 V has not been run yet; it is listed in ``signoff/pending``.
   * - R12
     - gm_input with a 75 uA tail gives HD3 of -49 dBc at -4 dBFS.
     - costs SNDR and IM3 margin
     - Tail raised to about 130 uA. The cubic term is fitted from a DC sweep.
     - gm_input notes. IM3 is judged by the model, not built yet.
   * - C1
     - The resonators' Gm was meant to cancel the resistor's drift by running near weak inversion, which a class-AB stage at its peak current cannot do. The first cut was worse than the case foresaw: at a fixed code the centres moved +14% and -11% (resonator1) and +21% and -16% (resonator2) between -40 and 85 C.
     - blocks trim rows
     - The pairs now take icg less half of ibg, a current that rises faster with temperature, and their cascodes got the headroom to leave triode. The drift fell to -0.8% and -3.3% (resonator1) and -1.0% and -5.1% (resonator2) at -40 and 85 C, still far over the half percent the trim rows allow. Open.
     - ``resonator1`` and ``resonator2`` benches at the ``at`` points of the trim rows. Listed in ``signoff/pending``.
   * - C2
     - The I/Q stream rate and the half-sample alignment are not fixed, and two natural readings fold the band or leave a -36 dBc image while the logic still agrees with a model written from the same text.
     - blocks logic rows
     - The logic is not built yet. Its rule is written down now: the mixer keeps its zeros at 10 MS/s, the alignment matches that rate, and the decimated output runs at 100 kS/s. Its bench checks the output frequency and the image for tones at fs/4 plus and minus 39 kHz against the known input, not only against the model.
     - Logic bench, not built yet. Listed in ``signoff/pending``.
   * - C3
     - Noise follows the square root of T times R, so its worst case is the slow corner hot, which no corner of the row visits.
     - hides a noise miss
     - The noise bench runs every corner at its own temperature and again at 85 C, and prints the larger figure.
     - ``noise`` bench (``input_nv_own_temp``, ``input_nv_85c`` and ``input_nv``).
   * - C4
     - The two centre errors can fall on the same side when the resonators' fixed capacitance shares differ, which costs about 8 dB of SNDR while both trim rows pass.
     - blocks sndr_peak
     - When both 27 C residuals share a sign and exceed 0.8%, resonator2 takes its neighbouring code on the other side. The model run at the worst residual pair comes with the model.
     - Unit test of the joint choice. Every bench that trims both resonators applies it. The model run is not built yet.
   * - C5
     - Each trim row judged only the residual of the code it chose, so a missing ladder step or a too-coarse ladder between the chosen codes passed unseen.
     - hides a trim miss
     - The resonator benches sweep all 32 codes at 27 C and print the drift at their own point plus half the largest step measured anywhere in the ladder.
     - ``resonator1`` and ``resonator2`` benches (``largest_step_pct``, ``drift_pct``, ``centre_error_pct``).
   * - C6
     - The pulse-response check took the direct path from the divider voltage alone, so a pair 2 with half the gain of pair 1, or reversed, passed.
     - hides a loop miss
     - The loop bench finds the transistor comparator's trip point for each retimed bit and takes half the signed difference as the direct path. The divider's taps sit at b2's common mode.
     - ``loop`` bench, and unit tests in which a halved or reversed direct path fails the pulse response.
