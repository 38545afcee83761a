# bias design notes

The regular pfet_01v8 needs about 1.05 V of gate drive at 0.1 uA/um, and more at ss and -40 C. With it the resistor-biased cascode in the core left the M2 drains at about 0.1 V at 1.62 V. All mirror and cascode PMOS devices are therefore pfet_01v8_lvt, which run near 0.75 V.

The first core start-up used a pull-up with its gate on vng. Once the core ran it still drew 26 to 210 nA at tt and ff, and the longer 20 um device meant to cut that current fails the ss model check (negative Pclm). It was replaced by a latch that draws only leakage after start-up.

That latch powered up cleared, because st starts at 0 V and the inverter then holds the keeper off. The core took about 10 us to start through leakage, and the band-gap had not started 20 us after a 1 us ramp. Two 100 fF capacitors now tie st to vdd and stb to vss, so the latch powers up set on both ramps.

On the 100 us ramp the band-gap then settled at 19 % of its current with va at 0.24 V. Below about 0.45 V both PNPs are off, each branch is R2 alone, and va equals vb at any current, so the amplifier sees no error and its NMOS inputs are cut off as well. The one-shot latch had cleared while vdd was still near 0.75 V. The band-gap start-up is now a current comparator that stays armed. It injects while a copy of the band-gap current is below a copy of the core current (trip near half the nominal value) and costs about 0.11 uA once running.

The reference operating point for the start-up bench converged to a dead band-gap at ss with tt node guesses. The deck now takes its node guesses from the corner deck. Those guesses were straight lines in the supply through the three sign-off corners, and at the crossed corner ff, -40 C, 1.98 V with high resistors they pointed at the hot state. The reference then landed on the dead band-gap (ibg 2.20 uA, Vbg 0.59 V), no ratio could be read, and ss, -40 C, 1.98 V did the same (Vbg near 0 V). The deck now holds three copies of the reference with the hand values of the cold, room and hot corners as guesses, and takes the first copy that passes the hand check. At tt the hot copy still lands on the dead state and is passed over, and at ff, -40 C, 1.98 V only the cold copy finds the running one (startup bench, schematic, 2026-12-20).

A `.param` override of the res_high_po sheet resistance placed after `.lib` has no effect. The resistor corner decks load the kit's parameter files themselves, with the high or low resistor file in place of the nominal one.

The core's gm R reads 0.86 at every corner against the square-law value of 1.0. M1 runs at gm/ID 10.5, and the four M2 units sit 70 to 110 mV above vss. The split between these causes has not been measured.

## Supply sensitivity of the core current

The resonator centre moved -2.40% and +2.16% from 1.8 V to 1.62 and 1.98 V (resonator1 at code 15, tt, 27 C, loaded modulator, scratch decks of 2026-12-20). Holding the bias block on its own 1.8 V supply left -1.56% and +1.40%, and holding everything but resonator1 at 1.8 V left -1.08% and +1.0%. So about a third of the movement came from the bias block and most of the rest from resonator1 itself.

In the bias block the constant-gm current carried it. icg rose 2.25% from 1.62 to 1.98 V at tt (2.0 to 2.9% over the corners) while ibg moved 0.05%. The M2 drains sat on vpc, which follows vdd, so their drain-source voltage went from 0.47 to 0.82 V while M1's stayed at its gate voltage. The kit's nfet_01v8 gains 2.0% of current over that step at l = 4 um and still 1.3% at l = 16 um, so longer devices alone did not help (icg span 1.8% with all five at l = 16 um). A cascode on the M2 side with its gate on vng (nfet_01v8_lvt, 20/1 um) holds the M2 drains and cuts the span to 0.32% at tt and 0.38 to 0.65% over tt, ss and ff at -40 and 85 C. The rest is the PMOS cascodes' drain voltage difference. RS went from 98 to 95.2 um to put icg back at 5.07 uA at tt. A native cascode (nfet_03v3_nvt) gave the M2 drains 0.46 V but left itself in triode at 1.62 V (span 0.74%). The cascode leaves M2 at 0.15 to 0.18 V, so icg now falls 0.8% more from 27 to -40 C than before (ratio 0.801 against 0.808 at tt).

Inside resonator1 the common modes carry it. With the bias block held, raising resonator1's own supply from 1.62 to 1.98 V lifts the a1 common mode by 8 mV and b1's by 5 mV, and the a1-to-b1 pair, whose current follows its gate at gm/ID 7.8, gains 6.5% of current (Mab 3.7%). Over that step the a1 loads source about 0.7 uA more a side through their 2 uS output conductance, and the a1 common-mode loop corrects that with only about 94 uS a side (pair at 1.25 uA into a diode, times four in Minja, times two in the loads), which leaves the 8 mV. Loads at l = 4 um instead of 2 um moved the centre span from -1.07%/+1.02% to -0.96%/+0.86% only (scratch decks, code 15, tt, 2026-12-20), so the remedy must be a stronger a1 common-mode loop or cascoded loads. That is a resonator1 change still to be made.

With the cascode the loop bench reads a pulse error of 0.376% at tt (0.375% before), the stability bench 62 to 87 degrees at tt with the band-gap loop at 87 degrees, and the start-up bench a core current of 5.069 uA settling by 7.9 us (5.068 uA and 7.9 us before), all schematic runs of 2026-12-20.
