# Base stopper length of the drawn buffer

## Seen

The first draw of lna_buffer placed the base stopper as the schematic gives it, rppd w=20u l=0.4u. KLayout printed "Length < 0.5" while drawing, and `signoff extract signoff/lna_buffer.toml lna_buffer` (2026-12-23) failed with "xrs is rppd W=20 L=0.4 in the schematic and W=20 L=0.5 in the layout".

## Cause

The kit's rppd is at least 0.5 um long (rppd_minL in the PCell, and the 0.5 um minimum SalBlock length of rule Rppd.e). The PCell quietly draws 0.5 um for any shorter length, so the schematic's stopper could not be drawn.

## Fix

The stopper is now rppd w=23u l=0.5u in the schematic and in the layout. At 23 um the body and the two contact resistances give the same value as the old device. The table gives the resistance of each device from a scratch ngspice deck with the kit's corner libraries.

| Corner library | w=20u l=0.4u | w=23u l=0.5u | w=20u l=0.5u |
|---|---|---|---|
| res_typ | 8.70 ohm | 8.69 ohm | 10.00 ohm |
| res_wcs | 9.22 ohm | 9.26 ohm | 10.65 ohm |
| res_bcs | 8.18 ohm | 8.13 ohm | 9.35 ohm |

`signoff sim signoff/lna_buffer.toml buffer_gain --corner ss_hot --schematic` gives 0.8188 with either device, so the gain and the stopper's noise are unchanged. The wider stopper adds about 0.3 fF to the extracted capacitance of b and of in, since most of it lies in the 23 um Metal1 contact strips.
