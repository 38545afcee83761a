# comparator design notes

The comparator is a StrongARM latch with two input pairs on separate tails. Pair 1 reads b2, pair 2 reads the direct-path voltage from a res_high_po divider fed by a copy of the ibg current. Two transmission gates per side put the divider taps on pair 2 with the sign set by the retimed bit. The StrongARM outputs go through inverters into a NOR SR latch, then into a latch that is transparent while clk is low, then through two slow inverters per side into the output drivers.

Dev benches are bench/dev/cmp_trip.sp (trip points by bisection, delay, metastability) and bench/dev/cmp_tran.sp (supply current, kickback, tap voltages). Both feed ibg from a PMOS mirror whose current follows 1.2 V over a res_high_po resistor, so the divider sees a Vbg/R current at every corner.

## Results

| Figure | tt 27 C 1.8 V | ss -40 C 1.62 V | ff 85 C 1.98 V |
|---|---|---|---|
| Trip point, bit = 1 (mV) | +31.7 | +24.3 | +34.9 |
| Trip point, bit = 0 (mV) | -31.5 | -24.3 | -34.9 |
| Falling clk to bit, bit rising / falling (ns) | 1.41 / 1.43 | 2.12 / 2.10 | 1.08 / 1.11 |
| Rising clk to resolved decision, 100 uV from the trip point (ns) | 1.0 to 1.2 | 1.76 | 0.88 |
| Supply current, idle toggling (uA) | 13.7 | 12.0 | 16.8 |
| Current into ibg (uA) | 5.0 | 4.5 | 5.6 |
| Tap common mode (V) | 0.799 | 0.771 | 0.820 |

With b2 held at 0.8 V through 50 kohm and 0.2 pF per side, the kick on each input is 39 mV peak to peak at tt (7 mV differential) and it has settled to under 1 uV by the next decision. Inputs within 100 uV of the trip point resolve within 1.8 ns of the rising edge at every corner, so the bit is a clean level long before the falling edge.

## Failures met

A NAND SR latch driven straight from the StrongARM outputs made the decision follow the previous one for inputs up to 80 mV. The NAND input capacitance depends on the latch state, and the fast tail left almost no integration gain. Inverters now sit between the StrongARM and a NOR SR latch, and the tails are 1 um long devices that slow the integration.

With a shared tail and nothing on pair 2's gates, the trip point was 7.7 mV instead of 31 mV. The tail step kicks the floating gates down and starves pair 2. The taps now carry 2 pF each and the gate switches are low-resistance, so the gates stay pinned during the decision.

The shared tail also split its current between the pairs exponentially in their common-mode difference, and a 11 mV tap shift moved the direct-path gain by 17%. Each pair now has its own tail. The remaining sensitivity is about -0.12 mV of trip point per mV of tap common mode below b2's, measured at tt with b2 at 0.78, 0.80 and 0.82 V.

At ss, -40 C, 1.62 V the 1 V transmission gates barely conducted at 0.8 V and the trip point fell to 4.9 mV. The gates are now lvt devices.

At the same corner the 1 V pfet diode in the divider supply pulled the nmos copy out of saturation and the divider current was 5% low. The diode and its copy are now lvt pfets and the nmos pair is 4 um long.

## Open points

The trip point still moves from 24.3 mV at ss to 34.9 mV at ff. About half of it is the tap common mode, which follows the mirror gain of the divider supply (channel-length modulation at different drain voltages), and the rest is pair 2's smaller gain at the slow corner. A cascoded divider supply and a check against b2's real common mode from resonator2 come next.

Swapping pair 2's gate parasitics between the taps on every bit toggle moves the taps by about 1%, and they recover with 320 ns. The trip point therefore depends on the recent bit history by about 0.3 mV. The bench sets the starting state with a nodeset so the figures repeat.

The nominal offset is zero by symmetry. One mismatch sample (tt_mm, seed 7) gave -8.6 mV of offset with the direct path still at 31.4 mV. Larger input pairs and regeneration devices would bring it down, but only a few samples have been run so far.
