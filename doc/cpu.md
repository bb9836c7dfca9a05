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

## After the buffer, bias and detector were drawn

The whole `signoff run signoff/uwb_lna.toml` of commit 4ac4580 (2026-12-23, 22:23 to 22:56 UTC, the machine otherwise nearly idle) took 1906 s for the spec check and 64 s for the faults, 1970 s in all. The rf, twotone, detector and comparator benches now print their CPU time too; the others are still wall time. Mismatch sample 1 of both calibrate benches found no operating point in that run (doc/notes/calibrate-operating-point.md), so those two runs stopped after about 10 s and are left out of the sample means.

| Bench | Measure | tt | ss_hot | ss_cold | ff_hot | ff_cold | Mismatch samples at tt | Total | Before |
|---|---|---|---|---|---|---|---|---|---|
| calibrate_high | CPU | 572 | 557 | 747 | 543 | 747 | 4, 619 mean | 5652 | 4374 |
| calibrate_low | CPU | 382 | 335 | 473 | 307 | 500 | 4, 394 mean | 3583 | 2708 |
| blk_detector | CPU | 404 | 434 | 478 | 405 | 440 | | 2160 | 1444 |
| blk_comparator | CPU | 69 | 65 | 70 | 71 | 78 | 16, 70 mean | 1479 | 1851 |
| twotone | CPU | 209 | 139 | 161 | 219 | 222 | | 950 | 633 |
| blk_bias_step | wall | 107 | 107 | 97 | 113 | 111 | | 534 | 171 |
| blk_cosim | wall | 36 | 31 | 42 | 40 | 42 | | 190 | 202 |
| model | wall | 23 | 28 | 24 | 41 | 24 | | 140 | 89 |
| rf_low | CPU | 21 | 24 | 20 | 38 | 18 | | 121 | 99 |
| flow | wall | 88 | | | | | | 88 | 102 |
| rf_high | CPU | 13 | 15 | 13 | 25 | 12 | | 79 | 63 |
| blk_sample_hold | wall | 14 | 14 | 14 | 15 | 17 | | 74 | 80 |
| blk_bias | wall | 1 | 1 | 1 | 2 | 1 | | 7 | |
| logic | wall | 2 | | | | | | 2 | 1 |
| Whole run | | | | | | | | 15059 | 11817 |

The expectation of 12,800 s was 18% low. The calibrate runs grew by 29 to 32% rather than 10%, and blk_detector and blk_bias_step by at least 50% and threefold (their earlier figures are wall times, an upper bound on CPU). Most of the growth is the drawn bias: signoff simulates the extracted MOS devices finger by finger, so its four MOS devices became 50, and every bench that biases from lna_bias carries them. The block configurations of the three drawn blocks took 10, 8 and 28 s of wall time.

Two changes followed to bring CI back under 30 minutes:

- The calibrate, twotone, detector and reference-step benches solve with KLU, none of them runs .noise. Side by side at tt, calibrate_high took 427 s against 487 s with the default solver, blk_detector 355 s against its 404 s in the whole run, with the same figures.
- The detector's settling rows run at tt, ss_hot and ff_cold in CI, where ss_hot settles slowest, and at ss_cold and ff_hot in `make records-detector` (doc/records.md). That removes two runs of about 400 s.

The fresh-clone CI runs after these changes took 1869 s (f49588b), 1853 s (6175c58) and, with the detector's rows placed first among the project's rows, 1820 s (467698f), still 20 s over the 30 minutes; the row ci_time in signoff/pending holds it.
