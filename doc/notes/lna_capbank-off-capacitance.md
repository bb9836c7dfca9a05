# Off capacitance of the drawn capacitor bank

## Seen

On the extracted layout, the bank with every switch off reads 365 fF at 8.2 GHz, against 215 fF on the schematic without wire loads and 238 fF in the tank budget, which carried 1 fF on each drain and 10 fF on the tank. The fine LSB falls from 107.7 to 102.1 fF, and the tank at code 4 rises from 646 to 773 fF in the high band and from 2520 to 2585 fF in the low band (capbank_lsb, tt, 2026-12-23).

The extracted bank was also run through blk_capbank from a scratch configuration that gives lna_capbank its layout (tt, ss_hot and ff_cold, 2026-12-23). The high band resonates at 8.2 GHz near code 3.0 at tt, 2.5 at ss_hot and 3.5 at ff_cold, against 4.0 and 3.6 in the budget. The low band centres near code 3.3 at tt and 1.5 at ss_hot, against 3.8 and 2.0, and code 7 at ff_cold tunes it to 4.31 GHz.

In rf_high and rf_low with the extracted bank and the other blocks on their schematics (2026-12-23), the best code at the tone moves as below. The schematic column is netlist/lna_capbank.spice without its former wire loads. At both slow corners the low band's best code is now at the end of the range, where codes 0 and 1 differ by 0.03 dB.

| Band, corner | Best code, schematic | Best code, extracted |
|---|---|---|
| High, tt | 4 | 2 |
| High, ss_hot | 3 | 2 |
| Low, ss_hot | 1 | 0 |
| Low, ss_cold | 1 | 0 |
| Low, ff_hot | 6 | 5 |
| Low, ff_cold | 6 | 5 |

| Corner | LSB, schematic | LSB, extracted | Off bank, extracted |
|---|---|---|---|
| tt | 107.7 fF | 102.1 fF | 365 fF |
| ss_hot | 116.6 fF | 110.7 fF | 377 fF |
| ff_cold | 96.8 fF | 91.5 fF | 354 fF |

## Cause

Each switch drain carries 7 to 8.5 fF of wiring to ground rather than 1 fF. About 4 fF of it is the sidewall coupling between the drain and source strips of the eight-finger switch in Metal1, about 2.3 fF is the Metal5 bottom plate, and about 1 fF is the via stack from Metal1 to Metal5. An off switch adds this to its own off capacitance, in series with the MIM, so an off fine unit shows about 7 fF more and an off band unit about 9 fF more. The tank node has 28 fF to ground, mostly the fringe of the MIM top plates, and 17 fF to the drains.

## Fix

The layout was left as drawn, because the strips and plates are the kit's PCells and the remaining wiring is a few tenths of a femtofarad per unit. The band MIMs were cut from 12.9 to 12.5 um, in netlist/lna_capbank.spice and in layout/lna_capbank.py, which takes about 120 fF from the band branch and moves the low band up by one code. In rf_low with both blocks drawn (every corner, 2026-12-23) the best code at 4.4 GHz is now 3 and 4 (equal) at tt, 1 at ss_hot and ss_cold, and 6 at ff_hot and ff_cold, so every corner keeps at least one code on each side of its best.

The high band was not moved. Its best code in rf_high with both blocks drawn is 2 at tt, ss_hot and ss_cold and 3 at ff_hot and ff_cold. Raising it by one code would need about 105 fF less fixed capacitance or a 15% smaller L_T, which would cost gain in both bands. Two codes remain below the slowest corner's best, and each is a 7% step of f0, which covers the low band's MIM spread with room to spare.
