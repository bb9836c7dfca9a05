# Records

## Calibration over mismatch draws

The peak search runs in Icarus on the gain model and the front-end models of the logic testbench (doc/logic_bench.md), once in each band for every draw. Each draw sets a comparator offset and a MIM error for each branch of the bank, from a fixed seed, and the kept code is compared with the model's best code at the tone under the same draw.

| Draw | Sigma | Source |
|---|---|---|
| Comparator offset | 0.64 mV | row comparator_spread, blk_comparator with 16 seeds at tt, env 0.15 V, the level with the widest spread |
| MIM error of one bank unit | 0.11% | `signoff sim signoff/uwb_lna.toml blk_capbank --corner tt --samples 16` (2026-12-23), spread of net_bit0_high_ff, net_bit1_high_ff, net_bit2_high_ff and net_band_ff over the samples, each scaled to one unit |

Bit k holds 2^k units and the band branch eight, so a branch's error has the unit sigma over the square root of its unit count. The offset was measured at tt only and is used at every corner.

You can repeat the record with `make records-calibration`, which runs 1000 draws at each corner from model/params. It takes about 30 s of CPU a corner. The table below comes from `make records-calibration LNA_PARAMS_DIR=build/params` on 2026-12-23, with an empty parameter file for each corner, because the corner files of the model were not there yet. The gain model therefore ran at its defaults at every corner, and only the comparator's threshold changed between corners.

| Corner | Band | Draws | Loss over 1 dB | Worst loss | Code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 1000 | 0 | 0 | 0 | 0 |
| tt | low | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 0 | 1000 | 0 | 0 | 0 |
| ss_hot | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 1000 | 0 | 0 | 0 | 0 |
| ss_hot | low | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 0 | 1000 | 0 | 0 | 0 |
| ss_cold | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 1000 | 0 | 0 | 0 | 0 |
| ss_cold | low | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 0 | 1000 | 0 | 0 | 0 |
| ff_hot | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 1000 | 0 | 0 | 0 | 0 |
| ff_hot | low | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 0 | 1000 | 0 | 0 | 0 |
| ff_cold | high | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 1000 | 0 | 0 | 0 | 0 |
| ff_cold | low | 1000 | 0.0% | 0.00 dB | 0 | 0 | 0 | 0 | 1000 | 0 | 0 | 0 |

Every draw kept the model's best code, and no search failed to end. At the model's defaults the high band's best code (3) leads code 4 by 0.97 dB and 23.7 mV of env, and the low band's best code is code 4, the first sample, and draws of this size did not move the result. The record says little about the circuit until it is repeated with the corner files, and the detector law, fitted at tt in the high band, is steeper near the peak than the transistor run (doc/logic_bench.md).
