# Comparator threshold spread

## Seen
A 16-sample mismatch run of blk_comparator at tt, on the netlist with the 10 um input switches, gave thresholds from below zero to beyond the 8 mV ramp. Sample 13 won at the first compare after each sample window at all three levels, with env 0.63 mV below held. Samples 10 and 12 found no win within the ramp at 0.25 V and 0.38 V, and sample 11 none at 0.25 V. Sample 5 found no win at 0.50 V, so the run lost it. Over the samples that did win, the sigma was 2.4 mV at 0.25 V and 2.2 mV at 0.50 V, against the 0.67 mV that the 2 mV budget at 3 sigma allows. This was `signoff sim signoff/uwb_lna.toml blk_comparator --corner tt --samples 16` on 2026-12-23.

## Cause
Scratch runs held the inputs on fixed levels through the filter resistor and 2 pF, ramped inp by 0.25 mV a compare, and left mismatch on in one group of devices at a time (tt, env 0.25 V, seeds 1 to 8).

| Devices with mismatch | Threshold sigma |
|---|---|
| Latch (four devices) | 3.0 mV |
| Input pair | 1.5 mV |
| Resets, output loads, clock phases, MIMs | 0.6 mV |
| Input switches | 0.1 mV |

The switched tail pulled cs from ground to vdd_logic, so the pair ran at about 0.5 V of overdrive. Its gm/Id, and with it the gain ahead of the latch (about gm/Id times the 0.4 V at which the latch's PMOS turn on), was near 2. The latch's Vt mismatch (about 11 mV for a 1 um by 0.13 um NMOS) therefore reached the input almost undivided. At that overdrive the kit's 2 nm length mismatch on the 0.5 um pair added as much as the pair's Vt mismatch, and cs swinging by the full supply coupled the pair's gate capacitance mismatch into the floating gates. The gate and threshold MIMs match to better than 0.05 mV.

## Fix
The pair now works as a transconductor ahead of the latch.

| Part | Before | Now |
|---|---|---|
| Tail | 10 um switch, cs reset to ground | 48 um by 1 um PMOS source, always on, 60 uA at tt, from a 5 uA diode and rppd bias |
| Input pair | 40 um by 0.5 um, wells on cs | 100 um by 0.8 um, wells on vdd_logic |
| Latch | PMOS 2 um, NMOS 1 um, 0.13 um long, PMOS wells on vdd_logic | PMOS 8 um, NMOS 4 um, 0.26 um long, PMOS wells on cs |
| Output load inverters | 0.13 um long | 0.26 um long |
| Drain resets | 0.5 um | 1 um, carrying the pair's current between compares |
| Integration MIMs on dp, dn | 6 um square | removed |
| Threshold MIMs | 1.14 um square (2 fF) | 1.75 um square (4.6 fF) |

Between compares the pair's current runs to ground through the drain resets, and cs stays one Vsg above the gates. The pair sits in moderate inversion, so the gain ahead of the latch is about 7. cs no longer swings, so the floating gates see no kick from it. The latch's PMOS wells on cs lower its trip point at low env, where cs, and with it the room for the drains to integrate, is least. The integration MIMs were removed because the gain does not depend on the drain capacitance, and the decision at ss_cold and 0.15 V is the slowest case.

The shared cs couples held to env by about 5% while the switches are closed (see cal_comparator-env-coupling.md).

The same scratch runs on the new netlist, before the latch wells were moved to cs, gave a sigma of 0.32 mV for the pair, 0.33 mV for the latch, 0.13 mV for the rest and none for the switches at 0.25 V. At 0.15 V the pair gave 0.41 mV and the latch 0.52 mV before the latch wells were moved to cs, and 0.74 mV for all devices together (16 seeds) after.

## Runs
`signoff sim signoff/uwb_lna.toml blk_comparator --corner tt --samples 16` and `signoff sim signoff/uwb_lna.toml blk_comparator --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 0`, 2026-12-23, on the netlists as committed with this note. The testbench ramps env by 0.2 mV a compare from held's level at each of four levels.

| Corner | Threshold at 0.15, 0.25, 0.38, 0.50 V (mV) | Decision (ns) | Kick on inp, inn (mV) | Power (uW) |
|---|---|---|---|---|
| tt | 4.02, 4.19, 4.30, 4.54 | 4.5 | 3.42, -3.51 | 82 |
| ss_hot | 3.72, 4.03, 4.18, 4.20 | 5.8 | 2.74, -2.61 | 57 |
| ss_cold | 4.55, 4.47, 4.63, 4.66 | 7.4 | -2.40, -2.58 | 51 |
| ff_hot | 2.84, 3.30, 3.58, 3.66 | 3.2 | 4.84, -4.79 | 129 |
| ff_cold | 3.97, 4.13, 4.23, 4.43 | 3.3 | 5.85, -4.77 | 119 |

Every level wins at every corner. The decision time is that of the first win of a ramp, the slowest case, and at ss_cold it is set by the 0.15 V level.

kick_residual_mv reads 0.17 mV to 0.42 mV over the corners, because the testbench leaves only 10 ns between compares. Each compare kicks the tail's bias by about 3 mV, and held follows cs by its coupling until the bias has settled. In a scratch run at tt the shift on held was 0.24 mV 10 ns after a compare, 0.03 mV after 30 ns and under 0.01 mV after 85 ns. The search leaves at least 20 ns between compares, and blk_sample_hold, with 40 ns, reads under 0.02 mV at every corner.

| Level | Threshold sigma over 16 samples at tt | 3 sigma |
|---|---|---|
| 0.15 V | 0.64 mV | 1.92 mV |
| 0.25 V | 0.54 mV | 1.62 mV |
| 0.38 V | 0.48 mV | 1.43 mV |
| 0.50 V | 0.48 mV | 1.45 mV |

The lowest threshold in any sample was 2.57 mV, at 0.15 V. The row comparator_spread bounds the sigma at 0.15 V by 0.666 mV.

`signoff sim signoff/uwb_lna.toml calibrate_high --corner tt`, on the same day and netlists, kept code 3 (the best code) with error_db 0 and a gain of 16.97 dB. Its five mismatch samples kept code 3 in samples 1, 2, 4 and 5, and code 4 in sample 3 (error_db 0.64). In sample 3 env led held by 4.48 mV at code 3's compare, against 5.69 mV without mismatch, which lies inside the threshold's 3-sigma range at 0.38 V (2.9 mV to 5.7 mV), so the budget allows that loss. The 0.64 dB for 4.48 mV between codes 3 and 4 is a slope of 7 mV/dB, well under the 15 mV/dB that the error budget assumes near the peak.

## Still open
The threshold floor at ff_hot was closed later by releasing the drain resets after the threshold step (doc/notes/cal_comparator-step-timing.md).

The always-on tail raises the comparator's draw from vdd_logic from 38 uW to 82 uW at tt, and from 53 uW to 129 uW at ff_hot, because the bias current follows vdd_logic less one Vsg over an rppd resistor.
