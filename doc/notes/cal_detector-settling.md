# Detector settling

## What was seen
In blk_detector at tt, env took 18 to 28 ns to settle to 1 mV after a step of the tone, against 10 to 16 ns for the two-cycle settle of the peak search.

## Cause
Two time constants were longer than the 2 ns filter. The rectifier base was biased through 30 kohm behind the 150 fF coupling MIM (4.5 ns), and the preamp of that version shifted its collector level with the tone, so every step of the tone also stepped the rectifier base. The emitter-follower rectifier also has a source resistance of about 450 ohm in the envelope, because it conducts only near the peaks, and this adds to the filter resistor.

## Fix
The rectifier base resistor was cut to 10 kohm (1.5 ns), the preamp now runs at a fixed current from its emitter sink, and the filter resistor was cut from 1 kohm to 785 ohm so that the filter with the rectifier's source resistance settles like a 2.6 ns pole. In blk_detector a 1 dB or 3 dB step settled to 1 mV in 8 to 15 ns over the five corners, with the slowest at ss_hot. The rectifier base is now fed from a divider of 22 kohm (see calibration-env-range.md), a 3.3 ns pole, and a step settles in 12.0 ns at tt and 16.0 ns at ss_hot.
