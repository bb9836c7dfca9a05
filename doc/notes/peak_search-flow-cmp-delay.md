# cmp input delay in the flow constraints

## Seen
The first flow constraints bounded cmp at 4 ns after the clock edge that raises compare, and the flow reported 4.64 ns of setup slack at the slow corner (`signoff sim signoff/uwb_lna.toml flow --corner tt`, 2026-12-23). The comparator's slowest decision in blk_comparator is 7.7 ns (slow_cold crossing, doc/crossings.md), and the logic testbench's comparator model decides after 7.4 ns, so the constraint timed a path that the circuit does not have.

## Cause
The 4 ns bound was written before the comparator's decision time was read from its bench. The constraint must hold the slowest decision plus the pin buffers on compare, or the flow can leave the cmp paths short of the time that the real comparator takes.

## Fix
The maximum input delay of cmp is now 8.0 ns (7.7 ns of decision and 0.3 ns for the pin buffers). `make flow` on 2026-12-23 then gave setup slack 0.83 ns (slow) and 1.40 ns (fast), hold slack 0.38 and 0.13 ns, and no router violation.
