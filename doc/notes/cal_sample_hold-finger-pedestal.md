# Pedestal of the drawn sample-and-hold

## Seen
`signoff run signoff/cal_sample_hold.toml` fails its row hold_error_floor. On the extracted block the pedestal at env 0.15 V is -0.52 mV at tt, -0.40 mV at ss_hot and -0.67 mV at ff_cold, against a few microvolts on the schematic with six switch fingers and three per dummy.

| Corner | Pedestal (mV) | Droop over 210 ns (mV) | Hold error (mV) |
|---|---|---|---|
| tt | -0.518 | 0.023 | 0.541 |
| ss_hot | -0.399 | 0.003 | 0.402 |
| ff_cold | -0.669 | 0.128 | 0.796 |

In blk_sample_hold at tt, with the drawn block and the comparator on held, pedestal_floor_mv is -0.38 mV and hold_error_mv is 0.40 mV.

## Cause
The pedestal depends on how the fingers are written in the netlist, not on the wiring. The held dummy was trimmed to 14.2 um with the switch as one ng=6 device. The drawn switch has two 15 um fingers, and Magic writes each finger as its own ng=1 device. In scratch runs of the extracted tt deck, at 0.15 V:

| Change to the extracted block | Pedestal (mV) |
|---|---|
| none | -0.52 |
| no wire capacitors | -0.53 |
| dummies with one column's as and ps | -0.52 |
| switch as one ng=2 device | +1.20 |

The schematic with ng=2 and ng=1 gives +1.04 mV. The held dummy must therefore be trimmed again on the extracted block.

## Fix
Both dummies are now 15 um, one finger each, which is exactly half the switch. On the extracted block the pedestal at env 0.15 V reads +0.04 mV at tt, +0.03 mV at ss_hot and +0.06 mV at ff_cold, and hold_error_floor reads 0.065, 0.035 and 0.19 mV (`signoff sim signoff/cal_sample_hold.toml sample_hold_floor`, 2026-12-24). blk_sample_hold with the drawn block and the schematic comparator gives a hold error of 0.06 mV at tt and 0.42 mV at ff_hot, where the droop of held at 0.15 V dominates (`signoff sim signoff/uwb_lna.toml blk_sample_hold` at the five corners, the same day).

## Runs
`signoff run signoff/cal_sample_hold.toml -j 2` and `signoff sim signoff/cal_sample_hold.toml sample_hold_floor --corner tt --schematic` on the files as committed with this note. The blk_sample_hold figures come from `signoff sim` with a scratch copy of signoff/uwb_lna.toml that lists the layout of cal_sample_hold.
