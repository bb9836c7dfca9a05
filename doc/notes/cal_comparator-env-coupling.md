# held follows env through the comparator's common source

## Seen
The first version of the comparator with an always-on tail (see cal_comparator-offset.md) moved held by 7.1 mV when env stepped 150 mV below it, and by 2.3 mV when env stepped 50 mV above it. held came back to within 0.05 mV once env returned. These were scratch runs at tt with held sampled at 0.40 V and compares every 50 ns. In blk_sample_hold at tt the same effect read as 7.06 mV of droop_down.

## Cause
With the pair always on, cs sits one Vsg above the mean of the two gates. While the input switches are closed, held is tied to gn, and the inn device's gate-source capacitance couples it to cs. held therefore follows half of every env change through that capacitance, divided by the 2 pF hold capacitor and the gate MIM. The charge on held does not change, so the shift is undone when env comes back.

## What was tried
Each input device was given its own tail source, with a PMOS switch that joined the two sources only during the compare. This removed the coupling (under 0.02 mV in the same scratch run), but joining the sources divides the input difference by the gate's capacitive divider, which is about 0.4. In a scratch run at tt with env at 0.25 V the threshold rose from about 4 mV to 6.8 mV, and the latch's offset referred to the input would rise by the same factor, so this was dropped.

## Decision
The shared tail stays. The compare sees env against held plus a fraction k of (env minus held), which is the same as a threshold larger by the factor 1/(1 - k) against the sampled level. blk_sample_hold reads k as 5.3% at tt, 3.8% to 4.2% at the ss corners and 6.2% to 7.1% at the ff corners, which adds 0.2 mV to 0.3 mV to the threshold. Because held keeps its charge, no level is lost, and the search still never walks down.

blk_sample_hold now reads the coupling as coupling_down_pct and coupling_up_pct, once each env step has settled, and starts its droop windows from there, so droop reads only leakage.

## Runs
`signoff sim signoff/uwb_lna.toml blk_sample_hold --corner CORNER` at each corner, 2026-12-23, on the netlists as committed with this note. The scratch runs named above were made on copies of the testbenches.
