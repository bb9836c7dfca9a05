# Detector loading of the tank

## What was seen
In blk_detector at tt, with an 80 ohm source of 70 mV at 8.2 GHz, the tank node swung only 66.6 mV. The detector was loading the tank with about 1.6 kohm in parallel, which would cut R_T by 5% and the gain by 0.4 dB.

## Cause
The preamp base was biased through a 1.07 kohm rppd from its decoupled bias node. Seen through the 55 fF tap, that resistor appears at the tank as a low parallel resistance.

## Fix
The base resistor is now a 10 kohm rhigh. blk_detector prints the tank load as tank_load_ff and tank_load_kohm, which at tt are 18 fF and 3.6 kohm (2% of R_T).
