# Droop at ff_hot

## Seen
blk_sample_hold at ff_hot showed held rising by 0.34 mV (env below held) and 0.39 mV (env above held) over 410 ns. Every compare left about +0.04 mV, and held crept up between compares.

## Cause
Two effects were found. The comparator's input switches closed while cs was still high, so the gate charge spilled onto held and lifted it by 20 mV for about a nanosecond, where the hold switch leaks when hot. The 10 um PMOS of the transmission gate and its 5 um dummy also leaked from their n-well into held.

## Fix
The switches now close after a slow inverter, once the reset is done, and the PMOS and its dummy are 2 um and 1 um. The NMOS switch is 30 um so that it settles 3 pF in one 20 ns window at ss_cold with env up to 0.50 V (see calibration-env-range.md), and its dummy is trimmed to 14 um to null the pedestal. Pedestal plus droop at ff_hot is now 0.31 mV. It is 0.11 mV at tt and 0.39 mV at ss_cold, where most of it is the tracking error after a 30 mV step at 0.47 V.
