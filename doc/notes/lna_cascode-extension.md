# Size of the Cbe extension

## Seen

The first extension MIM was sized from the intrinsic fT of a single npn13G2 near its peak (about 300 GHz at 2 mA per Nx). Q1's extended Cbe came out at 220 fF, and rf_high at ss_hot (scratch copy, stand-in detector load) gave a worst NF of 5.2 dB at 10.4 GHz.

## Cause

Q1 runs at 100 uA per Nx, the density of the bias reference, where the junction capacitance dominates. A scratch h21 run of the five Nx=10 units with no extension gave only 58 GHz at tt and 36 GHz at ss_hot. With 220 fF added, the effective fT at ss_hot was well under 30 GHz, and the collector noise term (f/fT)^2 set the NF at the top of the band.

## Fix

The extension is now 130 fF (9.3 um square). blk_cascode reports an effective fT of 44.9 GHz at tt and 29.8 GHz at ss_hot, and the input ladder was retuned with it. The worst NF at ss_hot is now 3.9 dB (rf_high) and 3.8 dB (rf_low).
