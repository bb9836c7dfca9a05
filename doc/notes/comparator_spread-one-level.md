# One-level comparator bench gave no value

## Seen
The first run of blk_comparator_spread, the comparator bench cut down to the 0.15 V level for the 16 mismatch samples (`signoff sim signoff/uwb_lna.toml blk_comparator blk_comparator_spread --corner tt --samples 16`, 2026-12-24), ran the whole transient of every sample and then printed no threshold. signoff reported row comparator_spread as not measured, with "Error: indexing a scalar (segment_start)" in each run log.

## Cause
The shared control code of benches/blocks/comparator.inc sizes its vectors by the number of levels. With one level, `vector(1)` is a scalar to ngspice, and a scalar cannot be indexed, so `segment_start[0]` failed.

## Fix
The vectors get two slots when the deck asks for one level, and the loop still runs over the levels that the deck sets. The rerun gave a threshold sigma of 0.6406 mV over 16 samples, the same to the last digit as the four-level bench, and every sample's threshold matched to 0.1 uV.
