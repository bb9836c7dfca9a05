# Detector bench without an operating point at a crossing

## Seen
After lna_bias was redrawn with 14 MOS fingers, `make crossings` (2026-12-24, 05:03 UTC, commit 7e6320f) stopped in blk_detector at the slow_passives_best crossing. Dynamic and true gmin stepping failed on the first operating point, with a singular matrix at the base of the reference npn, so no figure of that run was measured. The other three crossings and the five locked corners converged. The same deck with the earlier lna_bias of 46 fingers converged at that crossing.

## Cause
It is the start that doc/notes/calibrate-operating-point.md describes. From all nodes at zero, the reference, the PMOS level shifter and the NMOS beta helper must turn on together, and small changes to the bias netlist decide whether Newton finds that solution. blk_bias, which ramps the supplies and the reference, starts at this crossing (iref pin 0.80 V below vcc, start-up within its row), so the circuit itself starts.

## Fix
benches/blocks/detector.sp seeds Newton with the .nodeset of the calibrate runs (iref 0.8 V, vb_sink 0.8 V, the shifter's node 1.2 V). blk_detector then converged at slow_passives_best, and at tt it printed the same settling, slope and env as the CI run of 7e6320f to the last digit.
