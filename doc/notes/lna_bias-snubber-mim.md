# Snubber MIM over the kit's largest MIM

## Seen

The first drawn lna_bias failed DRC with one MIM.g error on the pin snubber's MIM (signoff run signoff/lna_bias.toml --only drc,lvs, 2026-12-23). The schematic gave it as one 81.6 um square.

## Cause

MIM.g allows at most 5625 um2 in one MIM device, and the snubber's 10 pF needs 6659 um2. netgen merges parallel MIMs by adding their areas and perimeters, each within 1%, so the layout cannot split the device unless the schematic does too.

## Fix

The schematic now gives the snubber as two parallel MIMs of 81.6 um by 40.8 um (xcsnuba, xcsnubb), so the area is unchanged. The two halves add 163 um of edge, or about 6.5 fF at the model's 40 aF/um against 10 pF. The drawn halves are stacked with their top plates joined on TopMetal1 and their bottom plates on Metal5. DRC and LVS then pass.

Note that uwb_lna.spice's 80 um vb_in MIM (6400 um2) is over the same limit, and it must be split in the same way if it is ever drawn.
