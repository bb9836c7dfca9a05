# CPU budget of CI

CI runs `signoff run` on every configuration in signoff/, on 8 cores, and aims at 30 minutes. The calibrate runs are most of it, so each step that adds extracted blocks or benches writes its expected CPU here first and compares afterwards.

## Before the buffer, bias and detector were drawn

The table gives the seconds of one run of each bench of `signoff run signoff/uwb_lna.toml`, run whole on commit 6008e63 (lna_cascode and lna_capbank extracted, the other blocks schematic) in a fresh clone on 2026-12-23, 21:10 to 21:38 UTC, with other work sharing the 8 cores. The calibrate runs print their own CPU time (cpu_s). The other benches print none, so their figure is the wall time of the run folder, from its first file to its last, which is an upper bound on their CPU time on a loaded machine.

| Bench | Measure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Mismatch samples at tt | Total |
|---|---|---|---|---|---|---|---|---|
| calibrate_high | CPU | 413 | 406 | 545 | 406 | 542 | 5, 412 mean | 4374 |
| calibrate_low | CPU | 276 | 246 | 344 | 258 | 352 | 5, 246 mean | 2708 |
| blk_comparator | wall | 92 | 86 | 87 | 98 | 103 | 16, 87 mean | 1851 |
| blk_detector | wall | 267 | 285 | 317 | 270 | 305 | | 1444 |
| twotone | wall | 97 | 93 | 149 | 138 | 156 | | 633 |
| blk_cosim | wall | 39 | 37 | 42 | 41 | 43 | | 202 |
| blk_bias_step | wall | 30 | 39 | 33 | 36 | 34 | | 171 |
| flow | wall | 102 | | | | | | 102 |
| rf_low | wall | 28 | 22 | 12 | 24 | 14 | | 99 |
| model | wall | 22 | 19 | 14 | 20 | 15 | | 89 |
| blk_sample_hold | wall | 16 | 18 | 16 | 15 | 16 | | 80 |
| rf_high | wall | 13 | 13 | 10 | 16 | 11 | | 63 |
| logic | wall | 1 | | | | | | 1 |
| Whole run | | | | | | | | 11817 |

The spec check took 1619 s of wall time and the three planted faults 59 s. The last fresh-clone CI run before this step (commit 38643f9) took 1488 s in all.

## Expected after the buffer, bias and detector are drawn

The three blocks add about 300 fF of extracted wiring capacitance on a few dozen nets, against the bank's hundreds of devices, whose extraction added 30 to 50% to the calibrate runs. The expectation is therefore about 10% more for the calibrate runs (about 700 s of CPU over the twenty), 10% more for blk_detector and twotone, about 10 s for blk_bias, which the new rows iref_headroom and bias_startup bring into the run, and under a minute each for the three new block configurations. That is about 12,800 s of CPU and about 1650 s for the whole CI run, under the 30 minutes.
