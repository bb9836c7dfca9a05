# First sample from an arbitrary held level

## Seen
In a scratch copy of blk_comparator with one 38 ns sample window, held started from its operating point (0.96 V at ss_hot) and was still 50 mV away from env when the window closed. At ss_cold with env at 0.40 V, held stayed 10 mV below env after a 60 mV step.

## Cause
The 2 um NMOS switch had 3.5 kohm at ss_cold with env at 0.40 V, and a window of two cycles cannot move 3 pF from an unknown level to within a fraction of a millivolt. Code 4's sample would have carried that error into every later compare.

## Fix
The switch was widened to 10 um (0.7 kohm at that corner), and later to 30 um for env up to 0.50 V (see calibration-env-range.md). peak_search keeps sample high from reset or a band change until the end of code 4's window. held therefore tracks env while the search waits for tone_ready and settles, and the search timing is unchanged.
