# Detector level against the comparator's input range

## What was seen
calibrate_high at ss_cold ended on code 5 at 13.1 dB while code 3 gave 17.4 dB, an error of 4.29 dB against the specification's 1 dB. The other four corners calibrated correctly. In that run env reached 0.585 V during code 4's sample window but held settled at only 0.553 V. Code 5 (env 0.541 V, 11 mV below held) then won a compare, and codes 0 to 3 (env up to 0.615 V, 66 mV above held) did not.

## Cause
The sample-and-hold and the comparator were sized for env at 0.25 to 0.40 V, which is the detector's idle level. With the -30 dBm tone on, the emitter-follower rectifier's output rises by roughly the amplitude at its base, so env sat at 0.37 to 0.67 V over the corners, and at 0.45 to 0.63 V at ss_cold. At ss_cold the PMOS input pair has a threshold of 0.45 V (sg13_lv_pmos, 40 um by 0.5 um, at 100 nA per square), so with vdd_logic at 1.08 V it was barely on with its gates above 0.6 V. The NMOS switches of the sample-and-hold and of the comparator's inputs had their gates at 1.08 V and stopped conducting near 0.55 V, and the PMOS of the transmission gate gives no current there either. The search therefore compared levels that neither the held node nor the comparator's gates could follow.

## Fix
The fix lowers env and widens what the switches pass, so the comparator keeps at least 100 mV of overdrive at ss_cold.

| Block | Change | Reason |
|---|---|---|
| cal_detector | rectifier base from a rhigh divider (8 um and 52 um long, 0.5 um wide) on vb_det, in place of the single 10 kohm | The base sits 14% below vb_det, and env drops by 0.17 V at tt and 0.16 V at ss_hot. |
| cal_sample_hold | NMOS switch 30 um (was 10 um), NMOS dummies 14 um (was 4.4 um) | 0.5 kohm at 0.47 V, ss_cold and 1.08 V, and the pedestal nulled again |
| cal_comparator | input switches 10 um (was 4 um) | 1.8 kohm at 0.48 V and ss_cold, so the gate MIMs follow within 1.2 ns |

The divider draws 6 uA from vb_det, which lowers vb_det by 17 mV and the preamp emitter by 15 mV (0.201 V to 0.185 V at tt). At ss_hot the preamp sink still carries 757 uA against 764 uA before. In blk_detector at ss_hot the rectifier's sink carries 97 uA with the tone on (env 0.27 V and above), and 94 uA with the tone off (env 0.15 V). The divider's 22 kohm with the 150 fF coupling MIM is a 3.3 ns pole, which slows the settling at ss_hot by about 1 ns.

With the tone on, env now spans 0.28 to 0.44 V in calibrate_high at ss_cold and 0.16 to 0.33 V at ss_hot. The earlier spans less the shift give at most about 0.47 V at ss_cold (low band) and 0.51 V at ff_cold. At 0.47 V and 1.08 V the input pair has about 130 mV of overdrive. The PMOS of the transmission gate is left at 2 um because it conducts only above 0.55 V at ss_cold, and a wider one would leak from its n-well into held when hot.

The block testbenches now cover the new range. blk_sample_hold samples 0.50 V, 0.47 V and 0.25 V, and blk_comparator steps env through 0.25, 0.38 and 0.50 V.

## Runs
Every figure below comes from `make sim-BENCH CORNER=...` on the netlists as they now stand, unless it is marked as a scratch run.

| Bench | Corner | Figures |
|---|---|---|
| calibrate_high | ss_cold | code 3, best code 3, error_db 0, gain_db 17.40, env 0.28 to 0.44 V |
| calibrate_high | tt | code 3, best code 3, error_db 0, gain_db 16.97 |
| calibrate_high | ss_hot | code 3, best code 3, error_db 0, gain_db 14.29, env 0.16 to 0.33 V |
| calibrate_high | ff_cold | code 4, best code 4, error_db 0, gain_db 18.63 |
| calibrate_high | ff_hot | code 4, best code 4, error_db 0, gain_db 15.83 |
| calibrate_low | ss_cold | code 0, best code 1, error_db 0.030, gain_db 16.98 |
| calibrate_low | tt | code 4, best code 3, error_db 0.128, gain_db 16.97 |
| blk_detector | tt | slope 27.6 mV/dB (29.8 low band), env with the tone 0.380 V (0.414 V), settle_ns 12.0 |
| blk_detector | ss_hot | slope 22.9 mV/dB (25.1 low band), env with the tone 0.337 V (0.373 V), settle_ns 16.0 |
| blk_comparator | tt | threshold 4.12 to 4.23 mV, decision 1.3 to 1.8 ns |
| blk_comparator | ss_cold | threshold 3.80 to 3.92 mV, decision 7.9 ns at env 0.50 V |
| blk_comparator | ss_hot | threshold 3.74 to 3.84 mV |
| blk_comparator | ff_cold | threshold 4.49 to 4.59 mV |
| blk_comparator | ff_hot | threshold 4.32 to 4.39 mV at 0.38 and 0.50 V, none read at 0.25 V |
| blk_sample_hold | tt, ss_cold, ff_hot | pedestal plus droop 0.11, 0.39 and 0.31 mV |

A scratch copy of blk_detector with the tank swing lowered to 53 mV gave a slope of 19.4 mV/dB at ss_hot (22.4 mV/dB in the low band), the same as before the change.

At ss_cold the comparator's decision at the trip point takes up to 7.9 ns when env is at 0.50 V, against 2.9 ns at 0.38 V, because the pair has less overdrive there. This still ends inside the 10 ns compare cycle, and env at ss_cold stays below 0.47 V.

At ff_hot with env at 0.25 V, blk_comparator finds no win, because held sits 2.9 mV above env after the first window and creeps up by another 2 mV over the 80 compares of the segment, so env never passes held by the threshold during its 8 mV ramp. A scratch run of the same testbench on the previous netlists showed 1.4 mV and 1.1 mV. The wider switches on held, in the comparator and in the sample-and-hold, are the likely source, but the two were not separated. In the search held sees at most eight compares, which is about 0.2 mV of creep at the same rate.

At ss_hot the lowest env with the tone, 0.16 V at the far codes, is close to the idle level, so the rectifier's sink is at the edge of saturation there and gives up to 3% of its current. Those codes are 3 to 4 dB below the best, and the search still chose the best code.
