# Records

## Gain model

The gain model (model/uwb_lna_model.sv) gives S21 from rf_in to rf_out for a band, a fine code and a frequency. It computes the tank admittance from the coil L_T, the switched bank and the fixed tank loads, and multiplies the tank impedance by the stage's transconductance and the buffer's voltage gain, both complex. Its parameters come from the block decks under benches/model at each corner:

| Deck | Blocks | Parameters |
|---|---|---|
| bank.sp | lna_capbank alone, driven at the tank port | bank with every switch off, each bit and the band branch on minus off, as G and C at 4.4 and 8.2 GHz |
| cascode.sp | uwb_lna with the tank held at vcc, and lna_cascode alone on a copy of the ladder | short-circuit current per volt of half the source EMF (gm), output admittance of the cascode |
| buffer.sp | lna_buffer into 50 ohm | voltage gain, input admittance |
| loads.sp | R_Q, the 10 fF tank wiring estimate, cal_detector | input admittance of each |

The model bench (`signoff sim signoff/uwb_lna.toml model --corner NAME`) runs these decks and the S21 of uwb_lna at 8.2 GHz and 4.4 GHz for every code, with the detector on the tank as in rf_high and rf_low, and compares the model with the transistors. Nothing in the model is fitted to that S21. `make model-params` writes each corner's parameter file to model/params.

The table gives the largest model error over the eight codes, from the model bench of the whole `signoff run signoff/uwb_lna.toml` of commit 4ac4580 (2026-12-23, 22:23 to 22:56 UTC), with lna_cascode, lna_capbank, lna_buffer, lna_bias and cal_detector extracted. `make model-params` wrote the corner files of model/params from the same design at 23:37 UTC.

| Corner | error_high_db | error_low_db |
|---|---|---|
| tt | 0.015 | 0.039 |
| ss_hot | 0.013 | 0.016 |
| ss_cold | 0.013 | 0.034 |
| ff_hot | 0.017 | 0.037 |
| ff_cold | 0.020 | 0.065 |

The fixed loads that the decks measure add up to about 127 fF in the high band and 133 fF in the low band at tt (buffer 64 fF, cascode 32 to 37 fF, detector 18 to 20 fF, wiring 10 fF, R_Q 2 fF), with the buffer and the detector extracted. That is more than the 86 fF stand-in of the blk_capbank testbench and of netlist/tank_budget.md. The buffer's input conductance is slightly negative at both centres (-164 uS at 8.2 GHz and -50 uS at 4.4 GHz at tt), which R_Q's 9 mS swamps.

With the bank code-swap fault (tests/faults/bank_code_swap.patch) applied by hand, the model bench gave error_high_db = 1.696 and error_low_db = 0.323 at tt, with the largest errors at codes 5 and 6.

## Gain against frequency

`make records-gain` sweeps the model from 5 to 11.5 GHz in the high band and from 3 to 6 GHz in the low band, in 25 MHz steps, for every code at each corner's parameters in model/params. It writes build/records/model_gain.csv (corner, band, code, freq_ghz, gain_db) and draws doc/plots/model_gain.png with doc/plots/model_gain_png.py. The run of 2026-12-23 on the parameter files of that day's make model-params completed at every corner, with no failure.

![Model gain against frequency](plots/model_gain.png)

In the high band the tank peak moves from about 10.3 GHz at code 0 to 6.5 GHz at code 7 at tt, and 8.2 GHz falls between codes 2 and 3 at tt and the slow corners, and between codes 3 and 4 at the fast corners. In the low band the peak moves from 4.8 to 4.2 GHz at tt, and the eight codes lie within 0.85 dB of each other at 4.4 GHz at tt and within 2 dB at the other corners. The ss_hot curves are the lowest, 13 to 17 dB at the peaks, because the switch loss and the lower gm both pull the gain down.

You must read the curves away from the band centres as the tank's shape only. The model holds gm and the buffer gain at their band-centre values and the fixed loads at their centre G and C, and the bank's branches are turned into series R-C at the centre. The input match is not modelled, so the fall of gm away from the centre is missing, and the model only agrees with the transistors at 8.2 GHz and 4.4 GHz, where the model bench compares it.

## Calibration over mismatch draws

The peak search runs in Icarus on the gain model and the front-end models of the logic testbench (doc/logic_bench.md), once in each band for every draw. Each draw sets a comparator offset and a MIM error for each branch of the bank, from a fixed seed, and the kept code is compared with the model's best code at the tone under the same draw.

| Draw | Sigma | Source |
|---|---|---|
| Comparator offset | 0.64 mV | row comparator_spread, blk_comparator with 16 seeds at tt, env 0.15 V, the level with the widest spread, on the schematic comparator; the drawn comparator gives 0.37 mV, and the record was not rerun with it |
| MIM error of one bank unit | 0.11% | `signoff sim signoff/uwb_lna.toml blk_capbank --corner tt --samples 16` (2026-12-23), spread of net_bit0_high_ff, net_bit1_high_ff, net_bit2_high_ff and net_band_ff over the samples, each scaled to one unit |

Bit k holds 2^k units and the band branch eight, so a branch's error has the unit sigma over the square root of its unit count. The offset was measured at tt only and is used at every corner.

You can repeat the record with `make records-calibration`, which runs 1000 draws at each corner from the corner files in model/params. It takes about 30 s of CPU a corner. The table below comes from `make records-calibration` on 2026-12-23 at 23:45 UTC, with the corner files that `make model-params` wrote at 23:37 UTC from the design with five blocks drawn.

| Corner | Band | Draws | Loss over 1 dB | Worst loss | Code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 1000 | 0 | 0 | 0 | 0 | 0 |
| tt | low | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 0 | 1000 | 0 | 0 | 0 |
| ss_hot | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 1000 | 0 | 0 | 0 | 0 | 0 |
| ss_hot | low | 1000 | 0.0% | 0.12 dB | 989 | 11 | 0 | 0 | 0 | 0 | 0 | 0 |
| ss_cold | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 1000 | 0 | 0 | 0 | 0 | 0 |
| ss_cold | low | 1000 | 0.0% | 0.15 dB | 405 | 595 | 0 | 0 | 0 | 0 | 0 | 0 |
| ff_hot | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 1000 | 0 | 0 | 0 | 0 |
| ff_hot | low | 1000 | 0.0% | 0.07 dB | 0 | 0 | 0 | 0 | 0 | 978 | 22 | 0 |
| ff_cold | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 1000 | 0 | 0 | 0 | 0 |
| ff_cold | low | 1000 | 0.0% | 0.09 dB | 0 | 0 | 0 | 0 | 0 | 888 | 112 | 0 |

No draw lost more than 1 dB, and no search failed to end. In the high band every draw kept the model's best code (2 at tt and the slow corners, 3 at the fast corners). In the low band the two or three best codes lie within about 0.2 dB of each other, and the comparator offset and the MIM draws decide between them: at ss_cold 595 draws kept code 1 and 405 kept code 0, and the worst loss was 0.15 dB (ss_cold). The record uses the detector law fitted at tt in the high band at every corner, which is steeper near the peak than the transistor run (doc/logic_bench.md), so it can read a close step as a win more readily than the circuit.

## Low band's trim range

`make records-low-range` finds the low band's best code at 4.4 GHz from the gain model (benches/low_range.py), at the five locked corners from the corner files in model/params and at the four crossings from the model bench run through crossings/uwb_lna_crossings.toml. It also steps past the bank's ends, one LSB at a time (out of the band branch below code 0, into bit 0 above code 7), so that a peak beyond the range shows as the gain that the range's end loses. The table comes from the run of 2026-12-23 at 23:46 UTC on the design with five blocks drawn.

| Corner | Best code | Peak at code | Lost to the range's end | One code inside each end |
|---|---|---|---|---|
| tt | 4 | 4 | 0.00 dB | yes |
| ss_hot | 1 | 1 | 0.00 dB | yes |
| ss_cold | 1 | 1 | 0.00 dB | yes |
| ff_hot | 6 | 6 | 0.00 dB | yes |
| ff_cold | 6 | 6 | 0.00 dB | yes |
| fast_hot_low | 6 | 6 | 0.00 dB | yes |
| fast_passives_worst | 2 | 2 | 0.00 dB | yes |
| slow_cold | 1 | 1 | 0.00 dB | yes |
| slow_passives_best | 6 | 6 | 0.00 dB | yes |

The model's best code sits at least one code inside each end at every corner and crossing, and no gain is lost to the range's end. The margin is one code at ss_hot, ss_cold and slow_cold (code 1) and at ff_hot, ff_cold, fast_hot_low and slow_passives_best (code 6). Under mismatch the search keeps code 0 in most draws at ss_hot (table above), because code 1 must beat code 0 by the comparator's threshold and the model puts it only 0.11 dB above code 0 there (13.88 against 13.77 dB). The range is widened with the dual mode's bank, whose trim units on node S also serve the low band.


## Calibration at tight tolerances

The calibrate benches of CI run at reltol 2e-3 to keep their CPU down. `make records-tight` reruns calibrate_high at ss_hot and calibrate_low at ff_cold at reltol 1e-4 through records/uwb_lna_records.toml, and benches/tight_record.py sets each beside the same bench of a whole signoff run. The relaxed column below comes from the fresh-clone CI run of commit ebf4e8d (2026-12-24), with all seven blocks drawn and extracted, and the tight runs from the two `signoff sim` runs of `make records-tight` on the same netlists (2026-12-24, KLU in both), set beside it by benches/tight_record.py.

| High band, ss_hot | reltol 2e-3 | reltol 1e-4 |
|---|---|---|
| Calibrated code | 1 | 2 |
| Best code | 2 | 2 |
| Error, dB | 0.147 | 0.000 |
| CPU, s | 337 | 1173 |
| env step between the two best codes, mV | 4.52 | 7.27 |
| Code 0: gain, dB / env, V | 13.51 / 0.3032 | 13.39 / 0.3011 |
| Code 1: gain, dB / env, V | 15.05 / 0.3359 | 14.96 / 0.3340 |
| Code 2: gain, dB / env, V | 15.20 / 0.3404 | 15.24 / 0.3412 |
| Code 3: gain, dB / env, V | 13.83 / 0.3114 | 13.99 / 0.3151 |
| Code 4: gain, dB / env, V | 11.87 / 0.2739 | 12.08 / 0.2779 |
| Code 5: gain, dB / env, V | 9.99 / 0.2442 | 10.21 / 0.2475 |
| Code 6: gain, dB / env, V | 8.31 / 0.2228 | 8.51 / 0.2253 |
| Code 7: gain, dB / env, V | 6.84 / 0.2077 | 7.03 / 0.2097 |


Largest change at the tight tolerance: 0.213 dB of a code's gain, 3.99 mV of a code's env, 2.75 mV of the env step between the two best codes, at 3.5 times the CPU.

| Low band, ff_cold | reltol 2e-3 | reltol 1e-4 |
|---|---|---|
| Calibrated code | 4 | 4 |
| Best code | 6 | 6 |
| Error, dB | 0.209 | 0.269 |
| CPU, s | 321 | 694 |
| env step between the two best codes, mV | 0.72 | 0.50 |
| Code 0: gain, dB / env, V | 17.81 / 0.4336 | 17.71 / 0.4312 |
| Code 1: gain, dB / env, V | 18.30 / 0.4434 | 18.20 / 0.4413 |
| Code 2: gain, dB / env, V | 18.73 / 0.4513 | 18.65 / 0.4495 |
| Code 3: gain, dB / env, V | 19.10 / 0.4574 | 19.03 / 0.4560 |
| Code 4: gain, dB / env, V | 19.38 / 0.4619 | 19.33 / 0.4608 |
| Code 5: gain, dB / env, V | 19.54 / 0.4641 | 19.52 / 0.4633 |
| Code 6: gain, dB / env, V | 19.59 / 0.4648 | 19.59 / 0.4645 |
| Code 7: gain, dB / env, V | 19.50 / 0.4639 | 19.54 / 0.4640 |


Largest change at the tight tolerance: 0.101 dB of a code's gain, 2.40 mV of a code's env, 0.22 mV of the env step between the two best codes, at 2.2 times the CPU.

At ss_hot the relaxed run reads the env step between codes 2 and 1 as 4.5 mV where the tight run gives 7.3 mV, and it keeps code 1 (0.15 dB below the best) where the tight run keeps code 2. Every code's env moves by up to 4.0 mV and its gain by up to 0.21 dB. At ff_cold the two runs keep the same code, and the step between the two best codes moves by only 0.2 mV. Against the same record made before the calibration blocks were drawn, every code's gain moved by at most 0.01 dB and the kept codes are the same, while each code's env sits up to 2 mV lower in the high band and 0.6 mV lower in the low band. The threshold budget therefore claims no term finer than about 3 mV from a relaxed run (netlist/tank_budget.md). The terms of 0.5 mV (pedestal, droop, kickback) come from the block benches of the sample-and-hold and the comparator, which run at reltol 1e-4. The calibration rows of CI pass with at least 0.7 dB to spare, more than the 0.15 dB that the tolerance moved the error here.

