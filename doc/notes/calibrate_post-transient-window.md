# Calibration gain read in a switching transient

## Seen

In the fresh-clone CI run at b13c812, calibrate_high at tt printed an error_db of 0.737 dB for mismatch sample 2 and 0.646 dB for sample 3. In sample 2 the search ends on code 4, which the search applies for only 10 ns before busy falls, and code 4's settled gain in its own search step gives an error of 0.30 dB.

## Cause

calibrate_post split the run into stretches of constant code while busy is high and kept, for each code, the gain of its last stretch that lasted 1.5 tone windows. The best code applied at the end of the search is such a stretch, so it replaced that code's search-step gain with a gain taken while the bank's gates and drains were still moving.

## Fix

Each code's gain now comes from its search step, the first stretch of that code long enough to settle. Shorter stretches, such as codes that the bits pass through while they switch, are skipped. The calibrated gain (gain_db) is taken in the last window of the run, after busy has fallen, and the script fails if it moves by more than 0.05 dB from the window before or if the code changes after busy falls. tests/test_calibrate_post.py has a short final stretch of the final code and of the best code in both orders. calibrate_high at tt with five mismatch samples (signoff sim, 2026-12-23, schematic blocks) now gives 0 to 0.30 dB, with 0.30 dB at sample 2.
