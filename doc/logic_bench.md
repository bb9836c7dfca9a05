# Logic testbench

The peak search (rtl/peak_search.sv) is checked in Icarus against the real-number gain model (model/uwb_lna_model.sv) and behavioural models of the calibration front end (model/cal_frontend_model.sv). The search drives the model's band and code from its own band_on and code outputs, so the tank follows the search exactly as the bank does in the circuit. The testbench runs on a 100 MHz clock and checks itself, and a separate reset test looks for unknown outputs.

## Front-end models

| Block | Equation | Values | Taken from |
|---|---|---|---|
| Tank amplitude | A = 10 mV x 10^(gain_db/20) / A_buf | 10 mV is the incident wave of -30 dBm from 50 ohm; A_buf is 0.62 (high band) and 0.66 (low band), the values with which the detector law was fitted. Only k over A_buf enters env, so A is a scaled figure, not the model's own tank amplitude (its buffer gain is about 0.85 at tt) | the gain from the model |
| Detector | env settles to env_idle + k A with time constant tau | env_idle = 0.1185 V, k = 2.42, tau = 2.7 ns | k and env_idle are a straight-line fit to env against gain over the eight codes of `calibrate_high` at tt (residuals within 5 mV). env_idle agrees with the 0.118 V of `blk_detector` at tt, and tau is its 8.83 ns settling of a 25 mV step to 1 mV |
| Sample-and-hold | held = env while sample is high, env plus the pedestal when sample falls | pedestal -0.1 mV | `blk_sample_hold`, doc/notes/cal_sample_hold-hot-window.md (tt, 0.15 to 0.25 V) |
| Comparator | cmp = (env - held > threshold + offset), decided at the rise of compare and held until the next one | threshold straight between its values at env 0.15 and 0.50 V for each corner, decision after 7.4 ns | `blk_comparator` at every corner, doc/notes/cal_comparator-offset.md. 7.4 ns is the slowest decision (ss_cold) |

The same detector law is used in both bands and at every corner, since only the tt run of the high band was fitted. Near the peak the fitted law is steeper than the transistor run (11.4 mV against 7.9 mV between codes 2 and 3 at tt), so a search in the model wins a close step more easily than the circuit does.

## Cases

Every case starts from a reset with the clock running. The system side of the testbench drops tone_ready at each band change, retunes the tone to the new band centre (8.2 or 4.4 GHz) and raises tone_ready once the tone is present.

| Case | Right outcome |
|---|---|
| search_high, search_low | The search ends within 44 cycles of tone_ready rising (41 for the search and 3 for the synchroniser), on the right band, with sample and compare low and a code that passes the rule below |
| no_tone | tone_ready rises but no tone reaches the tank. Every code gives the idle env, nothing beats the threshold, so the search ends at code 4 with busy low |
| late_tone_ready | The search waits 1.5 us at code 4 with busy and sample high and no compare, then runs once tone_ready rises |
| band_change_while_waiting | A band change before tone_ready rises is taken at once, and the search runs on the new band |
| band_change_while_busy | After a band change 150 ns into a search, a search on the new band follows and ends |
| band_change_while_busy_slow_tone | The same with a source that needs 500 ns to retune |
| band_change_and_back | band goes to the low band for 30 ns during a high-band search and back. The final code must pass the rule below for the high band |
| band_change_after_search | A band change after a search starts a new search on the new band |
| tone_ready_held_across_band_change | With tone_ready left high across a band change, busy rises and the search waits at code 4 without a compare until tone_ready has been low and high again |
| reset_mid_search | Reset in the middle of a search sets code 4, busy and sample high, compare and band_on low at once, and a new search follows |
| reset_mid_search_tone_held | With tone_ready held high through the reset, the search waits without a compare until tone_ready has been low and high |
| three_cycle_tone_ready_low | A low of tone_ready of three cycles at three phases of the clock arms the search |

A kept code passes when the model's env at the best code exceeds the env at the kept code by no more than the threshold at that level, plus the comparator offset of the case (0 in the testbench), plus 1 mV for env not fully settled at the compare, and when it loses at most 1 dB against the best code. The best code is the code of highest gain in the model at the tone, taken from a second copy of the model with the same parameters and mismatch.

In every case, no compare may fall on a band whose tone_ready has not been low since band_on changed. A low that ended up to three cycles before the change counts, because it can still be in the synchroniser on that edge.

A failed check adds one to `failures` and prints the corner, the case and the check. A case with any failed check is listed by name at the end, and a failing case is kept in the testbench.

## Reset test

benches/logic/peak_search_reset_tb.sv runs the clock from time zero with every register unknown, asserts rst_n off a clock edge, releases it on an edge, asserts it again in the middle of a search and releases it 3.7 ns after an edge, and finally releases it 1 ps after an edge. From the first assertion on, every output bit is sampled every 0.5 ns, and `unknown_outputs` counts the bits that were ever x or z.

## Running

signoff runs both as the command bench `logic`:

    signoff sim signoff/uwb_lna.toml logic --corner tt

It calls `benches/logic.py` with the five corner files of model/params, compiles and runs the testbench once for each, then runs the reset test, and prints `failures` (summed over the corners) and `unknown_outputs`. It stops with an error if a parameter file is missing, a compile or run fails, or a figure is not printed once. While the corner files are not there, you can point the bench at your own with `-D lna_params=build/params`, where an empty file gives the model's defaults.

## Results

`signoff sim signoff/uwb_lna.toml logic --corner tt` on 2026-12-23, with the five corner files of model/params: failures = 0, unknown_outputs = 0. Before the search ended on a low of tone_ready, the same run gave 13 failures, in band_change_while_busy at every corner and band_change_and_back at every corner (doc/notes/peak_search-tone-lost-during-search.md). The planted fault tests/faults/best_not_updated.patch, applied to a copy and run through benches/logic.py with the same files, gives failures = 68.
