# Detector settling

## What was seen
In blk_detector at tt, env took 18 to 28 ns to settle to 1 mV after a step of the tone, against 10 to 16 ns for the two-cycle settle of the peak search.

## Cause
Two time constants were longer than the 2 ns filter. The rectifier base was biased through 30 kohm behind the 150 fF coupling MIM (4.5 ns), and the preamp of that version shifted its collector level with the tone, so every step of the tone also stepped the rectifier base. The emitter-follower rectifier also has a source resistance of about 450 ohm in the envelope, because it conducts only near the peaks, and this adds to the filter resistor.

## Fix
The rectifier base resistor was cut to 10 kohm (1.5 ns), the preamp now runs at a fixed current from its emitter sink, and the filter resistor was cut from 1 kohm to 785 ohm so that the filter with the rectifier's source resistance settles like a 2.6 ns pole. In blk_detector a 1 dB or 3 dB step settled to 1 mV in 8 to 15 ns over the five corners, with the slowest at ss_hot. The rectifier base is now fed from a divider of 22 kohm (see calibration-env-range.md), a 3.3 ns pole, and a step settles in 12.0 ns at tt and 16.0 ns at ss_hot.

## Second fix

The 3.3 ns pole at the rectifier base and the 785 ohm filter still left env 1.0 to 1.5 mV short of its level at the compare at ss_hot. The divider is now 5.5 and 35 kohm of rppd (4.7 kohm at the base, a 0.7 ns pole with the coupling MIM), and lna_bias feeds vb_det 120 uA so that its level holds with the divider's 27 uA. An rhigh divider of the same value built from four parallel legs cost 3 mV/dB of slope, so the divider is rppd. The filter resistor is 540 ohm. In blk_detector (2026-12-23) a 1 dB step at 8.2 GHz settles to 1 mV in 9.5 ns at tt, 11.9 ns at ss_hot and 10.9 ns at ss_cold, against 12.0, 16.0 and 14.1 ns before. The ripple at 4.4 GHz rises to 0.8 mV at tt, and the slope is 25.2 mV/dB at tt and 21.3 mV/dB at ss_hot.

## Third fix

blk_detector loaded env with a 20 fF stand-in for the comparator's gate. With the real sample-and-hold and the comparator of the always-on tail on env (sample low, input switches closed onto the 1.25 pF gate MIMs), env settled to 1 mV in 12.5 to 15.3 ns at 8.2 GHz and 14.3 to 17.0 ns at 4.4 GHz over tt, ss_hot and ss_cold (2026-12-23), against the 14 ns that the rows detector_settle_high and detector_settle_low allow. The gate MIM adds 1.25 pF to the 2 pF filter. The bench now loads env with both blocks and times the settling at the comparator's gate, where the decision is made, and the filter resistor is 270 ohm. The gate settles within 11.4 ns at 8.2 GHz and 12.1 ns at 4.4 GHz at all five corners (worst at ss_hot). The ripple on env rises to 1.9 mV at 4.4 GHz at ff_cold, and the comparator's input switch and gate MIM filter it again.
In the fresh-clone CI run on 2026-12-23, after the hold switch lost its PMOS and its dummies were retrimmed, the figures are 12.0 ns at 8.2 GHz and 12.7 ns at 4.4 GHz, both at ss_hot.
