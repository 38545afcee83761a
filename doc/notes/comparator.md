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

## Mismatch

The loop bench takes the direct path as half the distance between the two trip points, so the comparator's offset drops out of it. What mismatch does to the comparator shows only through the size of the direct path, and that is what the mismatch row of the pulse response sees. Per percent of ratio error the pulse error moves by 0.116% for dac3, 0.035% for the direct path, 0.022% for dac2 and 0.003% for dac4 (from the loop bench's nominal run at tt, holding dac1).

The eight samples of the loop bench at tt before the divider retune below (`signoff sim signoff/midnotch.toml loop --corner tt_027C_1v80 --samples 8`, schematic, 2026-12-20) read as follows. The last two columns recompute the same sample's pulse error with the direct path set to the value the samples' own loop asks for, and with the four DAC currents set to their nominal values.

| Sample | Pulse error (%) | Direct path, measured / wanted (mV) | b2 common mode (V) | Tap difference (mV) | Direct path as wanted (%) | DACs nominal (%) |
|---|---|---|---|---|---|---|
| none | 0.180 | 38.9 / 40.5 | 0.865 | 36.1 | 0.133 | |
| 1 | 0.803 | 30.1 / 40.4 | 0.927 | 35.7 | 0.803 | 0.987 |
| 2 | 1.018 | 30.6 / 43.4 | 0.824 | 34.2 | 0.094 | 1.139 |
| 3 | 0.212 | 43.6 / 45.1 | 0.830 | 37.6 | 0.212 | 0.067 |
| 4 | 0.894 | 38.6 / 43.3 | 0.864 | 36.0 | 0.894 | 0.722 |
| 5 | 0.622 | 40.9 / 47.1 | 0.806 | 36.8 | 0.563 | 0.545 |
| 6 | 0.663 | 46.6 / 55.4 | 0.775 | 37.0 | 0.360 | 0.536 |
| 7 | 0.877 | 33.9 / 42.1 | 0.875 | 35.6 | 0.877 | 0.794 |
| 8 | 0.738 | 32.4 / 39.4 | 0.856 | 36.6 | 0.497 | 0.743 |

Sample 2 is the direct path alone. It reads 29.5% below what its loop wants, and with the direct path as wanted it would read 0.094%. Between samples the measured direct path spreads by 6.3 mV (one sigma, 16%), and the comparator offset ranges from -16 to +13 mV, but the offset does not count.

Samples 1, 4 and 7 do not depend on the direct path at all. Swept from 30 to 47 mV it leaves them at 0.80%, 0.89% and 0.88%, because their largest error sits at a later clock. Those errors come from the resonators. Sample 1 has resonator1's coupling ratio (b1 into a1 over a1 into b1) at 0.67 against 0.85 without mismatch, samples 4 and 7 at 0.72 and 0.74, and gc ranges from 8.2 to 9.8 uS against 9.2. The wanted direct path also follows resonator2's trimmed capacitance: b2 reads 1.06 pF in sample 6 against 1.27 pF without mismatch, so that sample wants 55.4 mV. The DAC mismatch helps as often as it hurts (the last column), so larger DAC arrays would not lower the worst sample, and the DAC sizes are unchanged.

### Where the direct path goes in sample 2

We copied the bench's trip decks of sample 2, cut them at 170 clocks (every trip falls earlier) and took the draws apart with `alter` on each device's `delvto`. The copies must run with signoff's start-up file (`set ngbehavior=hsa`), because without it the same seed gives other draws (sample 2's bit 1 trip then read 47.1 mV instead of 28.1 mV). The direct path at tt, in mV:

| Deck | Bit 0 trip | Bit 1 trip | Direct path |
|---|---|---|---|
| no mismatch, b2 at 0.865 V | -40.6 | 37.1 | 38.9 |
| no mismatch, b2 at 0.824 V | -39.1 | 36.6 | 37.9 |
| no mismatch, b2 at 0.927 V | -36.6 | 35.1 | 35.9 |
| no mismatch, taps 44 mV lower (XRBOT 146.8k) | -32.1 | 29.6 | 30.9 |
| sample 2 (b2 at 0.824 V) | -33.1 | 28.1 | 30.6 |
| sample 2, regeneration devices without mismatch | -35.1 | 22.6 | 28.9 |
| sample 2, input pairs and tails without mismatch | -26.6 | 36.1 | 31.4 |
| sample 2, taps back at their nominal common mode (XRBOT 163k) | -39.1 | 30.1 | 34.6 |

In sample 2 the bias block's ibg_cmp leg gives 4.77 uA instead of 5.02 uA. That takes the tap difference down 5.4% and, through XRBOT, the taps' common mode down 43 mV. The second effect is the larger one, because both tails work in triode during the integration (their nodes sit near 0.17 V half a nanosecond after the rising edge), so each pair's current follows its own gate common mode. Lowering the taps by 44 mV at nominal takes 8 mV off the direct path (0.18 mV per mV), while moving b2 by the same amount moves it by about 1 mV. One percent of ibg_cmp therefore moves the direct path by about 4.7%. Of sample 2's 8.3 mV shortfall against the nominal, about 6 mV comes from ibg_cmp, 1 mV from b2's lower common mode and the rest from the comparator's own devices. Neither the regeneration devices nor the input pairs account for it on their own, so larger devices in the StrongARM would not bring sample 2 back.

Current-source tails would remove the common-mode lever. In sample 6 the same lever happens to raise the direct path towards the 55.4 mV its resonator2 wants, so with the direct path following the tap difference alone that sample would read 1.09% (0.98% with the retuned divider below, both recomputed from its measured loop), against 0.66% now. Sample 2 would gain (0.53%), but the worst sample would not. The tails are therefore unchanged.

### Divider retune

`design/retune_loop.py` on the nominal run asked for the direct path 4.3% up (38.9 to 40.5 mV), dac3 1.1% down and dac4 0.9% up. dac3 cannot move by less than one of its 0.125 uA units (4.5%) and dac4's share of the pulse error is negligible, so only the divider's middle resistor changed, from 7.1k to 7.4k (XRMID 20.59 to 21.52 um). Nothing changed in the top level. The loop bench then read as follows (`signoff sim signoff/midnotch.toml loop --corner tt_027C_1v80 --samples 8`, schematic, 2026-12-20).

| Sample | Pulse error before (%) | Pulse error after (%) | Direct path after, measured / wanted (mV) |
|---|---|---|---|
| none | 0.180 | 0.133 | 40.6 / 40.5 |
| 1 | 0.803 | 0.803 | 31.3 / 40.4 |
| 2 | 1.018 | 0.918 | 31.9 / 43.4 |
| 3 | 0.212 | 0.159 | 45.6 / 45.1 |
| 4 | 0.894 | 0.894 | 40.6 / 43.3 |
| 5 | 0.622 | 0.563 | 42.1 / 47.1 |
| 6 | 0.663 | 0.492 | 49.4 / 55.4 |
| 7 | 0.877 | 0.877 | 35.4 / 42.1 |
| 8 | 0.738 | 0.672 | 33.1 / 39.4 |

Every sample now meets the row's 1.0%, but sample 2, still the worst, keeps little margin. The comparator delay (1.5 ns) and the DAC delay (0.3 ns) did not move. Samples 1, 4 and 7 are the resonators' and stay at 0.80 to 0.89% whatever the comparator does.

At the other corners, without mismatch (`--samples 0`, schematic, 2026-12-20), the loop bench reads:

| Corner | Trip points (mV) | Comparator delay, DAC delay (ns) | Pulse error (%) |
|---|---|---|---|
| tt, 27 C, 1.8 V | -42.1, +39.1 | 1.5, 0.3 | 0.133 |
| ss, -40 C, 1.62 V | -30.6, +30.6 | 2.0, 0.3 | 1.492 |
| ff, 85 C, 1.98 V | -33.6, +33.6 | 1.0, 0.2 | 1.185 |

The pulse error at ss and ff does not depend on the direct path (the same loops with the old divider recompute to the same figures). It comes from the DAC paths against the resonators at those corners (dac4 81% high and dac2 27% low at ss, dac2 74% high at ff), which only the tt row judges. The operating point at ss was reached by true gmin stepping. The tone run at tt with the retuned divider (modulator bench, tt_027C_1v80, schematic, 2026-12-20) read a tone error of 0.147 dB, a largest state of 0.484 V and 0.850 mW, against 0.11 dB, 0.466 V and 0.850 mW before.

### With resonator1 extracted

The divider retune above was made with resonator1's schematic. Once the modulator's configuration simulated the drawn resonator1, the loop retune there asked for the direct path 1.7% down instead, and the divider went to 7.0k (integration notes, Loop retune). The eight samples then read 0.314, 0.480, 0.299, 0.245, 0.544, 0.258, 0.215 and 0.621% against 0.216% without mismatch (loop bench, tt_027C_1v80, `--samples 8`, resonator1 extracted, release netlists, 2026-12-20). The extracted block draws every finger as a device of its own with its own mismatch, where the schematic had one draw for each wide device, and its b1 holds less capacitance, so the samples are not comparable one for one with the table above. The split of the mismatch above was not repeated on this circuit.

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

The direct path of the samples still spreads with ibg_cmp through the taps' common mode (see Mismatch). A tap common mode that does not scale with the bias current, or tails that do not depend on it, would remove most of that spread, but the resonators' share (samples 1, 4 and 7) stays either way.
