# Re-arming the search on tone_ready

## Seen

A search must now see tone_ready low and then high after reset or a band change. The first version of that rule cleared the arming flag on every band change in WAIT_TONE. calibrate_high at tt (signoff sim, 2026-12-23) then never started its search: busy stayed high and the code stayed at 4 for the whole 490 ns, and calibrate_post reported that busy never fell.

## Cause

band_on resets to 0, so with the band pin high the synchronised band arrives as a band change three cycles after reset is released. The bench holds tone_ready low only until 40 ns, so the synchronised low of tone_ready reached the search on that same edge, and the band change cleared the flag that the low had just set. The synchroniser of tone_ready resets high, so no earlier low was seen.

## Fix

A band change now sets the flag from the synchronised tone_ready of the same edge, so a low seen on the edge that takes the new band counts. A tone_ready held high across the band change still leaves the search waiting at code 4. An Icarus scratch bench ran both orders (band pin high from reset with a short low of tone_ready, and tone_ready held high across reset and across a band change), and blk_cosim keeps the held-high case as the row tone_rearm.
