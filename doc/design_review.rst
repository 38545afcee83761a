Design review
=============

The plan was reviewed before any circuit existed, by reading and hand calculation with short runs of the ideal loop.
Each finding below is stated as a case that fails, with what we changed and the test or run that now covers it.
Rows R1 to R12 are the first review. Rows C1 to C6 come from a second reading of the plan, done after the first circuit was started. Rows S1 to S5 come from the review of the plan's revision after the first circuit, and rows F1 to F9 from a review of the project's own plan for the revised first stage (gm_input, resonator1, dac1), made from the requirements and that plan alone before the stage was rebuilt. The F rows were worked with short ngspice runs of single kit devices and of one complementary half-stage. The rebuilt first stage has not landed yet, so the F rows give the fix that the next version of the stage must carry, and the circuit in the netlists is still the first circuit's (its figures are in the README).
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
     - ``modulator`` bench at every corner. ``make headroom`` runs the operating point with 0.3 V forced on each state at ss, -40 C, 1.62 V; on the circuit before resonator2's cascoded loads it left 12 devices in triode (integration notes), and it has not been run on the present circuit.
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
   * - S1
     - The revision first held b1 at 12 nV through a gain of 2 from b1 to a1. b1's noise power at a1 is Ca/Cb times that of the b1-to-a1 stage whatever the gain, so at equal swings b1 gives about 40 nV and the total is 61 to 74 nV at the worst corner.
     - blocks noise
     - b1 is budgeted as Ca/Cb of the b1-to-a1 stage's share, with Cb about Ca, paid in a1-to-b1 current.
     - ``noise`` bench at every corner and at 85 C, and the per-device table by block and node (``make noise-table``).
   * - S2
     - The b1-to-a1 stage, gm_input and dac1 were each budgeted below their own floors, so the revision's 48.7 nV became 58 to 66 nV at the worst corner.
     - blocks noise
     - I_dac1 about 75 uA, states at 0.2 V a loop unit, every line taken from its floor (4kT 2/Gm for a resistor-set Gm, 4kT I/V_R for a degenerated source).
     - ``noise`` bench and ``make noise-table``. Row F2 below shows that the kit's NMOS noise is far above the floor's gamma.
   * - S3
     - The power table left out the a1-to-b1 stage's peak current and gave gm_input 80 uA where its HD3 needs about 130 uA, which puts a class-A version at 1.25 to 1.6 mW.
     - blocks power
     - Both resonator1 stages class-AB near a fifth of their peak, gm_input 160 uA.
     - ``modulator`` bench prints ``power_mw`` from the tone run's supply current.
   * - S4
     - dac1 with PMOS half cells above a1 and a degenerated sink below it leaves a1 a window of 0.33 to 0.38 V at ss, -40 C, 1.62 V against a swing of about 0.6 V.
     - blocks tone and swing at corners
     - dac1 is one degenerated sink steered between a1p and a1n, and a1's pull-ups carry its common-mode current.
     - ``make headroom`` (the operating point at ss, -40 C, 1.62 V with 0.3 V held differentially on every state, printing Vds - Vdsat).
   * - S5
     - A blend of the constant-gm, Vbg/R and PTAT currents cannot remove the drift's bow, because the three laws are nearly collinear over temperature. Nulling it takes weights near +10, +2.5 and -11.6, and the current then follows R to about the -11th power.
     - blocks trim rows
     - The bow comes from an independent term (a curvature current from the band-gap's PNP core, or the pairs' inversion level), with blend weights within +/-1, and the process span is measured at ss and ff before the ladder is sized.
     - ``resonator1`` and ``resonator2`` benches at the ``at`` points of the trim rows, and the drift curves at fixed code in the resonator notes.
   * - F1
     - resonator1's common mode latches. Each complementary pseudo-differential stage inverts its common mode with its full g and has no tail, so the a1-b1 common-mode loop holds two inversions and is positive, with a gain near 3.4e4 at DC and a right-half-plane pole near 2.3 MHz. A 1 mV kick on the common-mode half circuit drove a1 to 0 V and b1 to 1.8 V within 1 us. A CMFB crossing below f0/5 cannot hold it.
     - critical
     - Common-mode rejection in each stage (a shared source resistor per stage, or common-mode control inverters sized so the common-mode loop gain stays below one), or a CMFB crossing at 5 f0 or more with its current budgeted.
     - ``stability`` bench (every common-mode loop at codes 0 and 31 at every corner), and the operating point of every bench, which checks the states' common modes.
   * - F2
     - The noise floor assumed gamma = 2/3. The kit's ``.noise`` gives nfet_01v8 a thermal gamma of 2.2 at every length from 1 to 8 um and pfet_01v8 about 1.0, and with flicker a complementary stage reads 2.5 (L = 2 um) to 4.6 (L = 1 um) times 4kT g at 2.5 MHz. The plan's total becomes about 78 nV at typical. Meeting 60 nV at the worst corner with NMOS-heavy stages takes I_dac1 near 126 uA and about 1.38 mW.
     - critical, noise against power
     - Budget every device with the kit's own noise, put signal gm in PMOS devices where the topology allows, give signal NMOS the area to push flicker well below 2.5 MHz, and redo the trade between I_dac1 and power. Where both rows cannot be met, show it by analysis and record the attempts.
     - ``make noise-table`` at tt and at ss, 85 C, and the ``noise`` and ``modulator`` benches.
   * - F3
     - gm_input has no operating point with one tail at the midpoint of its degeneration: each half drops 0.49 V at 80 uA, so an NMOS pair needs an input near 1.86 V at ss, and an lvt PMOS pair at 0.3 V input needs 2.12 V (1.86 V at tt).
     - critical
     - Two degenerated tails, one a side, with the degeneration between the sources carrying no DC, and their 4kT I/V_R counted; or a smaller tail with a linearised core.
     - ``make headroom``, and gm_input's operating point with its real a1 load in the gm_input notes.
   * - F4
     - With an NMOS input pair, a1's pull-up carries 157.5 uA a side (stage, gm_input half tail and dac1's mean) at a planned 265 uS, which is gm/ID 1.7 and needs more than 1.6 V of gate drive. A sane Vdsat doubles g_ba and Ca, and the total reaches 61 nV at typical even with gamma 2/3.
     - critical for noise and headroom
     - Make the net DC current at a1 zero by design, for example a PMOS input pair whose tail equals I_dac1, or fold the input and count the fold's noise.
     - The operating point listing every device's current on a1 and b1, in the first-stage notes.
   * - F5
     - The a1 window at ss, -40 C, 1.62 V is 0.60 V peak-to-peak a side (0.45 V with a cascoded dac1) against 0.70 V at -4 dBFS, because the a1 common mode is pinned near 0.87 V by the next stage's Vgs, so dac1's sink leaves saturation on every negative peak.
     - high
     - Set the state scale from the window (for example 0.16 V a loop unit) or lower dac1's degeneration and count its noise, and centre a1's common mode in the window at every corner.
     - ``make headroom`` and the ``modulator`` bench's swing at every corner.
   * - F6
     - Q of 80 is not reached by choosing channel length: two complementary stages alone give Q of 24 to 44 at L = 1 um, 38 to 90 at L = 2 um and a negative Q at L = 4 um, where the lag exceeds the loss. At Q = 40 the plan's own SNDR budget lands at 56.1 dB against 56.
     - high
     - Choose L for a definite positive loss, measure loss and lag apart at every corner, and if 80 is kept add a controlled loss cancellation with its noise counted. Budget SNDR at the Q reached.
     - ``resonator1`` bench (signed Q at every corner and ``at`` point), and the model's SNDR rows once built.
   * - F7
     - If the common-mode loop sets the PMOS gates, the NMOS idle current follows the common-mode reference and not the bias law: with a fixed 0.842 V reference g moves +13% at -40 C and -9% at 85 C, and with a reference from vdd +25% and -28% over supply.
     - high, blocks trim rows
     - Take each node's common-mode reference from a diode-connected replica NMOS carrying the bias-law current, filtered below 100 kHz.
     - ``resonator1`` bench at the ``at`` points, and the fixed-code drift curves in the resonator notes.
   * - F8
     - The stages are not linear to 0.3 V a side: real devices give HD3 of -41 to -46 dB and a gain 2.6 to 3.5% low at the -6 dBFS swing, so the large-signal centre sits up to 3% below the trimmed one.
     - medium
     - Linearise the stages (source degeneration or the shared-source resistor of F1) or cut the swing, and give the model both stages' cubic terms.
     - ``modulator`` bench (tone error at every corner), and the model's agreement row once built.
   * - F9
     - The power budget counted the class-AB stages at idle, while the row reads the tone run: a 0.275 V sine a side draws 1.36 to 1.54 times idle, which puts the plan at 0.94 to 1.00 mW.
     - medium
     - Budget the tone run's mean current.
     - ``modulator`` bench ``power_mw``.
   * - Q1
     - resonator1's Q fell to 13.5 at ff, 85 C, 1.62 V (gm_input's fold cascodes in triode) and -257 at ss, -40 C, 1.62 V, states centred.
     - high
     - gm_input headroom, class-AB at l = 5, wider b1 loads.
     - ``q_resonator1_ends``, ``q_resonator1_centred``.
   * - T1
     - At ff, 85 C, 1.62 V with the 27 C codes the tone read 1.25 and 1.32 dB at two start phases, with resonator1's Q near 13.
     - high
     - The Q repair of Q1. Resonator drift still open.
     - ``tone_hot_low_supply``, ``swing_hot_low_supply``.
   * - P1
     - The pulse-response rows hold each resonator at fs/4 without loss, so judge only the coefficients; a trimmed loop's centre residual or finite Q moves the response over n = 1 to 16 by far more than 1%.
     - medium
     - Rows renamed.
     - ``trim_*``, ``q_*``.
   * - W1
     - At ff, 85 C, 1.62 V with the 27 C codes held, both notches sit below the tone and b1 reached 0.614 V, over the 0.6 V swing row.
     - low
     - b1-to-a1 stage and b1 capacitance 1.2 times.
     - ``swing_hot_low_supply``.
