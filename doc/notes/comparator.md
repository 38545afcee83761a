# comparator design notes

The comparator is a StrongARM latch with two input pairs on separate tails. Pair 1 reads b2, pair 2 reads the direct-path voltage from a res_high_po divider fed by a copy of the ibg current. Two transmission gates per side put the divider taps on pair 2 with the sign set by the retimed bit. The StrongARM outputs go through inverters into a NOR SR latch, then into a latch that is transparent while clk is low, then through two slow inverters per side into the output drivers. An idle reset holds the SR latch with q high, so bit = 1, whenever clk has stayed low for about 0.4 us. The reset lets go at the first rising edge of clk and stays off while the clock runs.

Dev benches are bench/dev/cmp_trip.sp (trip points by bisection, delay, metastability) and bench/dev/cmp_tran.sp (supply current, kickback, tap voltages). Both feed ibg from a PMOS mirror whose current follows 1.2 V over a res_high_po resistor, so the divider sees a Vbg/R current at every corner.

## Results

| Figure | tt 27 C 1.8 V | ss -40 C 1.62 V | ff 85 C 1.98 V |
|---|---|---|---|
| Trip point, bit = 1 (mV) | +31.7 | +24.3 | +34.9 |
| Trip point, bit = 0 (mV) | -31.5 | -24.3 | -34.9 |
| Falling clk to bit, bit rising / falling (ns) | 1.41 / 1.43 | 2.12 / 2.10 | 1.08 / 1.11 |
| Rising clk to resolved decision, 100 uV from the trip point (ns) | 1.0 to 1.2 | 1.76 | 0.88 |
| Supply current, idle toggling (uA) | 14.1 | 12.0 | 16.8 |
| Current into ibg (uA) | 5.0 | 4.5 | 5.6 |
| Tap common mode (V) | 0.799 | 0.771 | 0.820 |

The idle reset added 0.35 uA at tt (14.07 against 13.72 uA in bench/dev/cmp_tran.sp, most of it crowbar current of its clk inverter on the 1 ns edges). The ss and ff currents were measured before it and have not been rerun.

With b2 held at 0.8 V through 50 kohm and 0.2 pF per side, the kick on each input is 39 mV peak to peak at tt (7 mV differential) and it has settled to under 1 uV by the next decision. Inputs within 100 uV of the trip point resolve within 1.8 ns of the rising edge at every corner, so the bit is a clean level long before the falling edge.

## Idle reset

The SR latch holds the decision through the low phase, so with the clock held low it has two stable states and a balance point between them. Every fixture holds the clock low, and the operating point of the whole modulator has to reach the right state without help from the bench. The idle reset makes that state unique while the clock is static:

| Device | Role |
|---|---|
| XMKI1, XMKI2 | own inverter on the clk pin, gives clkn |
| XMKC | fills idle from vdd while clk is high |
| XMKL | drains idle with about 0.25 uA, a copy of the divider's ibg diode |
| XCKI | 0.1 pF on idle |
| XMKJ1, XMKJ2 | inverter, gives idleb |
| XMK1, XMK2 | stack from qb to vss, gates clkn and idleb |
| XMKQ | dummy that matches XMK1's drain on q |

While the clock runs, idle is refilled every high phase and dips in each low phase by 0.07 V (ss, -40 C, 1.62 V), 0.11 V (tt) and 0.12 V (ff, 85 C, 1.98 V), so idleb stays within 10 mV of vss and the stack is off. When clk stops low, XMKL empties idle and the stack pulls qb low 0.39 to 0.42 us after the last falling edge (tt at -40 C and 27 C, ff at 85 C). The stack is three times as strong as qb's NOR pull-up (449 against 148 uA/um), so qb cannot stay high and the latch has a single static state. At the next rising edge clkn falls one gate after clk, ahead of ck, so the stack is off before the StrongARM starts its decision. The inverter on the clk pin keeps the load on clkb and ck as it was.

With the comparator and the bias alone, a nodeset pushing the other state and each operating-point method forced in turn (direct Newton, source stepping, the default order), q came up high at tt, ss and ff at both temperature ends (scratch decks, 2026-12-20).

The reset is asserted with idle at 0 V on purpose. gmin stepping starts with every node near 0 V, so the stack is already on when the latch first gets enough gain to regenerate, and the path of the operating point does not have to flip the latch.

The benches were run with the pushed fixtures and with the idle reset, one corner at a time (resonator1 bench and loop bench, schematic, 2026-12-20, mismatch samples left out except at ss). The trim codes did not move, and the loop delay did not move:

| Figure | tt, pushed | tt, reset | ss, pushed | ss, reset | ff, pushed | ff, reset |
|---|---|---|---|---|---|---|
| resonator1 code | 15 | 15 | 3 | 3 | 29 | 29 |
| resonator1 Q at the corner's point | 266.4 | 272.6 | -30.21 | -58.18 | 99.96 | 100.6 |
| comparator delay, DAC delay (ns) | 1.5, 0.3 | 1.5, 0.3 | 2, 0.3 | 2, 0.3 | 1, 0.2 | 1, 0.2 |
| trip points (mV) | -36.12, 36.12 | -36.12, 33.11 | -23.6, 23.6 | -24.6, 24.6 | -30.1, 30.1 | -30.1, 30.1 |
| pulse error (%) | 0.3746 | 0.3758 | 2.624 | 2.264 | 1.277 | 1.215 |

The other differences come from the bit that the operating point holds, which the push did not fix (below), and the ss columns of the reset carry the open operating-point problem at -40 C, 1.62 V. The CPU time of one trim sweep (33 AC analyses with their operating points) was 108 s with the reset against 126 s with the push at ss, 85 C, 1.98 V, and 160 s against 151 s at tt, -40 C, 1.98 V.

## Failures met

A NAND SR latch driven straight from the StrongARM outputs made the decision follow the previous one for inputs up to 80 mV. The NAND input capacitance depends on the latch state, and the fast tail left almost no integration gain. Inverters now sit between the StrongARM and a NOR SR latch, and the tails are 1 um long devices that slow the integration.

With a shared tail and nothing on pair 2's gates, the trip point was 7.7 mV instead of 31 mV. The tail step kicks the floating gates down and starves pair 2. The taps now carry 2 pF each and the gate switches are low-resistance, so the gates stay pinned during the decision.

The shared tail also split its current between the pairs exponentially in their common-mode difference, and a 11 mV tap shift moved the direct-path gain by 17%. Each pair now has its own tail. The remaining sensitivity is about -0.12 mV of trip point per mV of tap common mode below b2's, measured at tt with b2 at 0.78, 0.80 and 0.82 V.

At ss, -40 C, 1.62 V the 1 V transmission gates barely conducted at 0.8 V and the trip point fell to 4.9 mV. The gates are now lvt devices.

At the same corner the 1 V pfet diode in the divider supply pulled the nmos copy out of saturation and the divider current was 5% low. The diode and its copy are now lvt pfets and the nmos pair is 4 um long.

The operating point of the loaded modulator first landed on the latch's balance point, with both bits low (integration notes). These ways of deciding it were tried on scratch decks of the resonator fixture without the push (schematic, 2026-12-20):

| Try | Result |
|---|---|
| ideal 10 uA into q and out of qb (the fixtures until now) | bits apart, but not always with q high: at ss, 27 C, 1.8 V q came up at 9.6 mV with dout at 0 V |
| weak pull-down on qb, 0.42/8 um, 7 uA, always on | q high at tt, low at ss and ff through gmin stepping |
| the same at 0.42/2 um | ss stayed between the rails |
| nodeset on q and qb with itl1 = 2000 | dropped, both bits low |
| nodeset with itl1 = 20,000, no gmin or source stepping | Newton still not converged after 21,976 iterations (3 minutes), the transient fallback then gave q high |
| the modulator with fixed bit sources in place of the comparator, same options | not converged after 21,317 iterations either |
| nodeset and ngspice's default transient fallback (10 us, no ramp) | q high, but a1 at 0.46 and 0.58 V, far from settled |
| skew with an operating point from a simulated power-up (optran, 5 us ramp in 20 us) | q high at every corner, resonator bench from about 2 to over 28 minutes |
| idle reset asserted with idle high (0.2 uA pull-up, 0.2 pF) | q high, but each AC took about 15 s instead of 4 s |
| idle reset asserted with idle low (as built) | q high, 21 gmin steps as with the push |

The push therefore did not give one state at every corner. The trim search of the resonator1 bench at ss runs at 27 C and 1.8 V, so its code and every figure of that bench at ss were taken with bit = 0. With the idle reset mirrored for a check (stack on q, so q low), the bench at ss, -40 C, 1.62 V gave exactly the figures of the pushed run (code 3, residual -0.07882%, Q -30.21). With the reset as built it gives code 3, residual -0.1526% and Q -58.18, so the bench's figures depend on which bit the operating point holds (resonator1 bench, ss_n40C_1v62, schematic, 2026-12-20).

The rows with itl1 show why a nodeset cannot work here. Direct Newton does not converge for the modulator even without the comparator, so every operating point goes through dynamic gmin stepping. That method restarts from 0 V and applies the nodeset only until its first converged step, which is taken with 1 mS from every node to ground (ngspice, cktop.c). The latch cannot keep a state against that load, and from there the symmetric circuit follows its symmetric solution down to the balance point. `.ic` is used only for the operating point of a transient, so it does not help `op`, `ac` or `noise` either.

The first idle reset had idle at vdd in the static state, held there by a weak pull-up. At large gmin that pull-up could not hold idle up (0.2 uA into 1 Mohm is 0.2 V), so the stack was off while the latch gained its regeneration. Dynamic gmin stepping then stalled at a fold near 5.8e-8 S, most likely where the reset came on and had to flip the latch, and fell back to true gmin stepping. Turning the sense around, so that the static state has idle at 0 V, fixed it.

## Open points

With the idle reset the loop bench at tt reads the bit = 1 trip point at 33.11 mV instead of 36.12 mV, and the bit = 0 trip point is unchanged at -36.12 mV (loop bench, tt_027C_1v80, schematic, 2026-12-20). The loop delay is unchanged. The down ramp of that bench starts from the operating point with bit = 1 and never toggles before the trip. On scratch copies of that deck the trip stayed at 36.12 mV without the stack, with the stack present but XMK1's gate tied to vss, with the old comparator started at bit = 1 by `.ic`, and with the reset mirrored onto q. It read 33.11 mV with the stack active in either order (XMK1 or XMK2 next to qb). The cause is not found yet.

At ss, -40 C, 1.62 V, dynamic and true gmin stepping and source stepping all failed for the loaded modulator with bit = 1, and ngspice fell back to its 10 us transient operating point. That happened for the three AC runs of the resonator1 bench at that point and for the operating-point deck of the loop bench at ss. The bits were still at opposite rails, but a 10 us transient may not have settled (see the table above), so the Q of that point (-58.18) and the loop bench's figures at ss are not trusted yet. Dynamic gmin stepping stalled at a fold near 4.5e-7 S there. With the reset mirrored (bit = 0) the same scratch deck reached the operating point by true gmin stepping, as the pushed fixtures did, so holding bit = 0 instead is the next thing to try. Every other operating point of these runs was reached by gmin stepping.

The pushed fixtures did not give one state either. The operating-point deck of the loop bench came up with bit = 0 at tt, ss and ff, so the common modes it measured are the mirror image of the present ones, and the DAC charges of b1 and b2 (0.15 and 0.03 uA cells) and the pulse error move with them.


The trip point still moves from 24.3 mV at ss to 34.9 mV at ff. About half of it is the tap common mode, which follows the mirror gain of the divider supply (channel-length modulation at different drain voltages), and the rest is pair 2's smaller gain at the slow corner. A cascoded divider supply and a check against b2's real common mode from resonator2 come next.

Swapping pair 2's gate parasitics between the taps on every bit toggle moves the taps by about 1%, and they recover with 320 ns. The trip point therefore depends on the recent bit history by about 0.3 mV. The bench sets the starting state with a nodeset so the figures repeat.

The nominal offset is zero by symmetry. One mismatch sample (tt_mm, seed 7) gave -8.6 mV of offset with the direct path still at 31.4 mV. Larger input pairs and regeneration devices would bring it down, but only a few samples have been run so far.
