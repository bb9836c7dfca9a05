# Comparator threshold from a finger ratio

## Seen
The first comparator set its threshold with 17 input fingers on inp against 16 on inn. With a 20 uA tail it gave 3.6 mV at tt, but the decision took 5 ns. With the tail raised to 100 uA for speed, the threshold fell to -0.2 mV. An imbalance of the integration MIMs on dn kept a threshold, but it ran from 2.8 mV (ss_cold, env at 0.40 V) to 5.5 mV (ff_hot), which is too wide for the 3 to 6 mV window. These runs were a scratch copy of blk_comparator at tt, and blk_comparator at ss_cold.

## Cause
A StrongARM decides on which drain node charges faster. The drain capacitance scales with the finger count just as the current does, so a width ratio cancels itself once the drain capacitance dominates. Any threshold made by a current or capacitance ratio is also multiplied by the pair's Id/gm, which moves with temperature, supply and inversion level.

## Fix
The threshold is now a charge step. Once the input switches have opened, thr_clk rises by vdd_logic and lifts gn through a 2.1 fF MIM against about 0.67 pF. The step is a MIM ratio times the supply, so blk_comparator read 3.8 to 4.6 mV at every corner with env at 0.25 to 0.40 V. With the wider input switches and env stepped through 0.25, 0.38 and 0.50 V, it reads 4.12 to 4.23 mV at tt and 3.80 to 3.92 mV at ss_cold. The tail no longer needs a current source. The decision at the trip point takes 1.3 to 1.8 ns at tt, and at ss_cold it takes 2.9 ns with env at 0.38 V and 7.9 ns at 0.50 V, where the pair has the least overdrive.

The tail has since become an always-on current source to bring down the offset, and the threshold MIM is now 4.6 fF against about 1.25 pF (see cal_comparator-offset.md).
