# Operating point of the calibrate runs

## Seen

In the whole `signoff run signoff/uwb_lna.toml` of commit 4ac4580 (2026-12-23, 22:23 to 22:56 UTC), with lna_buffer, lna_bias and cal_detector drawn, calibrate_high and calibrate_low found no operating point at mismatch sample 1 at tt. Dynamic gmin stepping, true gmin stepping and source stepping all failed, ngspice reported that the npn's temperature limiting function had received NaN, and the rows cal_high_mismatch and cal_low_mismatch were not measured. Every other corner and sample converged.

## Cause

The start from all nodes at zero is far from the bias loop's solution, in which the reference, the PMOS level shifter and the NMOS beta helper all have to turn on together. Small changes to the netlist decided whether Newton found it: the same sample converged with the bias as a schematic, and with the two shorted dummy npn of the drawn bias taken out of a copy of its extracted netlist, but not with the floating resistor bodies' 1e15 ohm ties lowered to 1e9 ohm.

## Fix

calibrate.inc seeds Newton with a .nodeset of the three loop nodes (iref 0.8 V, vb_sink 0.8 V, the shifter's node 1.2 V), which lie within 0.2 V of the solution at every corner (doc/notes/lna_bias-iref-headroom.md). The solution itself does not depend on the seed. `signoff sim signoff/uwb_lna.toml calibrate_high calibrate_low --corner tt --samples 2` then ran both samples at tt and gave the same gains at tt as the run without the seed (17.632 dB, code 2, high band).
