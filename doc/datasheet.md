# swallow-tune datasheet

swallow-tune is a band-switchable ultra-wideband low-noise amplifier on IHP SG13G2 for an automotive UWB ranging receiver. It covers 3.25 to 5.6 GHz (low band) or 6 to 10.4 GHz (high band), and drives the next mixer as a 50 ohm port. The load of its npn13G2 cascode is an LC tank whose capacitance is switched by a band branch and a 3-bit fine bank. After reset and after each band change, the IP trims the fine bank itself: your system loops a tone at the band centre into the input, and a peak search keeps the code with the largest detected level.

## Signal path

The input is a third-order ladder match (C_in, L_sh, L_b) into Q1 with inductive emitter degeneration (L_e). Q1 and Q2 form a cascode whose collector is the tank node. The tank is the 0.5 nH coil L_T to vcc, R_Q (about 110 ohm) and the capacitor bank. Each bank branch is a MIM in series with a wide NMOS switch whose gate is fed through a 42 kohm rhigh resistor, so an off switch shows Cgd in series with Cgs and a wide, low-resistance switch keeps the tank Q high. An emitter-follower buffer drives rf_out. The coils are lumped models with a Q of 15 at 6 GHz and sit outside the drawn core.

The calibration loop hangs on the tank. A preamp and emitter-follower rectifier (cal_detector) give env, a level that rises about 22 mV for each dB of gain at the tone. A sample-and-hold (cal_sample_hold) keeps the level of the best code so far on held, and a StrongARM comparator (cal_comparator) with a designed threshold of about 3 to 5 mV tells whether the code under test beats it. peak_search steps the codes and applies the winner.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | 50 ohm, DC blocked | RF input |
| rf_out | output | 50 ohm, DC blocked | to the mixer |
| vcc | supply | 1.5 V +-5% | RF supply |
| vdd_logic | supply | 1.2 V +-10% | logic, switch gates, sample-and-hold, comparator |
| gnd | supply | 0 V | the one ground, also the substrate |
| iref | input | 100 uA into the pin, 1.23 V at tt (1.39 V at ss_cold) | reference current; the pin carries a 10 pF snubber |
| band | input | vdd_logic CMOS, asynchronous | 0 selects the low band, 1 the high band |
| clk | input | vdd_logic CMOS, 100 MHz | search clock |
| rst_n | input | vdd_logic CMOS | asynchronous assert, synchronous release |
| tone_ready | input | vdd_logic CMOS, asynchronous | low while the tone is not ready, high once it is present at rf_in |
| busy | output | vdd_logic CMOS | high while a search runs or waits for tone_ready |

## Operating conditions

| Quantity | Range |
|---|---|
| vcc | 1.425 to 1.575 V |
| vdd_logic | 1.08 to 1.32 V |
| Junction temperature | -40 to 125 C |
| Source and load | 50 ohm |
| Calibration tone | 8.2 GHz (high band) or 4.4 GHz (low band), -30 dBm available from 50 ohm |
| Clock | 100 MHz |

## Calibration sequence

1. Apply both supplies and iref. Hold rst_n low.
2. Release rst_n. The release is synchronised to clk. busy rises and the bank holds code 4 on the band given by the `band` pin.
3. Loop the tone at the band centre into rf_in. Drive tone_ready low for at least three clock cycles, then high once the tone is present at rf_in. Apply iref and both supplies at least 500 ns before tone_ready rises, so that the reference has charged its snubber.
4. The search starts only after it has seen tone_ready low and then high. It samples code 4, then compares codes 5, 6, 7, 0, 1, 2 and 3 in turn against the best so far, with two settle cycles for each code. It takes at most 41 clock cycles (410 ns at 100 MHz).
5. The search applies the best code and drops busy. You can then remove the tone and drop tone_ready.

After a change of `band`, the search starts again from step 2: busy rises, the bank returns to code 4 on the new band, and the search waits for tone_ready to be seen low and then high. A tone_ready left high from the previous band does not start it. A low of tone_ready during a running search ends it and returns the bank to code 4, so a band change with its drop of tone_ready restarts the search on the new band. A band change while tone_ready stays high is taken when the running search ends, and the next search then waits for tone_ready to be seen low and then high. A search whose tone never comes keeps waiting at code 4 with busy high.

## Results

RESULTS

## Curves

CURVES

## Limitations

LIMITATIONS
