# midnotch

midnotch is a fourth-order continuous-time bandpass sigma-delta modulator for SKY130. It samples at 10 MHz, notches its quantisation noise at fs/4 = 2.5 MHz and hands a 1-bit stream to logic that mixes it to baseband I and Q, so the IF strip needs no analogue quadrature path. Full scale is 0.5 V peak differential, and it runs from 1.62 to 1.98 V over -40 to 85 C.

## Block diagram

```
            +-----------+  a1   +--------------------+  a1  +---------------------------+  b2   +-------------------+
 vinp/vinn -| gm_input  |------>| resonator1  a1<->b1 |----->| resonator2  gc, a2<->b2   |------>| comparator pair 1 |
 (500 ohm)  +-----------+   ^   +--------------------+   ^  +---------------------------+   ^   |  StrongARM, SR,   |-- dout
                            |          ^ b1              |          ^ b2                   |   |  retiming latch   |
                          dac1        dac2             dac3        dac4          direct path   | pair 2 <- divider |
                            |          |                 |          |            (+/-Vd by bit) +-------------------+
                            +----------+-----bit (changes after the falling edge of clk)--------+
 bias: constant-gm core on res_high_po with start-up, and a band-gap current Vbg/R, feeding every block
```

The loop is designed by impulse invariance. One NRZ bit pulse, retimed half a clock after its decision, must reach the comparator as the sampled sequence -h(n) of the target filter H(z) = -(2z^-2 + z^-4)/(1 + z^-2)^2, so that the noise transfer is (1 + z^-2)^2. `design/loop_solver.py` sets the four DAC currents and the direct path from the measured loop delay.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vinp, vinn | input | 0.5 V peak differential full scale, common mode 1.35 V |
| clk | input | 10 MHz, 50% duty; the comparator decides on the rising edge. Held low for more than about 0.4 us, it resets the bit to 1 |
| trim1_0..4, trim2_0..4 | input | 5-bit trim codes of resonator1 and resonator2 (bit 0 first), static CMOS levels |
| dout | output | the bit, retimed on the falling edge of clk |

## Results

The figures below come from the transistor schematics, with resonator1 simulated from its extracted layout in every bench of `signoff/midnotch.toml`. They are from the release run, a whole `signoff run signoff/midnotch.toml` of this release's netlists (2026-12-22), and `signoff run signoff/resonator1.toml` for the drawn block. Noise is an ngspice `.noise` estimate with the loop open.

| Row | Limit | Typical (tt, 27 C, 1.8 V) | Worst corner | Status |
|---|---|---|---|---|
| tone_typical, -6 dBFS tone error | 1.0 dB max | 0.246 dB | | met |
| tone_corners | 1.0 dB max | 0.246 dB | 0.809 dB (ss, -40 C, 1.62 V) | met |
| swing_typical, largest state | 0.6 V max | 0.432 V | | met |
| swing_corners | 0.6 V max | 0.432 V | 0.501 V (ss, -40 C, 1.62 V) | met |
| tone_hot_low_supply (own row), 85 C, 1.62 V, 27 C codes, tone starting at 0, 90, 180 and 270 deg | 1.0 dB max | | 0.324 dB (ss, 270 deg), tt 0.169 dB, ff 0.229 dB | met |
| swing_hot_low_supply (own row), same runs | 0.6 V max | | 0.504 V (ff, 90 deg), tt 0.477 V, ss 0.449 V | met |
| power | 1.0 mW max | 0.909 mW | | met |
| noise, input-referred at 2.5 MHz | 60 nV/rtHz max | 314.0 (27 C), 340.2 (85 C) | 478.4 (ss, -40 C run) | pending |
| pulse_response, coefficients with each resonator at fs/4 and no loss | 1.0% max | 0.405% | typical only | met |
| pulse_response_mismatch (own row), coefficients with each resonator at fs/4 and no loss | 1.0% max, 8 seeds | 0.207 to 0.665% | 0.665% (sample 8) | met |
| trim_resonator1, centre over T and V | 1.5% max | 1.04% at 27 C, 1.8 V | 11.36% (ss, -40 C, 1.62 V) | pending |
| trim_resonator2 | 1.5% max | 1.10% at 27 C, 1.8 V | 15.57% (ff, 85 C, 1.62 V) | pending |
| q_resonator1, signed, extracted | 25 min | +97.2 (code 17) | +62.3 (ff, code 30) | met |
| q_resonator1_ends (own row), bit held, at -40 and 85 C, 1.62 and 1.98 V | 25 min | | +29.5 (ff, 85 C, 1.62 V) | met |
| q_resonator1_centred (own row), states centred, same points | 25 min | | +30.6 (ff, 85 C, 1.62 V) | met |
| q_resonator1_mismatch (own row) | positive, 8 seeds | 91.9 to 108.8 | | met |
| q_resonator2, signed | 25 min | +101.7 (code 16) | +77.7 (ff, code 30) | met |
| q_resonator2_ends (own row), bit held, same points | 25 min | | +47.2 (ff, 85 C, 1.62 V) | met |
| q_resonator2_centred (own row), states centred, same points | 25 min | | +56.4 (ss, 85 C, 1.98 V) | met |
| q_resonator2_mismatch (own row) | positive, 8 seeds | 82.7 to 113.7 | | met |
| stability, phase margin | 45 deg min | 54.5 deg | 53.3 deg (ff, resonator1's a1 loop at code 0) | met |
| startup_time, DAC cells included | 20 us max | 7.87 us | 9.51 us (ss, dac1, 10 us ramp) | met |
| startup_state | 0.98 to 1.02 | 0.99994 | 0.99994 | met |
| sndr_peak, sndr_mismatch, msa, agreement, im3 | | | | model not built; sndr_peak is expected to fail at the ss and ff ends until the drift at a held code is mended, since it moves both notches out of the 100 kHz band there |
| logic_bench, logic_reset, flow_* | | | | logic not built |

The tone rows read samples 64 to 319 of the bitstream with a Hann-weighted correlation normalised by the window's sum (`model/demod.py`), with the tone starting at the first clock (at 90 and 270 deg the source holds its start value until then; integration notes, Tone at 85 C and 1.62 V); a plain correlation of the same 256 samples reads a few tenths of a dB differently, in either direction. The pulse-response rows judge the loop solver's five coefficients alone; the trimmed loop's centre and Q are judged by the trim and Q rows.

The two rows at 85 C and 1.62 V run the modulator bench there for each process with the 27 C codes (integration notes, Tone at 85 C and 1.62 V). b1 swings 1/1.2 as far as the plain state scaling would have it, which keeps every state inside 0.6 V at that end (resonator notes, b1's swing at ff, 85 C and 1.62 V). The centre of both resonators still moves at a held code. resonator1 moves 6.1% between 1.62 and 1.98 V at tt and -40 C, because its pseudo-differential pairs turn every millivolt of common-mode error into about 1.2% of current (resonator notes, Supply sensitivity of resonator1). resonator2 moves with the supply for the same reason and also with temperature, most at ff, where its pairs leave saturation at 85 C (resonator notes, Drift of resonator2). Q is judged at the trim rows' supply and temperature ends as well, once with the bit held as the clock leaves it and once with each DAC's held current balanced, where the running loop holds the states on average. resonator1's Q is lowest at ff, 85 C, 1.62 V, where the supply leaves gm_input's fold cascodes and the b1 loads the least room. The six crossed corners of `make crossed` were last run on commit 8a08217, which predates the present circuit; they are recorded in doc/notes/crossed_corners.md and the integration notes, and their rerun is listed in `signoff/pending`.

resonator1 is drawn (doc/notes/layout.md). Its layout is clean in KLayout's and Magic's rules and matches its schematic, which carries the layout's finger counts. b1's fixed capacitors leave room for the drawn wiring, so the extracted block trims at codes 6, 17 and 30 (ss, tt, ff), and the modulator's configuration simulates the extracted netlist.

Why each pending row misses is written in `signoff/pending` and in the block notes under `doc/notes/`. The revised first stage that the noise row needs was planned and reviewed before it was built. The review (rows F1 to F9 of the design review table) showed that the plan cannot meet the noise row within the power row with this kit's NMOS noise, so the first stage is still the first circuit's.

![Bitstream of the typical tone run](doc/tone_typical.png)

## Getting started

Set-up on a fresh machine with the tools below (Debian, as root):

    apt-get update && apt-get install -y make patch rsync
    python3 -m pip install -r requirements.txt

The main job, the -6 dBFS tone through the whole transistor-level modulator at typical (about 15 minutes on an idle core):

    make tone

The tests, which CI runs (pytest, then `signoff run` on every configuration in `signoff/`):

    make check

| Target | What it does |
|---|---|
| `make gmid` | writes the gm/ID tables that the netlists' sizes cite (build/gmid/) |
| `make layout` | draws resonator1 into build/gds/resonator1.gds (never committed); `make layout-picture` also redraws doc/resonator1_layout.png |
| `make noise-table` | runs the loop-open noise deck at tt and at ss with 85 C and writes the per-device table into doc/notes/noise.md |
| `make headroom` | the operating point at ss, -40 C, 1.62 V with 0.3 V held differentially on every state, with every device's Vds - Vdsat |
| `make crossed` | every block's short bench at six crossed corners outside sign-off, written to doc/notes/crossed_corners.md |

`bash .ci/run` is what CI runs. Its whole run on a fresh clone took 6097 s (e72bef6) and 4978 s (34e83a7) on 8 cores, most of it the 15 tone runs of the modulator's rows, against the 30-minute aim. The tone run, the longest pole, could not be halved with ngspice's own controls without moving its figures (integration notes, Tone run time).

## Tools

ngspice 45, Python 3 with numpy, scipy, matplotlib and pytest, GNU make and patch, the SKY130 kit under `$PDK_ROOT` (sky130A, combined device models), KLayout with its Python module (`$PYTHON_EXE`) for the layout script, Magic and Netgen for the drawn block's checks, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is listed, with its reason, in `signoff/pending`, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one block a file, `midnotch.spice` on top |
| layout/ | resonator1's layout script |
| bench/ | sign-off benches (command benches in Python, decks), fixtures, the configurations of the crossed corners and the headroom point, and the blocks' own development decks under `bench/dev/` |
| design/ | gm/ID table generator, loop solver, trim search, loop retuning, noise table, crossed-corner runner and plotting scripts |
| model/ | the shared test tone, the demodulator and the ideal loop |
| signoff/ | the sign-off configurations (the modulator, and resonator1 drawn), the copy of the locked limits, the pending list |
| tests/ | pytest, planted faults in `tests/faults/` |
| doc/ | the design review table, the design notes of every block and the layout picture |
