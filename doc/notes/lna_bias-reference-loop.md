# Ringing of the reference loop

## Seen

blk_bias_step steps iref from 100 to 110 uA with a 100 ps edge and a MIM at the pin that stands for the reference source's capacitance. With the first bias generator at tt (2026-12-23), vb_sink overshot its own step by 49% with 2 fF at the pin, 62% with 1 pF and 36% with 10 pF, and the pin took 52 ns to settle to 1 mV with 1 pF. The response rang at about 110 MHz with 1 pF and decayed by only about half each half period.

## Cause

The loop through Qref and the NMOS beta helper looks into the iref pin like 590 ohm in series with about 8.4 uH (AC impedance of the pin at tt, scratch deck). The inductance is vb_sink's capacitance (the 5.4 pF MIM and the base capacitance of every sink) over the product of Qref's gm and the follower's gm. Any capacitance at the pin resonates with it, and the 590 ohm damps that resonance only weakly for pin capacitances from a few tenths of a picofarad to several picofarads. An ideal current source with no capacitance hides this.

## Fix

The follower is four times wider (40 um) and runs at 150 uA of pull-down instead of 38 uA, which lowers the inductance, and a 1 kohm rppd in series with a 10 pF MIM from the pin to ground damps what is left. Scratch runs with a 5 pF snubber capacitor or a 2 kohm snubber resistor left 10 to 18% of overshoot. blk_bias_step at all five corners (2026-12-23) gives a vb_sink overshoot of at most 6.9% (ff_cold, 10 pF at the pin) and pin settling within 13.3 ns, and the project row bias_loop holds the overshoot at every corner. The pin now sits at 1.23 V at tt and 1.39 V at ss_cold. The snubber slows the start-up, because iref must charge 10 pF to about 1.2 V, which takes about 120 ns at 100 uA (an estimate; no bench times it). blk_detector, which ramped iref in 2 ns and measured from 50 ns, therefore starts from the operating point now. blk_bias still ramps the supplies and iref over 250 ns and reads the levels at 1 us.
