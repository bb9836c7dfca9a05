# Extension MIM of the drawn cascode

## Seen

The first drawn lna_cascode kept the schematic's 9.3 um extension MIM. On its extracted netlist, cascode_ft gave an effective fT of 28.76 GHz at ss_hot (2026-12-23), below the 30 GHz that the design holds there. The schematic without wire loads gave 30.25 GHz at the same corner.

## Cause

Magic finds 26 fF on base in the drawn block (13 fF to emit, 12 fF to gnd and 1.4 fF to mid), where the schematic estimated 10 fF. About half of it lies in the npn13G2 PCell's own base bars beside the emitter strap. A scratch extraction of a bare row of units gave 1.4 fF to the emitter and 1.0 fF to the substrate for each unit, so no change to the wiring can remove that part. Narrowing the base bus and moving the extension MIM up to it saved only about 3 fF.

## Fix

The extension is now 8.3 um square (105 fF, from 130 fF), so that the base wiring takes over part of its job. The table gives cascode_ft from `signoff sim signoff/lna_cascode.toml cascode_ft --schematic` and from `signoff run signoff/lna_cascode.toml` (extracted), both on 2026-12-23.

| Corner | Schematic, no wire loads | Extracted |
|---|---|---|
| tt | 48.02 GHz | 45.50 GHz |
| ss_hot | 31.74 GHz | 30.25 GHz |
| ff_cold | 70.36 GHz | 66.23 GHz |

Note that the margin at ss_hot is under 1%, so every fF added to base in a later layout change must be taken back from the extension.

The input ladder was not retuned. rf_high at tt with the drawn block (`signoff sim signoff/uwb_lna.toml rf_high --corner tt`, 2026-12-23) gives the figures below, against the schematic run of the same day with the 9.3 um extension and estimated wire loads.

| Figure | Schematic, 9.3 um | Drawn, 8.3 um |
|---|---|---|
| s21_db | 16.85 dB | 16.94 dB |
| nf_max_db | 2.19 dB | 2.17 dB |
| s11_max_db | -11.50 dB | -11.28 dB |
| mu_min | 1.015 | 1.015 |
