# CPU budget of CI

CI runs `.ci/run` in a fresh clone on 8 cores. Its budget is CPU time: at most 12,000 s of user plus system time for everything that it runs, which leaves the 8 cores about 20% for runs that end alone inside the 30 minutes that CI aims at. Wall time on a shared machine moves by about 15%, so it does not steer the design. Each step that adds extracted blocks or benches writes its expected CPU here first and compares it with the next fresh-clone run.

## Measuring

.ci/run prints the CPU of each of its steps (the package install, the build, `make test` and each `signoff run`) and, at its end, its wall time and its whole CPU time, both read from the kernel's count for its finished children. Every ngspice bench prints cpu_s, the CPU time of its own ngspice process (benches/cpu_time.sh), and the model, logic and flow benches print the CPU of their own process and the tools that it ran. `make cpu-table CPU_RUN=FOLDER CPU_BEFORE=FOLDER` tabulates every run of a signoff output folder by bench and corner (benches/cpu_table.py), with an earlier run's totals in a last column. The difference between a configuration's CPU in .ci/run and its benches' sum is extraction, DRC and LVS, the post scripts and signoff itself.

## The calibration blocks drawn

The fresh-clone run of .ci/run on commit ebf4e8d (2026-12-24, 07:53 to 08:16 UTC, alone on the machine, HOME unset) drew cal_sample_hold and cal_comparator and simulated them, and the kit's standard cells of the pin buffers, from their extracted layouts in every bench. Every configuration ended in SIGNOFF PASS, and uwb_lna met 41 of 41 rows and caught 3 of 3 planted faults. Before is the run of 7e6320f above.

| Step of .ci/run | CPU before | CPU after |
|---|---|---|
| Package install, build and `make test` | 38 | 42 |
| Configurations of the drawn blocks (seven after, five before) | 178 | 276 |
| uwb_lna configuration | 8,524 | 9,501 |
| Whole run, CPU | 8,740 | 9,820 |
| Whole run, wall time | 1230 | 1383 |

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | Samples | Total | Before |
|---|---|---|---|---|---|---|---|---|
| calibrate_high | 352 | 337 | 511 | 328 | 479 | 5, 385 mean | 3934 | 3580 |
| calibrate_low | 205 | 191 | 306 | 214 | 321 | 5, 205 mean | 2261 | 2067 |
| blk_detector | 116 | 119 | 136 | 108 | 121 |  | 600 | 441 |
| twotone | 134 | 84 | 95 | 124 | 143 |  | 580 | 646 |
| blk_comparator | 106 | 96 | 105 | 100 | 111 |  | 518 | 322 |
| blk_comparator_spread |  |  |  |  |  | 16, 26 mean | 415 | 272 |
| blk_bias_step | 45 | 46 | 46 | 48 | 52 |  | 236 | 280 |
| blk_cosim | 47 | 40 | 44 | 42 | 46 |  | 220 | 168 |
| model | 16 | 26 | 45 | 28 | 19 |  | 133 | 143 |
| blk_sample_hold | 22 | 21 | 21 | 21 | 23 |  | 107 | 77 |
| rf_low | 18 | 19 | 19 | 29 | 21 |  | 106 | 109 |
| flow | 89 |  |  |  |  |  | 89 | 96 |
| rf_high | 10 | 10 | 10 | 20 | 16 |  | 66 | 65 |
| blk_bias | 1 | 1 | 1 | 1 | 1 |  | 5 | 4 |
| logic | 1 |  |  |  |  |  | 1 | 2 |
| coupling | 0 | 0 | 0 | 0 | 0 |  | 0 | not run |
| All benches |  |  |  |  |  |  | 9270 | 8273 |

faults: model 125 s, rf_high 62 s, logic 1 s, 188 s in all

A second fresh-clone run, of commit 81be6b8 (09:18 to 09:45 UTC), which changes only a test and an unused name in benches/coupling.py beside the documents, was also green and gave the same values.csv as ebf4e8d, row for row. It took 11,497 s of CPU and 1612 s of wall time. Every bench took 12 to 35% more CPU than in the run of ebf4e8d, blk_bias_step (236 against 318 s) and twotone (580 against 671 s) as much as the calibrate benches, although no circuit they hold had changed. So the same work can cost about 17% more CPU from one run to the next on this machine, and the run of 81be6b8 left only 503 s of the budget.

A third fresh-clone run, of commit 2136f27 (2026-12-24, 14:42 to 15:09 UTC, HOME unset), changes only documents after 81be6b8. It was green, with 3 of 3 planted faults caught, and took 11,231 s of CPU (10,865 s in the uwb_lna configuration, 10,555 s in its benches) and 1600 s of wall time, 769 s under the budget. Other work shared the machine during part of this run: a layout run of lna_capbank with its DRC and LVS, and two single-corner `signoff sim` runs. calibrate_high took 368 to 562 s a run (4,336 s in all) and calibrate_low 203 to 341 s (2,555 s).

The estimate written before the two blocks were drawn was about 9,700 s, against 9,820 s measured. The benches that hold the comparator grew by more than the estimate: calibrate_high by 354 s, calibrate_low by 194 s, blk_detector by 159 s, blk_comparator by 196 s and blk_comparator_spread by 143 s. The extracted comparator has 87 devices (75 MOS fingers, 6 MIMs and 6 rppd segments) against 48 instances on the schematic, because the pair keeps 10 um fingers and the drawn block adds the reset delay and the balance driver. blk_bias_step and twotone ran faster than in the earlier run, which holds neither block, so part of each difference is the load of the machine.

## Few fingers and shorter benches

The two fresh-clone runs of .ci/run below were made on 2026-12-24 with HOME unset and shared/ beside the clone, each alone on the machine. Before is commit 5729932 (04:07 to 04:35 UTC), with this step's .ci/run put in its place so that it prints its CPU. After is commit 7e6320f (04:39 to 05:00 UTC). Both ended in SIGNOFF PASS for every configuration, and uwb_lna met 37 of 37 rows and caught 3 of 3 planted faults in both. A third fresh-clone run, of commit 9794c96 (05:15 to 05:35 UTC), which adds the detector bench's seed of the bias loop and changes only documents otherwise, took 8,800 s of CPU and 1228 s of wall time and gave the same values.csv as 7e6320f, row for row.

| Step of .ci/run | CPU before | CPU after |
|---|---|---|
| Package install, build and `make test` | 33 | 38 |
| cal_detector, lna_bias, lna_buffer, lna_capbank and lna_cascode configurations | 143 | 178 |
| uwb_lna configuration | 12,346 | 8,524 |
| Whole run, CPU | 12,522 | 8,740 |
| Whole run, wall time | 1698 | 1230 |
| uwb_lna's spec check, wall time | 1545 | 1050 |

The table gives the CPU of every run of the uwb_lna configuration after this step, with the total of each bench before it. Five benches printed no CPU before this step, so the whole before total of 11,080 s leaves them out.

| Bench | tt | ss_hot | ss_cold | ff_hot | ff_cold | Samples | Total | Before |
|---|---|---|---|---|---|---|---|---|
| calibrate_high | 310 | 299 | 436 | 292 | 412 | 5, 366 mean | 3580 | 4586 |
| calibrate_low | 181 | 169 | 270 | 197 | 263 | 5, 198 mean | 2067 | 2978 |
| twotone | 148 | 92 | 104 | 152 | 150 |  | 646 | 667 |
| blk_detector | 80 | 87 | 101 | 82 | 90 |  | 441 | 1200 |
| blk_comparator | 67 | 59 | 62 | 65 | 68 |  | 322 | 1445 |
| blk_bias_step | 58 | 56 | 53 | 56 | 58 |  | 280 | none printed |
| blk_comparator_spread |  |  |  |  |  | 16, 17 mean | 272 | not run |
| blk_cosim | 37 | 32 | 32 | 32 | 35 |  | 168 | none printed |
| model | 21 | 26 | 49 | 28 | 19 |  | 143 | none printed |
| rf_low | 18 | 20 | 19 | 31 | 21 |  | 109 | 130 |
| flow | 96 |  |  |  |  |  | 96 | none printed |
| blk_sample_hold | 14 | 14 | 17 | 16 | 16 |  | 77 | none printed |
| rf_high | 11 | 10 | 11 | 22 | 12 |  | 65 | 75 |
| blk_bias | 1 | 1 | 1 | 1 | 1 |  | 4 | none printed |
| logic | 2 |  |  |  |  |  | 2 | none printed |
| All benches |  |  |  |  |  |  | 8273 | 11080 |

faults: model 140 s, rf_high 69 s, logic 2 s, 210 s in all

Four changes made the difference:

- lna_bias is drawn with 14 MOS fingers instead of 46. Its DC devices have wide fingers (the follower four of 20 um, the level shifter four of 10 um, since 20 um fingers raised the shifter's threshold by about 40 mV, see doc/notes/lna_bias-finger-width.md), and the PMOS mirror is a 1:1 row of dummy, A, B, B, A, dummy. The bank's RF switches keep their 5 um fingers, because extraction is capacitance only, so a wider finger's gate resistance would look free in simulation and cost tank Q in silicon. blk_bias_step took 49 to 53 s against 84 to 93 s at each corner in `signoff sim` runs of 2026-12-24 with other runs sharing the cores, and 53 to 58 s in the after run.
- A calibrate run stops 15 ns (high band) or 25 ns (low band) after busy falls, which holds the two windows of 41 tone periods in which the calibrated gain is read, instead of running to 490 ns. A search that never ends still runs to 490 ns, where calibrate_post.py refuses it.
- The comparator's 16 mismatch samples run blk_comparator_spread, which covers the 0.15 V level of blk_comparator alone (1.12 us instead of 4.42 us). blk_comparator keeps the four levels at the five corners.
- blk_detector holds each tone level for 40 ns instead of 100 ns, about three times the 14 ns that settling may take, and steps the 4.4 GHz tone at 7.5 ps rather than 4 ps, the same number of points a tone period as 4 ps at 8.2 GHz. At a third of its cost, the settling rows run at all five corners in CI again, and `make records-detector` is gone.

## Shortened benches against their earlier decks

Each shortened bench was run beside its earlier deck on the same design (lna_bias still of 46 fingers) with `signoff sim` on 2026-12-24, with other runs sharing the cores. The calibrate benches were compared at tt and at ff_cold, where their error rows are tightest, and blk_detector at tt and at ss_hot, where settling is slowest. The calibration figures that the rows read are the same to 0.001 dB, since the shorter run is the same transient up to its stop. The power differs by up to 0.04 mW because it is averaged over the last window, which now lies earlier.

| calibrate_high | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| CPU (s) | 414.6 | 362.2 | 546.2 | 437.6 |
| Simulated time (ns) | 490 | 390.4 | 490 | 370.4 |
| Time points | 82,387 | 65,661 | 82,383 | 62,291 |
| Calibrated and best code | 2, 2 | 2, 2 | 2, 3 | 2, 3 |
| gain_db | 17.6318 | 17.6326 | 18.7675 | 18.7680 |
| error_db | 0 | 0 | 0.24612 | 0.24612 |
| power_mw | 16.571 | 16.565 | 17.378 | 17.377 |

| calibrate_low | tt before | tt after | ff_cold before | ff_cold after |
|---|---|---|---|---|
| CPU (s) | 252.1 | 195.1 | 347.1 | 252.2 |
| Simulated time (ns) | 490 | 360.4 | 490 | 360.4 |
| Time points | 49,652 | 36,544 | 49,646 | 36,534 |
| Calibrated and best code | 4, 3 | 4, 3 | 4, 6 | 4, 6 |
| gain_db | 17.3770 | 17.3769 | 19.3680 | 19.3680 |
| error_db | 0.05097 | 0.05097 | 0.20941 | 0.20941 |
| power_mw | 16.688 | 16.698 | 17.578 | 17.614 |

| blk_detector | tt before | tt after | ss_hot before | ss_hot after |
|---|---|---|---|---|
| CPU (s) | 350.3 | 126.4 | 348.7 | 118.8 |
| settle_ns (8.2 GHz) | 8.822 | 8.834 | 11.890 | 11.910 |
| settle_ns_low (4.4 GHz) | 9.790 | 9.792 | 12.526 | 12.542 |
| slope_mv_per_db | 25.46 | 25.53 | 21.05 | 21.12 |
| slope_mv_per_db_low | 27.33 | 27.46 | 22.87 | 22.96 |
| env_tone_v | 0.35849 | 0.35856 | 0.33395 | 0.33401 |

Settling moves by at most 0.02 ns, five steps of 4 ps. The slope rises by about 0.3%, because each level is now averaged 30 to 38 ns after its step rather than 90 to 98 ns, on a tail that is still settling below 1 mV.

The 16 mismatch samples of blk_comparator_spread at tt gave every sample's threshold at env 0.15 V to the printed digit of the four-level bench (2.9999 mV at sample 1, 4.4070 mV at sample 16), and the same sigma of 0.6406 mV, in 265 s against 1084 s.

## Cost of a device

In calibrate_high at tt the analysis spends about 87% of its time evaluating devices, at about 2.9 Newton iterations a time point. The after run took 310 s for 65,661 time points, or about 1.4 ms an iteration for roughly 300 nonlinear devices (the bank's 152 MOS fingers, about 60 other MOS devices and the standard cells of the pin buffers, and 31 npn13G2 with self-heating), about 4.7 us a device. Redrawing lna_bias removed 32 fingers and took 52 s off calibrate_high at tt (362 s with the old bias against 310 s in CI, both on a loaded machine) and 14 s off calibrate_low at tt (195 s against 181 s). So one extracted finger costs a calibrate run about 0.4 to 1.6 s, and about 1 s in a high-band run is the figure used below.

calibrate_high stays over the 4 CPU minutes of the plan at every corner (292 to 436 s in the after run), and calibrate_low at the cold corners (263 and 270 s, against 169 to 197 s elsewhere). The run needs about 65,000 time points in the high band, because the tone must be stepped at 6 ps or less to hold the trapezoidal rule's frequency warping under 1%, and the search lasts 350 to 370 ns. With about 300 devices at 4.7 us and 2.9 iterations a point, that is about 270 s of device evaluation at tt before anything else. Below 240 s would need fewer devices than the bank's RF switches alone allow, or a shorter search, so the pending row calibrate_run_time keeps this third attempt with its figures.

## Expected CPU of the steps still to come

These are estimates from the run of ebf4e8d (9,820 s), at about 1.5 s a device in a high-band calibrate run, which is what the drawn comparator cost, and that run's bench costs, to be compared with the next fresh-clone run.

| Step | What it adds | Expected CPU |
|---|---|---|
| Dual mode's bank | The GN units at twice the band unit's width (+16 fingers), a bypass switch of about 160 um (+32), a switch for R_Q (+8), two binary notch trim units on node S (+24), and single-finger gate drivers for the new groups (+12): about 92 more fingers on the bank's 152 | about +30% in every calibrate run (+1,850 s), twotone and model about +20% (+140 s) |
| rf_dual and its planted fault | AC, S-parameters and .noise over the codes within 1 dB at the five corners, about twice rf_high, and the fault rerunning its row at every corner | about +250 s |
| After the dual mode's first part | | about 12,050 s, just past the budget, and about 14,000 s at the 17% slower CPU of the run of 81be6b8 |
| Dual calibration runs at tt, ss_hot and ff_cold | Three runs of the whole IP with the larger bank, about 500 s each | about +1,500 s more |

The dual mode's first part therefore needs CPU found before or with it. The largest costs are the ten mismatch samples of the two calibrate benches (about 2,950 s) and the comparator in every bench that holds it. Candidates are the dual hardware's RF switches drawn with no more fingers than their resistance needs, fewer calibrate samples where the 1000-draw record of the model already covers the mismatch, and the dual calibration run kept to the three corners of the plan. Rules for the blocks still to draw: every DC device (the dual mode's gate drivers) gets the fewest fingers that its matching and the PCell allow, and the bank's RF switches keep fingers short enough for their gate resistance.

### Expected before the calibration blocks were drawn

The estimate written before drawing, against which the run of ebf4e8d is set above:

| Step | What it adds | Expected CPU |
|---|---|---|
| Drawn cal_comparator | Revised before drawing: the pair keeps fingers of 10 um, because 25 um fingers moved the threshold at ss_cold from 4.0 to 4.9 to 5.3 mV in a scratch run (the model's width dependence). That makes 20 pair fingers and 2 to 4 dummies in place of the pair's 2 instances, the tail's four 12 um fingers, eight devices of the reset delay and the balance MIM's driver added to the schematic, and the rest single fingers: about 75 extracted devices against 48 simulated before | +27 devices in every calibrate, comparator and sample-and-hold run |
| Drawn cal_sample_hold | The sampling switch as two 15 um fingers, which extraction writes as two devices, and each dummy as one 15 um finger: 7 devices against 5 before | +2 devices in the same runs |
| Both, in the benches | 20 calibrate runs at about 29 s (high band) and 17 s (low band), blk_comparator, blk_comparator_spread and blk_sample_hold about 50% more, and the coupling bench a second at each corner | about +750 s |
| Both, their own configurations | DRC, LVS and one row at tt, ss_hot and ff_cold each | about +200 s |
| After the calibration blocks are drawn | | about 9,700 s |

## Earlier steps

### Before the buffer, bias and detector were drawn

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

### Expected after the buffer, bias and detector are drawn

The three blocks add about 300 fF of extracted wiring capacitance on a few dozen nets, against the bank's hundreds of devices, whose extraction added 30 to 50% to the calibrate runs. The expectation is therefore about 10% more for the calibrate runs (about 700 s of CPU over the twenty), 10% more for blk_detector and twotone, about 10 s for blk_bias, which the new rows iref_headroom and bias_startup bring into the run, and under a minute each for the three new block configurations. That is about 12,800 s of CPU and about 1650 s for the whole CI run, under the 30 minutes.

### After the buffer, bias and detector were drawn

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
