# Tank budget

The LNA load is the 0.5 nH coil L_T in parallel with the capacitor bank (lna_capbank), the cascode's Q2, the buffer input, the detector tap, R_Q and the tank wiring. The bank has one band branch and a 3-bit binary fine bank. Every branch is a MIM from the tank to the drain of an sg13_lv_nmos switch whose source is grounded. The gate is driven through a 42 kohm rhigh, so an off switch shows Cgd in series with Cgs (and Cgb) rather than Cgd alone. This follows "A 0.18 um 3.25-5.6 GHz and 6-10.4 GHz Band Switchable Low Noise Amplifier", section II (Proposed switching capacitor). With the gate floating, the off capacitance of the 40 um unit switch is 0.39 fF/um at 8.2 GHz, against 0.53 fF/um with the gate held at ground (scratch AC deck at tt), so a wider, lower-ron switch fits in the high band.

An off switch has its drain held at vdd_logic through a second 42 kohm rhigh, and an on switch has it at ground. The drain resistor is driven from the complement of the gate drive, so the tank swing can neither forward-bias the drain junction nor turn the switch on. The inverters that make both drives are inside the block and run from vdd_logic.

## Ports

| Port | Level | Function |
|---|---|---|
| tank | vcc DC, RF | top plates of every branch MIM |
| band | vdd_logic CMOS | 1 selects the high band (band branch off), 0 the low band (band branch on) |
| code2, code1, code0 | vdd_logic CMOS | binary fine code, code2 is the MSB, 1 turns a bit on |
| vdd_logic | 1.2 V +-10% | inverters and drain bias |
| gnd | 0 V | switch sources, substrate |

## Sizes

The fine bank and the band branch use the same unit switch, repeated. Bit k has 2^k fine units and the band branch has eight band units, each with its own gate and drain resistor. Splitting the band branch keeps each gate time constant near 4 ns and each drain time constant near 16 ns.

| Item | Fine unit | Band unit |
|---|---|---|
| MIM (cap_cmim) | 9 x 9 um, 123 fF | 12.9 x 12.9 um, 252 fF |
| Switch (sg13_lv_nmos) | 40 um / 0.13 um, 8 fingers | same |
| Gate and drain resistors (rhigh) | 0.5 x 13 um, 42 kohm (25 kohm at ff_hot) | same |
| Instances | 1, 2 and 4 for code0, code1 and code2 | 8 |
| Estimated wire load | 1 fF on each drain, 10 fF on the tank | |

## Budget

The figures come from the blk_capbank testbench at the corner named in each column. The bank is measured alone at the band centre (c_*_ff). For the resonance, the bench adds the coil and an 86 fF MIM standing in for the fixed loads (f0_*), and for the loaded tank a 125 ohm rppd standing in for R_Q (rt_*, z_tone_*). The detector load comes from blk_detector.

| Quantity | High band, tt | High band, ss_hot | Low band, tt | Low band, ss_hot |
|---|---|---|---|---|
| Tank capacitance needed (L_T = 0.5 nH) | 754 fF | 754 fF | 2617 fF | 2617 fF |
| Bank with every switch off (c_off_ff) | 238 fF | 249 fF | 238 fF | 249 fF |
| Band branch, net on minus off (net_band_ff) | off | off | 1863 fF | 2009 fF |
| Fine bank at code 3.5, net | 374 fF | 405 fF | 377 fF | 415 fF |
| Q2, buffer, detector tap, R_Q and wires | 85 fF | 85 fF | 85 fF | 85 fF |
| Margin | 57 fF | 15 fF | 54 fF | -141 fF |
| Centre code at 8.2 or 4.4 GHz (from f0_*) | 4.0 | 3.6 | 3.8 | 2.0 |
| Fine LSB, net on minus off (net_bit0_*_ff) | 107 fF | 116 fF | 108 fF | 119 fF |
| Relative step near the centre | 6.5 to 8.1% | 6.4 to 7.9% | 2.0 to 2.2% | 2.3 to 2.5% |
| f0 over codes 7 to 0 (f0_*_code7, code0) | 6.86 to 12.51 GHz | 6.59 to 12.16 GHz | 4.13 to 4.80 GHz | 3.96 to 4.63 GHz |
| Branch Q, on minus off (q_bit0_high, q_band_low) | 9.2 | 5.6 | 8.9 | 5.4 |
| Bank Q at the band centre, code 4 (q_*_code4) | 12.8 | 8.0 | 10.4 | 6.4 |
| R_T and loaded Q at code 4 (rt_*_code4) | 83 ohm, 3.2 | 76 ohm, 3.1 | 48 ohm, 3.5 | 40 ohm, 3.1 |
| Worst code against the best at the tone (spread_*_db) | 6.0 dB | 6.5 dB | 1.0 dB | 2.0 dB |

The detector tap is 18 fF of the 85 fF at tt and 19 fF at ss_hot (tank_load_ff), with 3.6 and 2.7 kohm in parallel (tank_load_kohm). The rest of the 85 fF is an estimate until Q2, the buffer and the wiring are extracted.

The tank closes at both corners. At ss_hot every MIM is 10% larger, so the centre moves from code 4.0 to 3.6 in the high band and from 3.8 to 2.0 in the low band. The other corners also keep the best code inside the range. The best code at the tone is 3 at ss_cold and 4 at ff_hot and ff_cold in the high band, and 1 at ss_cold and 6 at ff_hot and ff_cold in the low band. Code 7 at ff_cold still tunes the low band to 4.34 GHz, which leaves about 1.3% of range at that end.

The margin at tt is 57 fF against about 80 fF in the plan, because the off capacitance is 238 fF rather than 220 fF. That includes the 10 fF wire load on the tank. The fine bank was kept at about 107 fF a step, so the high band's worst code still loses 6 dB and the low band's 1 dB at typical, against the 3 dB and 0.8 dB that the search needs.

## Detected level per code step

The detector slope from blk_detector at a tank swing of 70 mV is 28.0 mV/dB at 8.2 GHz and 29.3 mV/dB at 4.4 GHz (tt). A copy of that deck with the swing lowered to 53 mV, the worst corner's swing at -30 dBm, gives 19.4 and 21.7 mV/dB at ss_hot. The table multiplies these slopes by the change of the loaded tank impedance at the tone between neighbouring codes (z_tone_*).

| Band, corner | Best code | Step to the better neighbour of the best | Step to the worse neighbour | Smallest step over the codes |
|---|---|---|---|---|
| High, tt | 4 | 0.46 dB, 13.0 mV | 1.17 dB, 32.9 mV | 0.46 dB, 13.0 mV |
| High, ss_hot | 3 | 0.64 dB, 12.4 mV | 1.16 dB, 22.5 mV | 0.64 dB, 12.4 mV |
| Low, tt | 3 | 0.02 dB, 0.5 mV | 0.16 dB, 4.8 mV | 0.02 dB, 0.5 mV |
| Low, ss_hot | 1 | 0.02 dB, 0.5 mV | 0.13 dB, 2.9 mV | 0.02 dB, 0.5 mV |

In the high band every LSB step moves env by at least 12 mV, well above the comparator's 4 mV threshold. In the low band the steps near the peak are 0.5 to 6 mV, so the search can stop one or two codes short of the best. A code that fails to win can be better than the held one by at most the effective threshold over the slope, which is 0.36 dB for 7 mV at 19.4 mV/dB. At tt, codes 3 and 4 differ by only 0.02 dB. In the low band at ss_hot, code 4 (the first sample) is 0.51 dB below the best code, and code 3 beats it by 6.8 mV, so the search leaves code 4.

## Switching

A scratch transient of the bank (band and code2 stepped together at 10 ns, tank on the coil and R_Q stand-in) shows the band gates within 50 mV of ground 12 ns after the step at tt and 15 ns at ss_cold, and the code2 gates within 50 mV of vdd_logic after 11 and 15 ns. The band units' drains charge toward vdd_logic through their rhigh and the 252 fF MIM with a time constant of about 16 ns at tt and 25 ns at ss_cold, and are within 50 mV of vdd_logic 57 ns after the step at tt. The off capacitance of a band unit changes by 0.19 fF for each 100 mV of drain voltage, so at the first sample, 50 ns after a band change, the tank is at most 3 fF away from its final value. That is under 3% of a fine step. This transient is a scratch run and is not one of the signoff benches.

## Limitations

The switch on-resistance rises at 125 C and with the 1.08 V gate drive, so at ss_hot the branch Q falls from 9.2 to 5.6 for the fine bits and from 8.9 to 5.4 for the band branch, and the bank Q at code 4 falls to 8.0 (high band) and 6.4 (low band). With the 125 ohm R_Q stand-in, R_T at code 4 falls from 83 to 76 ohm and from 48 to 40 ohm. That costs 0.7 dB of S21 in the high band and 1.6 dB in the low band at ss_hot. The plan's tank figures are typical values, so the S21 rows at ss_hot must be checked with the bank in place. A wider unit switch would raise the Q but would add off capacitance that the high band cannot hold, so the loss must be carried by the S21 budget of the signal path.
