# Revised first stage

The first stage is gm_input, resonator1 and dac1. The first circuit read 340 nV/rtHz at the input, almost all of it from devices on a1 and b1 that carry no signal and from the low admittance of b1. This note is the plan that the redesign follows. It was written before the circuit and reviewed against the specification (see the design review table, rows F1 onwards).

## Scale

| Quantity | Value | Why |
|---|---|---|
| I_dac1 | 75 uA, 15 units of the 5 uA Vbg/R current | noise power of the first stage falls as 1/I_dac1 |
| Gm_in | 135 uS (0.9003 I_dac1 / 0.5 V) | full scale of 0.5 V peak differential at f0 |
| state scale | 0.2 V per loop unit | about 0.55 V peak on the 320-clock -6 dBFS run, 0.7 V on a long -4 dBFS run |
| Ca | 33.8 pF per side (I_dac1 T / (1.110 x 0.2 V), dac1 coefficient at 1.8 ns) | dac1 charge per clock against the state scale |
| Cb | about Ca | b1's share of the noise is Ca/Cb of the b1-to-a1 stage's |
| g_ba, g_ab | about 530 uS each (w0 Ca and w0 Cb) | equal swings on a1 and b1 |

With gamma = 2/3 the two stages of resonator1 give (8kT gamma g (1 + Ca/Cb))^0.5 / Gm_in = 36 nV/rtHz at 27 C, the floor of this plan.

## Blocks

**resonator1.** Both stages are complementary pseudo-differential transconductors. The NMOS gate sits on the state node. The PMOS gate takes the same state through a MIM coupling capacitor, with its DC level set through a res_high_po of a few megohms from a replica bias, so that the PMOS current follows the bias current law and not the supply. Both devices carry signal, so g = gmn + gmp and no current source loads a1 or b1. With square-law devices of equal K at equal idle the single-ended current is linear while both stay on, so each device idles near 40 uA at about 0.3 V of overdrive (linear to 0.3 V a side). The common modes of a1 and b1 differ (a1 near 1.0 V, b1 near 0.8 V, to be fixed by the headroom operating point). Each common-mode loop senses through a res_high_po divider and moves the DC level of the PMOS gates, and crosses over below f0/5. Channel length is chosen for a gm/gds that keeps the loss above the devices' excess lag, so Q is near 100 with its sign positive; if the devices' own gds is too high, a res_high_po across each capacitor or a local cascode sets it. The ladders keep their geometric thermometer form, resized for the new Ca and Cb and for the process span measured at ss and ff.

**gm_input.** A source-degenerated pair with one tail at the midpoint of its degeneration, so the tail noise is common mode, and its drains on a1 with no fold sources. The pair type and the input common mode are chosen from the headroom operating point at ss, -40 C, 1.62 V. An NMOS pair needs an input near 1.1 V and a1 near 1.0 V. A pfet_01v8_lvt pair at an input near 0.3 V sources its tail current into a1, where it carries dac1's sink and the NMOS halves, and lets a1 sit lower. The tail is sized for HD3 under -60 dBc at -4 dBFS (about 160 uA).

**dac1.** One sink of 75 uA with at least 0.35 V of res_high_po degeneration, steered by an NMOS switch pair between a1p and a1n. Its common-mode current comes from a1's signal-carrying pull-ups (or from gm_input's tail, for a PMOS input pair). The sink gate is filtered below 100 kHz.

**Bias lines.** Every bias line into resonator1, gm_input and dac1 is filtered below 100 kHz at the receiving block, so the bias block adds under 5 nV.

## Budgets at typical, 27 C

| Source | nV/rtHz (est.) |
|---|---|
| b1-to-a1 stage | 26 |
| b1 node (a1-to-b1 stage) | 26 |
| gm_input, degeneration and pair | 22 |
| dac1 | 20 |
| resonator2, dac2 to dac4 | 8 |
| bias | 5 |
| 500 ohm source resistors | 4 |
| total | 48 |

| Supply current | uA (est.) |
|---|---|
| resonator1, both stages class-AB | 170 |
| gm_input | 160 |
| dac1 | 75 |
| resonator2 | 40 |
| comparator | 15 |
| dac2 to dac4 | 5 |
| bias | 25 |
| total | 490 (0.88 mW at 1.8 V) |

The worst corner for noise is ss at 85 C, about 1.18 times typical (56 nV against 60). Noise and power are both within about 10% of their limits, so every step is checked against the per-device noise table (`make noise-table`) and the supply current of the tone run.

## Status

The plan above did not survive its review. Rows F1 to F9 of the design review table show, each with a failing case, that the complementary stages latch in common mode, that the kit's `.noise` gives the NMOS devices a gamma near 2.2 (so the budget reads about 78 nV at typical and 60 nV at the worst corner would take about 1.38 mW), that gm_input has no operating point with one tail at the midpoint of its degeneration, and that Q of 80 is out of reach by channel length alone. The first stage in the netlists is therefore still the first circuit's, whose per-device noise table is in the noise notes (340.5 nV/rtHz at typical, `make noise-table`, schematic, 2026-12-20).
