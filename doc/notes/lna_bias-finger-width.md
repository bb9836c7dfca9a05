# Reference pin lowered by wide fingers

## Seen

The first redraw of lna_bias with fewer fingers drew the PMOS level shifter (xmps, 40 um by 0.3 um) as two 20 um fingers and the NMOS follower (xmh, 80 um by 0.3 um) as four 20 um fingers, at the same total width and length as before. `signoff sim signoff/uwb_lna.toml blk_bias` at the five corners (2026-12-24, not committed) then put the iref pin about 0.1 V lower at every corner: 0.68 V instead of 0.78 V at tt, and 0.45 V instead of 0.55 V at ff_hot, where it sat 0.24 V under vb_sink. Every row was still met, but the reference npn ran closer to saturation, and the cascode current rose by 0.8% at tt.

## Cause

The kit's PSP model takes the width of one finger into its threshold. A scratch operating point at tt gives:

| Device | Current | 5 um fingers | 10 um fingers | 20 um fingers |
|---|---|---|---|---|
| xmps, VSG | 6.5 uA | 0.353 V | 0.354 V | 0.396 V |
| xmh, VGS | 110 uA | 0.321 V | 0.306 V | 0.289 V |

The pin sits at vb_sink plus the follower's VGS minus the shifter's VSG. With 20 um fingers, the follower lost 32 mV and the shifter gained 43 mV, and the extra rhigh current that the lower follower node draws added a few millivolts more.

## Fix

The shifter is drawn as four 10 um fingers, whose VSG matches the old 5 um fingers. The follower keeps its four 20 um fingers, because its lower VGS gives the shift node more room at ss_cold (113 mV against 72 mV below vcc). The pin is then about 50 mV lower than with the first layout (0.73 V at tt, 0.50 V or 0.18 V under vb_sink at ff_hot), and the extracted block holds 14 MOS fingers. The 1:1 mirror's fingers are 10 um wide, and both of its devices shift together.
