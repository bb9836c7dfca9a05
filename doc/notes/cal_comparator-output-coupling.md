# Comparator threshold raised by the reset's coupling onto outn

## Seen
The first drawn comparator passed DRC and LVS, but on its extracted netlist the designed threshold at env 0.15 V read 9.6 to 10.0 mV over tt, ss_hot and ff_cold, against 4.0 mV on the schematic at tt. This was `signoff run signoff/cal_comparator.toml` on the first cut of the layout. In the same run the couplings onto gp and gn matched within 0.04 fF, so the gates were not the cause.

## Cause
Scratch copies of the extracted deck at tt, each with some of Magic's wiring capacitors taken out, gave:

| Wiring capacitors kept | Threshold |
|---|---|
| all | 9.8 mV |
| all but those on gp and gn | 9.8 mV |
| all but those on outp and outn | 4.6 mV |
| none | 4.2 mV |

rst coupled 3.25 fF onto outn but only 1.89 fF onto outp. rst comes down the block's right side, and its track in the latch row ran beside the outn track from the right resets out to that drop, while on the left it stopped at the resets. When rst falls, the larger kick on outn acts like a differential input at the start of every decision.

## Fix
The rst track in the latch row now runs as far to the left as to the right, and the outn track runs on past its exit by the length that the crossing of the latch outputs takes from it. The vbias track of the output row reaches both sides, and set_n and clear_n are drawn as mirror images. With these changes rst couples 3.54 fF onto both outputs, and the threshold reads 4.6 mV at tt, ss_hot and ff_cold (`signoff run signoff/cal_comparator.toml` on the committed layout).

## Still open
outp and outn still differ by 0.48 fF to gnd and 0.21 fF to vbias on the extracted netlist. The threshold sits 0.4 mV above the 4.2 mV that the same netlist gives without wiring capacitors, and the rest of the difference to the schematic comes from the extracted single fingers.
