# bias design notes

The regular pfet_01v8 needs about 1.05 V of gate drive at 0.1 uA/um, and more at ss and -40 C. With it the resistor-biased cascode in the core left the M2 drains at about 0.1 V at 1.62 V. All mirror and cascode PMOS devices are therefore pfet_01v8_lvt, which run near 0.75 V.

The first core start-up used a pull-up with its gate on vng. Once the core ran it still drew 26 to 210 nA at tt and ff, and the longer 20 um device meant to cut that current fails the ss model check (negative Pclm). It was replaced by a latch that draws only leakage after start-up.

That latch powered up cleared, because st starts at 0 V and the inverter then holds the keeper off. The core took about 10 us to start through leakage, and the band-gap had not started 20 us after a 1 us ramp. Two 100 fF capacitors now tie st to vdd and stb to vss, so the latch powers up set on both ramps.

On the 100 us ramp the band-gap then settled at 19 % of its current with va at 0.24 V. Below about 0.45 V both PNPs are off, each branch is R2 alone, and va equals vb at any current, so the amplifier sees no error and its NMOS inputs are cut off as well. The one-shot latch had cleared while vdd was still near 0.75 V. The band-gap start-up is now a current comparator that stays armed. It injects while a copy of the band-gap current is below a copy of the core current (trip near half the nominal value) and costs about 0.11 uA once running.

The reference operating point for the start-up bench converged to a dead band-gap at ss with tt node guesses. The deck now takes its node guesses from the corner deck.

A `.param` override of the res_high_po sheet resistance placed after `.lib` has no effect. The resistor corner decks load the kit's parameter files themselves, with the high or low resistor file in place of the nominal one.

The core's gm R reads 0.86 at every corner against the square-law value of 1.0. M1 runs at gm/ID 10.5, and the four M2 units sit 70 to 110 mV above vss. The split between these causes has not been measured.
