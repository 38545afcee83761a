# resonator1 layout

resonator1 is drawn by `layout/resonator1.py`, a KLayout Python script that draws every transistor, tap ring and MIM capacitor from the SKY130 drawing layers and writes `build/gds/resonator1.gds` (`make layout`, about 3 s). The GDS is never committed. `make layout-picture` also writes the picture below. The block measures 260 by 381 um, most of it capacitor.

![resonator1 layout](../resonator1_layout.png)

## Floorplan

The capacitors fill the upper 300 um. The two trim ladders share two columns of 16 rows at a 17.48 um pitch, set by the largest a1 unit. Each row of the left column holds one a1 unit and the b1 unit of the same thermometer line, in the order a1 p-side capacitor (top plate a1p, bottom plate x), switch cell, a1 n-side capacitor (a1n, y), then the same for b1. The right column is the mirror image. The b1 integrating array (Cgbp, Cgbn) sits between the two columns and the a1 array (Cgap, Cgan, Ca) to the right of them.

The top plates are joined by 1 um m4 straps over the centre of each capacitor column. Straps of the p-side nets (a1p, b1p) run up to bars above the block and those of the n-side nets (a1n, b1n) down to bars below it. The b1 bars are the inner ones, and each drops to m3 at its left end to pass under the a1 straps. The four state nets then run down the left edge on m3, with a vss line between the a1 pair and the b1 pair to keep them apart. A vss rail on m2 under the capacitor block collects the ladder's tap rings and the grounded array plates.

Each switch cell holds the switch (l = 0.15 um) with the pull-down (0.42/0.5 um) under it, their gates on one poly line, inside a p-tap ring that runs the full height of the column. The bottom plates reach the cell through m3 tabs and via stacks outside the ring. The t lines run on m2 along the bottom of each row, two tracks a row (one for each column), and are labelled at the left edge.

The 42 transistors of the core sit in six rows under the capacitors, four NMOS rows and two PMOS rows, each in its own tap ring (p-tap to vss, n-tap in the row's n-well to vdd). The b1 common-mode sense devices (nfet_01v8_lvt) have a row of their own under one LVTN box. Drain and source contacts go up on m1 to one m2 track a net above the row, and gate pads go down to tracks below it. Nets that leave a row land on m3 lines of a channel on the left.

| Port | Layer | Where |
|---|---|---|
| a1p, a1n, b1p, b1n | m3 | lines along the left edge, labelled at their lower ends |
| vdd, vss, icg, ibg | m3 | channel lines left of the device rows |
| t1 to t31 | m2 | left edge, in the row of unit k |

## Tables of the script

Every size is read from tables at the top of the script, so a change of the schematic is an edit there.

| Table | Contents | Source in netlist/resonator1.spice |
|---|---|---|
| `DEVICES` | type, w, l, number of fingers, drain, gate and source of each MOSFET | one line per MOSFET of `resonator1`; the finger count is the layout's own |
| `ROWS` | supply and finger order of each device row | none |
| `LADDER` | unit k: a1 side, a1 switch width, b1 side, b1 switch width | `side` and `wsw` of `Xua1_k` and `Xub1_k` |
| `SWITCH_L`, `PULLDOWN_W`, `PULLDOWN_L` | switch length and pull-down size | `XMs` and `XMpd` of `resonator1_unit` |
| `FIXED` | top net, bottom net, side and number of units of each integrating capacitor | `XCa`, `XCgap`, `XCgan`, `XCgbp`, `XCgbn` |
| `A1_ARRAY`, `B1_ARRAY` | column order of the two arrays | none |
| `PORTS` | port names | the `.subckt resonator1` line |

A row pattern names each device's fingers (`Mabp*2` takes two), `D` is a dummy finger on the row's supply and `|` breaks the diffusion. Each finger is turned so that it shares its diffusion with its neighbour wherever their nets allow. To add a device, we add its line to `DEVICES` and its fingers to one pattern. The script stops if a device's fingers are not all placed, so a row cannot silently lose part of a device. A ladder unit is one line of `LADDER`, and the rows follow from the number of units. An integrating capacitor is one line of `FIXED` with its columns in one of the array lists. Its unit side is the schematic's side divided by the square root of the number of units, so the drawn area equals the schematic's.

## Matching

| Group | Pattern |
|---|---|
| b1-to-a1 class-AB pair (Mabp, Mabn, 3 um fingers) | replica, A B B A A B B A, replica, dummies at both ends |
| a1 loads (Mlap, Mlan, 4.2 um fingers) | load diode, A B B A A B B A, load diode, dummies |
| b1 loads (Mlbp, Mlbn, 3.375 um fingers) | load diode, A B B A, load diode, dummies |
| a1-to-b1 pair (Mbap, Mban, 0.83 um fingers) | A B B A on one diffusion sharing the sources, dummies at both ends, replicas beside |
| common-mode sense pairs | A B B A for each of the four pairs |
| injection mirrors (Minja and Mcma, Minjb and Mcmb) | I I M I I with dummies |
| ibg mirror | Mibg and Mbsink on both sides of the row's centre, Mtap and Mtan in the middle, Mfixa spread over the row, dummies |

The dummies have gate, source and drain on the row's supply, and LVS drops them.

The thermometer code fills the ladder slots from the middle of the two columns outward, alternating columns (unit 1 left of centre, unit 2 right, and so on), so the switched capacitance stays centred at every code. The units grow by 0.95% in side (1.9% in area) from one code to the next, exactly as the table gives them. Every unit has its p-side and n-side capacitor in the same row on either side of its switch, so the two halves see the same gradient. The integrating arrays are symmetric about their centres (Cgap, Cgan, Ca, Ca, Cgan, Cgap and Cgbp, Cgbn, Cgbn, Cgbp), so Cgap and Cgan share one centroid. Each array unit has its own plate, and the plates join along the columns' left edges, away from the straps.

## Layout fault

`tests/faults/ladder_gate_open.patch` leaves out the via from each switch cell's gate metal to its t track. The drawing stays DRC clean, but every switch and pull-down gate floats. `signoff run signoff/resonator1.toml` rebuilds the GDS with `make layout` in a patched copy, and the lvs check catches it (238 nets in the layout against 176 in the schematic, every t port short of four gates).

## Results

`signoff run signoff/resonator1.toml` (2026-12-22, on the netlists and layout tables of this release; DRC, LVS, extraction, the layout fault and the Q row in one run) passed every check. The rest of the modulator is the bench's fixture and stays schematic.

| Check | Result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS, Magic and netgen | match |
| Extracted wiring | 2806 fF in all, area 98959 um2 |
| Layout fault (ladder_gate_open) | caught by lvs |

| Net | Wiring (fF) | To vss | Largest other |
|---|---|---|---|
| a1p | 412 | 215 | a1n 71 |
| a1n | 397 | 215 | a1p 71 |
| b1p | 287 | 180 | b1n 31 |
| b1n | 246 | 149 | b1p 31 |

Q and trim code of the extracted block from the same run (resonator1 bench, code chosen at 27 C and 1.8 V, figures at the corner's own temperature and supply):

| Corner | Code | Q, bit held | Q, states centred | Centre error (%) |
|---|---|---|---|---|
| tt, 27 C, 1.8 V | 17 | +97.2 | +100.1 | 1.04 |
| ss, -40 C, 1.62 V, res and cap high | 6 | +136.1 | +177.2 | 11.36 |
| ff, 85 C, 1.98 V, res and cap low | 30 | +62.3 | +62.7 | 4.52 |

The Q row (at least 25) is met at every corner. The Q rows at the supply and temperature ends and the centre errors belong to the modulator's configuration (resonator notes). signoff/midnotch.toml gives resonator1 its layout, so every bench there simulates this extracted netlist. The top level keeps 50 fF on each a1 net and 10 fF on each b1 net for the wiring between the blocks.

## Failures met

**Cuts off the grid.** Cut arrays centred on an odd half-grid point were snapped corner by corner, so some cuts came out 0.165 or 0.175 um wide and 0.165 um apart. KLayout and Magic reported licon and mcon spacing in the 0.875 um rows and 264 via3 cuts of the wrong size in the arrays. The script now puts each array's origin on the 5 nm grid and keeps every size exact.

**Enclosures.** The via stacks at the ladder plates had 0.055 um of m1 around via1 on every side, short of the 0.085 um needed on one pair (124 errors), the tap rings' end licons had no li overlap along the ring, and the channel lines stopped 0.3 um past their last via. The stack pads, ring licons and line ends were enlarged.

**Straps counted as wiring.** With 6 um top-plate straps, Magic extracted 280 fF from a1p to the ladder's bottom plates and 164 fF from a1p to a1n, because it counts m4 over m3 inside the MIM as wiring as well. With 2 um straps a1p fell from 838 fF to 492 fF, and with 1 um straps and the unit plates below to 410 fF.

**a1 next to b1.** The first channel put the a1p and b1p lines side by side for 340 um, which gave 34 fF from a1p to b1p. A vss line now runs between the a1 lines and the b1 lines, and the four cross couplings are 1 to 5.5 fF.

**Plates under the straps.** One plate under each whole array put the b1 straps over vss m3 between the units. Unit plates joined at the column edges, together with the 1 um straps, cut b1p from 315 fF to 279 fF.

**Q flips and the ladder runs out.** Extracted, resonator1 trims 8 codes lower at tt than its schematic, its Q turns negative, and at ss its centre falls below the ladder's reach. Two things move it. The b1 wiring (0.24 to 0.28 pF a side, against 2.26 pF at code 0) lowers the centre, and the drawn fingers are narrower than the schematic's single wide devices, which the models give other parameters (two 0.83 um fingers of Mbap carry 5.5% less current than one 1.66 um finger at 0.8 V on the gate and 0.4 V on the drain, `bench/dev/res1_finger_width.sp` at tt). `bench/dev/res1_fingers.py` (tt, 27 C, 1.8 V, codes 7 and 15, hsa mode as in the sign-off runs) separates the causes. The split rows are the schematic with one group of devices drawn as separate instances of the layout's finger width.

| Netlist | Centre, code 7 (MHz) | Q, code 7 | Centre, code 15 (MHz) | Q, code 15 |
|---|---|---|---|---|
| schematic | 2.911 | -284.2 | 2.498 | +275.1 |
| schematic, a1-to-b1 pair in 0.83 um fingers | 2.883 | -106.8 | 2.475 | -130.8 |
| schematic, common-mode sense and injection devices split | 2.813 | +81.5 | 2.412 | +76.0 |
| schematic, a1 and b1 loads split | 2.910 | -282.2 | 2.498 | +284.9 |
| schematic, class-AB pair, mirrors and cascodes split | 2.883 | -75.1 | 2.476 | -82.7 |
| extracted without its wiring capacitors | 2.728 | -57.5 | 2.349 | -62.5 |
| extracted | 2.511 | -87.7 | 2.190 | -78.4 |

The schematic's own Q changes sign between codes 7 and 15, so its net phase at the centre (1/Q) is within about 0.4% of zero, while three of the four groups move 1/Q by 1.0% to 1.6%. The common-mode devices also lower the centre by 3.4%. None of this can be taken out in the layout, since a matched pair needs at least two fingers each. The schematic needs its devices sized as the fingers that are drawn (a row of `DEVICES` gives them), room for about 0.3 pF of wiring on each state node in its ladder range, and a phase budget that holds Q positive against both.

The fix was to size b1's fixed capacitors for the drawn block. Cgbp and Cgbn went from 1.22 to 0.55 pF (0.66 pF since the class-AB stage went to l = 5, and 0.89 pF since b1's scaling grew 1.2 times; resonator notes), the difference being the b1 wiring and the lower gm of the drawn fingers, so the extracted block trimmed at codes 6, 16 and 29 at ss, tt and ff (6, 17 and 30 with the present class-AB stage). The tt code is the one the loop was designed at, so a1 carries the capacitance that dac1's coefficient assumes, and the loop was retuned for the new b1 (dac2 0.178 to 0.158 uA, dac3 2.75 to 2.625 uA, dac4 0.0435 to 0.0416 uA, direct path 7.1 to 7.0 kohm, design/retune_loop.py on a loop bench run at tt with the extracted block, which read a pulse error of 0.75% before the retune). A one-finger device of the schematic and the same width drawn as fingers differ in the models (a scratch check in the resonator notes, Supply sensitivity of resonator1), so the schematic now carries the layout's finger counts, and it trims four codes higher than the drawn block (21 against 17 at tt, resonator1 bench of signoff/resonator1.toml with `--schematic`, 2026-12-21), the share of the drawn wiring.

