# Held follows env through the comparator's common source

## Seen
blk_sample_hold at tt showed held rising by 2.4 mV over the 410 ns hold, with env 150 mV below held, where leakage could only pull it down.

## Cause
During reset the comparator's common source cs floated near the lower gate plus one threshold. A step on env moved cs, and cs moved held through the inn device's gate capacitance. Each compare then left cs at a level set by env, so held kept an env-dependent offset.

## Fix
cs is reset to ground with the other internal nodes, so every compare starts and ends in the same state. The same run now shows under 0.05 mV of droop.
