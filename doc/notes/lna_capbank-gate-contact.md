# Inverter gate contact in the capacitor bank

## Seen

The first drawn lna_capbank failed DRC with 16 Cnt.d errors, at the gate contacts of the eight inverters (signoff run signoff/lna_capbank.toml --only drc,lvs, 2026-12-23).

## Cause

The poly pad under each input contact was 0.29 um tall, which left 0.065 um of GatPoly above and below the 0.16 um contact against the 0.07 um that Cnt.d asks for.

## Fix

The pad is now 0.30 um tall, and the Metal1 pad and Metal2 strap over it follow. DRC reports no violation.
