# Comparator threshold step landing after the reset

## Seen
The designed threshold fell to 2.79 mV at ff_hot and 2.63 mV at the fast_hot_low crossing with env at 0.15 V, against the 3 mV floor, while ff_cold gave 3.99 mV and fast_passives_worst up to 5.09 mV (blk_comparator in the fresh-clone CI run of 7e6320f, and `make crossings` on 2026-12-24). Over every corner, crossing and level the threshold ran from 2.63 to 5.09 mV, a spread of 1.94 to 1. The supply alone (vdd_logic 1.08 to 1.32 V) explains 1.22 to 1 of it.

## Attempts
The first attempt, recorded in signoff/pending, was to raise the threshold MIM. It would lift ff_hot but push fast_passives_worst at 0.50 V past the 7 mV limit of the effective threshold, so it was not made.

The second attempt followed the design review's suggestion. A larger gate MIM with the threshold MIM scaled with it dilutes the pair's gate capacitance. Scratch copies of blk_comparator at fast_hot_low, fast_passives_worst and slow_cold gave:

| Gate MIM | Threshold MIM | fast_hot_low (mV) | fast_passives_worst (mV) | slow_cold (mV) |
|---|---|---|---|---|
| 18.3 um (as built) | 1.75 um | 2.63 to 3.20 | 4.71 to 5.09 | 4.43 to 4.76 |
| 26 um | 2.07 um | 2.27 to 2.93 | 4.25 to 4.68 | 3.88 to 4.22 |
| 36.5 um, 20 um switches | 2.6 um | 2.10 to 2.88 | 3.84 to 4.32 | 3.69 to 3.91 |

The spread stayed near 2 to 1, so the pair's gate capacitance was not the cause.

## Cause
A scratch deck drove both inputs from ideal sources, ramped inp by 0.2 mV a compare, and probed the comparator's internal nodes. Without the threshold MIM the offset was within 0.03 mV of zero at every corner, so the loss came with the step itself. thr_clk rose one inverter after clkb_late, which also released the drain resets. The drains therefore started to integrate about 20 ps before the step arrived. The part of the integration that ran without the step counted against it, and more so where the tail current is highest (hot, low rppd). With the same deck, the threshold at env 0.15 V was 2.78 mV at ff_hot against 3.98 mV at ff_cold.

## Fix
The drain resets now hang on rst, three inverters after thr_clk, so the step is in place before the pair integrates. With the reset one inverter after the step, the ideal-source deck gave 3.98 mV at ff_hot against 4.58 mV at ff_cold. With three, both gave 5.18 mV. The threshold MIM then came down from 1.75 um to 1.5 um (4.6 fF to 3.4 fF) to centre the range.

blk_comparator on the new netlist, 2026-12-24, at the five corners (`signoff sim signoff/uwb_lna.toml blk_comparator`) and at the four crossings (`signoff sim crossings/uwb_lna_crossings.toml blk_comparator`):

| Corner | Threshold at 0.15, 0.25, 0.38, 0.50 V (mV) | Decision (ns) |
|---|---|---|
| tt | 4.09, 4.08, 4.20, 4.07 | 4.6 |
| ss_hot | 4.04, 4.17, 4.15, 4.16 | 6.2 |
| ss_cold | 4.05, 4.00, 4.00, 4.02 | 7.9 |
| ff_hot | 3.83, 3.90, 4.06, 4.20 | 3.4 |
| ff_cold | 3.84, 4.01, 3.92, 3.95 | 3.7 |
| slow_cold | 4.05, 4.00, 4.00, 4.02 | 7.9 |
| fast_hot_low | 3.35, 3.39, 3.48, 3.60 | 3.9 |
| slow_passives_best | 3.65, 3.76, 3.80, 3.80 | 5.4 |
| fast_passives_worst | 4.37, 4.41, 4.59, 4.53 | 4.1 |

The designed threshold runs from 3.35 to 4.59 mV. The sigma of the 16 mismatch samples at env 0.15 V and tt fell from 0.641 mV to 0.541 mV (blk_comparator_spread), and the lowest sample read 3.69 mV. blk_sample_hold gave a hold error of 0.11 mV at tt and 0.36 mV at ff_hot, with a residual kick under 0.01 mV. The effective threshold therefore lies between 3.35 − 1.62 − 0.36 − 0.01 = 1.36 mV and 4.59 + 1.62 + 0.43 + 0.01 = 6.65 mV, taking the 0.15 V spread and the largest hold error of the earlier runs as the worst terms. The rows comparator_threshold_low (at least 3 mV) and comparator_threshold_high (at most 6 mV) now hold the window at the five corners in CI.

## On the drawn block
The drawn comparator read 4.5 to 4.8 mV at the five corners and 3.9 to 5.0 mV at the crossings on its extracted netlist with the 1.5 um threshold MIM, about 0.5 mV above the schematic (doc/notes/cal_comparator-output-coupling.md gives the latch outputs' share). The threshold MIM therefore came down to 1.45 um (3.2 fF). With the drawn comparator, the drawn sample-and-hold and the kit's standard cells all extracted (`signoff sim` of blk_comparator, blk_comparator_spread and blk_sample_hold, 2026-12-24):

| Figure | Value |
|---|---|
| Designed threshold over the five corners, env 0.15 to 0.50 V | 4.05 to 4.53 mV |
| Designed threshold over the four crossings | 3.75 to 4.75 mV |
| Threshold sigma at env 0.15 V, 16 samples at tt | 0.379 mV (3 sigma 1.14 mV) |
| Hold error, worst corner (ff_hot) | 0.42 mV |
| Residual kick on held, blk_sample_hold | under 0.02 mV |
| Effective threshold | 2.18 to 6.32 mV |

The sigma fell from 0.541 mV on the schematic, where each side of the pair is one instance of 20 fingers, to 0.379 mV with the 20 extracted fingers a side. The slowest decision, the first win at ss_cold and slow_cold, now takes 9.2 ns of the 10 ns compare, against 7.9 ns on the schematic.

In the fresh-clone CI run of ebf4e8d the rows comparator_threshold_low and comparator_threshold_high read 4.04 to 4.48 mV over the five corners, and comparator_spread 0.374 mV.
