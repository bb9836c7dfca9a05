# Detector base level short of one VBE plus 0.3 V

## Seen

In an operating-point run of lna_bias at tt, vb_det sat 0.25 V above the diode's VBE instead of 0.30 V.

## Cause

The PMOS mirror that feeds the 3 kohm resistor used 4 um by 1 um devices. At 100 uA their VSG was 1.15 V, so the diode-connected side had about 0.35 V of VDS and the output side about 1 V. Channel-length modulation then gave 83 uA at the output against 97 uA at the input.

## Fix

Both PMOS devices are now 20 um by 2 um (four fingers), with a VSG near 0.85 V. The output carries 87 to 94 uA over the corners, and blk_bias reports vb_det 0.26 to 0.30 V above vb_sink at every corner.
