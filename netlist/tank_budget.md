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
| MIM (cap_cmim) | 9 x 9 um, 123 fF | 12.5 x 12.5 um, 237 fF |
| Switch (sg13_lv_nmos) | 40 um / 0.13 um, 8 fingers | same |
| Gate and drain resistors (rhigh) | 0.5 x 13 um, 42 kohm (25 kohm at ff_hot) | same |
| Instances | 1, 2 and 4 for code0, code1 and code2 | 8 |
| Wiring | extracted from layout/lna_capbank.py, 7 to 8.5 fF on each drain | same |

## Budget

The figures come from the blk_capbank testbench with the bank extracted from its layout (signoff sim at tt and ss_hot, 2026-12-23). The bank is measured alone at the band centre (c_*_ff). For the resonance, the bench adds the coil and an 86 fF MIM standing in for the fixed loads (f0_*), and for the loaded tank a 125 ohm rppd standing in for R_Q (rt_*, z_tone_*). The model's load decks (benches/model, model bench at tt, 2026-12-23) have since measured these fixed loads one by one: 119 fF at 8.2 GHz and 125 fF at 4.4 GHz (buffer input 57 fF, cascode output 32 to 37 fF, detector 17 to 19 fF, wiring 10 fF, R_Q 2 fF). The stand-in is therefore about 35 fF low, which is a third of a fine step and matches the whole circuit's best codes sitting below the centre codes of this table.

| Quantity | High band, tt | High band, ss_hot | Low band, tt | Low band, ss_hot |
|---|---|---|---|---|
| Tank capacitance needed (L_T = 0.5 nH) | 754 fF | 754 fF | 2617 fF | 2617 fF |
| Bank with every switch off (c_off_ff) | 363 fF | 375 fF | 363 fF | 375 fF |
| Band branch, net on minus off (net_band_ff) | off | off | 1692 fF | 1832 fF |
| Fine bank at code 3.5, net | 357 fF | 387 fF | 361 fF | 399 fF |
| Q2, buffer, detector tap, R_Q and wires (stand-in) | 86 fF | 86 fF | 86 fF | 86 fF |
| Margin | -52 fF | -94 fF | 115 fF | -75 fF |
| Centre code at 8.2 or 4.4 GHz (from f0_*) | 3.0 | 2.6 | 4.4 | 2.6 |
| Fine LSB, net on minus off (net_bit0_*_ff) | 102 fF | 111 fF | 103 fF | 114 fF |
| Relative step near the centre | 6.6 to 7.6% | 6.8 to 7.9% | 2.0 to 2.2% | 2.1 to 2.3% |
| f0 over codes 7 to 0 (f0_*_code7, code0) | 6.58 to 10.63 GHz | 6.34 to 10.39 GHz | 4.19 to 4.85 GHz | 4.02 to 4.68 GHz |
| Branch Q, on minus off (q_bit0_high, q_band_low) | 8.6 | 5.3 | 9.1 | 5.5 |
| Bank Q at the band centre, code 4 (q_*_code4) | 14.6 | 9.1 | 11.2 | 6.9 |
| R_T and loaded Q at code 4 (rt_*_code4) | 83 ohm, 3.2 | 77 ohm, 3.0 | 50 ohm, 3.6 | 42 ohm, 3.0 |
| Worst code against the best at the tone (spread_*_db) | 6.9 dB | 8.3 dB | 1.2 dB | 1.7 dB |

The drawn bank carries 7 to 8.5 fF of wiring on each switch drain, against the 1 fF that the schematic first estimated, so its off capacitance is 363 fF rather than 238 fF (doc/notes/lna_capbank-off-capacitance.md). The high band therefore centres near code 3.0 at tt and 2.6 at ss_hot, and the margin of the fixed loads is negative in that band. The band MIMs were cut from 12.9 to 12.5 um to move the low band up by about one code. In the whole circuit the best code at 4.4 GHz is 1 at both slow corners and 6 at both fast corners (rf_low, every corner), and at 8.2 GHz it is 2 at tt and at the slow corners and 3 at the fast ones (rf_high).

The fine bank was kept at about 102 fF a step, so the high band's worst code still loses 6.9 dB and the low band's 1.2 dB at typical, against the 3 dB and 0.8 dB that the search needs.

## Detected level per code step

The detected level of every code comes from the calibration runs with both drawn blocks extracted, taken in the last 41 tone periods of each code's search step (calibrate_high and calibrate_low, signoff sim at tt and ss_hot, 2026-12-23). The slope near the peak is the change of env over the change of gain between the best code and each neighbour.

| Band, corner | Best code | Better neighbour of the best | Worse neighbour | Slope near the peak |
|---|---|---|---|---|
| High, tt | 2 | code 3: 0.35 dB, 7.7 mV | code 1: 0.94 dB, 24.2 mV | 22.3 mV/dB |
| High, ss_hot | 2 | code 1: 0.27 dB, 7.7 mV | code 3: 1.25 dB, 26.7 mV | 21.4 mV/dB |
| Low, tt | 3 | code 4: 0.04 dB, -0.1 mV | code 2: 0.11 dB, 3.3 mV | 30 mV/dB (code 2) |
| Low, ss_hot | 1 | code 2: 0.06 dB, 1.1 mV | code 0: 0.08 dB, 2.0 mV | 18.6 mV/dB |

The two best high-band codes lie only 7.7 mV apart at both corners, so the step alone does not hold the calibration rows. A code that fails to win can be better than the held one by at most the effective threshold over the slope near the peak. For the 7 mV budget of the effective threshold this bound is 0.33 dB in the high band (21.4 mV/dB at ss_hot) and 0.38 dB in the low band (18.6 mV/dB at ss_hot). In the low band at tt, codes 3 and 4 differ by 0.04 dB and by less than 0.1 mV of env, so either can be kept. These levels come from relaxed runs (reltol 2e-3). Against reltol 1e-4 such a run misreads the env step between the two best codes by up to 2.9 mV and a code's env by up to 4.0 mV (doc/records.md, calibrate_high at ss_hot), so no term of the threshold budget finer than about 3 mV is taken from a relaxed run.

## Switching

A scratch transient of the bank (band and code2 stepped together at 10 ns, tank on the coil and R_Q stand-in) shows the band gates within 50 mV of ground 12 ns after the step at tt and 15 ns at ss_cold, and the code2 gates within 50 mV of vdd_logic after 11 and 15 ns. The band units' drains charge toward vdd_logic through their rhigh and the band MIM (252 fF in that run, 237 fF now) with a time constant of about 16 ns at tt and 25 ns at ss_cold, and are within 50 mV of vdd_logic 57 ns after the step at tt. The off capacitance of a band unit changes by 0.19 fF for each 100 mV of drain voltage, so at the first sample, 50 ns after a band change, the tank is at most 3 fF away from its final value. That is under 3% of a fine step. This transient is a scratch run and is not one of the signoff benches.

## Limitations

The switch on-resistance rises at 125 C and with the 1.08 V gate drive, so at ss_hot the branch Q falls from 8.6 to 5.3 for the fine bits and from 9.1 to 5.5 for the band branch, and the bank Q at code 4 falls to 9.1 (high band) and 6.9 (low band). With the 125 ohm R_Q stand-in, R_T at code 4 falls from 83 to 77 ohm and from 50 to 42 ohm. That costs 0.7 dB of S21 in the high band and 1.5 dB in the low band at ss_hot, which rf_high and rf_low carry at every corner with the bank extracted. A wider unit switch would raise the Q but would add off capacitance that the high band cannot hold, so the loss must be carried by the S21 budget of the signal path.
