# Pins beside the power ring in the flow

## Seen

The first run of flow/run_flow.sh (make flow, 2026-12-23) ended with no router violation, but the detailed router needed 31 passes and 78 s of the 118 s run. From the fourth pass on, one Metal3 spacing violation stayed between the clk pin and VDD at the right edge of the die (124.4 to 124.7 um in x, 45.5 um in y).

## Cause

The pin placer put clk on Metal3 at the right edge. The Metal1 rails run out to the ring on TopMetal1 at both side edges, and each rail's via stack up to the ring has a Metal3 pad there, so a side pin can land within spacing of a stack. The top and bottom edges carry the ring on TopMetal2 only, with no stacks down to Metal3.

## Fix

config.mk passes `-exclude left:* -exclude right:*` to place_pins, so every pin is placed on the top or bottom edge. The router then reached zero violations in its fourth pass, and the whole run took 74 s on 2 cores with the same slack signs (setup 4.64 and 4.85 ns, hold 0.39 and 0.14 ns at the slow and fast corners).
