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
| iref | input | 100 uA into the pin from a PMOS mirror on vcc; the pin sits at 0.73 V at tt and 0.90 V at ss_cold, at least 0.52 V below vcc | reference current; the pin carries a 10 pF snubber |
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

Every figure below comes from the fresh-clone run of `.ci/run` on commit ebf4e8d (2026-12-24, 07:53 to 08:16 UTC, 1383 s on 8 cores), in which every configuration in signoff/ ended in SIGNOFF PASS. The slack rows come from the same run; the flow's figures did not change from the earlier runs. The Source column says what was simulated:

- *Extracted*: transistors with every block that the bench holds simulated from its extracted layout (capacitance only). All seven blocks are drawn (lna_cascode, lna_capbank, lna_buffer, lna_bias, cal_detector, cal_sample_hold, cal_comparator), and the kit's standard cells of the pin buffers are extracted from the kit's own layouts. The coils are the project's lumped models.
- *Model*: the real-number model of model/uwb_lna_model.sv, with parameters from block simulations at the same corner.
- *RTL* and *routed*: peak_search in Icarus, and peak_search through the OpenROAD flow.

The corners are tt (1.5 V, 1.2 V, 27 C), ss_hot and ss_cold (1.425 V, 1.08 V, 125 C and -40 C, worst-case passives and HBT), and ff_hot and ff_cold (1.575 V, 1.32 V, best-case passives and HBT). Worst is the worst over the five corners unless the row says otherwise.

### RF performance after calibration

| Parameter | Condition | Typical (tt) | Worst | Worst corner | Limit | Source |
|---|---|---|---|---|---|---|
| S21 | 8.2 GHz, every code within 1 dB of the best | 16.67 dB | 14.95 dB | ss_hot | at least 12 dB | extracted |
| S21 | 4.4 GHz, every code within 1 dB of the best | 16.65 dB | 13.05 dB | ss_hot | at least 10 dB | extracted |
| NF, highest in band | 6 to 10.4 GHz | 2.13 dB | 3.69 dB | ss_hot | at most 5 dB | extracted |
| NF, highest in band | 3.25 to 5.6 GHz | 2.32 dB | 3.73 dB | ss_hot | at most 5 dB | extracted |
| NF | 8.2 GHz | 1.38 dB | | tt only | at most 3.5 dB (stretch) | extracted |
| S11, highest in band | 6 to 10.4 GHz | -11.39 dB | -9.32 dB | ff_hot | at most -6 dB | extracted |
| S11, highest in band | 3.25 to 5.6 GHz | -10.39 dB | -8.98 dB | ff_hot | at most -6 dB | extracted |
| Stability factor mu, lowest | 0.1 to 20 GHz, both bands | 1.015 | 1.0095 (at 0.1 GHz) | ff_cold | at least 1 | extracted |
| IIP3 | 8.15 and 8.25 GHz, -30 dBm each | -7.47 dBm | -9.95 dBm | ff_cold | at least -15 dBm | extracted |
| Total power | both supplies, calibrated | 16.57 mW | | tt only | at most 24 mW | extracted |

### Calibration

| Parameter | Condition | Typical (tt) | Worst | Worst corner | Limit | Source |
|---|---|---|---|---|---|---|
| Gain after calibration | whole IP, 8.2 GHz tone | 17.64 dB | 15.06 dB | ss_hot | at least 12 dB | extracted |
| Calibration error | best code's gain less the kept code's, 8.2 GHz | 0 dB | 0.25 dB | ff_cold | at most 1 dB | extracted |
| Calibration error | 4.4 GHz | 0.05 dB | 0.21 dB | ff_cold | at most 1 dB | extracted |
| Calibration error under mismatch | 5 seeds at tt, 8.2 GHz and 4.4 GHz | 0 dB and 0.04 to 0.06 dB | 0 dB and 0.064 dB | tt sample 2 | at most 1 dB | extracted |
| Calibration error at reltol 1e-4 | 8.2 GHz at ss_hot, 4.4 GHz at ff_cold | | 0 dB and 0.27 dB | | at most 1 dB | extracted (doc/records.md) |
| Gain spread over the eight codes | 8.2 GHz and 4.4 GHz tone | 6.88 dB and 0.98 dB | | tt | | extracted |
| Search time | tone_ready rising to busy falling, 8.2 and 4.4 GHz | 370 and 330 ns | | | at most 41 cycles of the search, plus the synchroniser | extracted |
| Calibration loss over 1 dB | 1000 draws of comparator offset and bank mismatch at each corner and band | 0% | 0%, worst loss 0.16 dB | ss_cold, low band | | model and RTL (doc/records.md) |

### Model and logic

| Parameter | Condition | Typical (tt) | Worst | Worst corner | Limit | Source |
|---|---|---|---|---|---|---|
| Model error against transistor S21 | 8.2 GHz, largest over the eight codes | 0.015 dB | 0.020 dB | ff_cold | at most 1 dB | model against extracted |
| Model error against transistor S21 | 4.4 GHz, largest over the eight codes | 0.039 dB | 0.065 dB | ff_cold | at most 1 dB | model against extracted |
| Failed checks of the logic testbench | 13 cases at each corner's model parameters | 0 | | | 0 | RTL |
| Outputs unknown after reset | Icarus | 0 | | | 0 | RTL |
| Setup and hold slack, slow corner | 100 MHz, 5% derate | 0.83 ns and 0.38 ns | | | at least 0 | routed |
| Setup and hold slack, fast corner | 100 MHz, 5% derate | 1.40 ns and 0.13 ns | | | at least 0 | routed |
| Detailed router violations | | 0 | | | 0 | routed |

### Bias and calibration blocks

| Parameter | Condition | Worst | Worst corner | Limit | Source |
|---|---|---|---|---|---|
| iref pin below vcc | 100 uA from a PMOS mirror on vcc | 0.53 V | ss_cold | at least 0.25 V | extracted |
| Bias start-up | iref at full value to vb_sink and the cascode current within 1% | 55 ns | ss_cold | at most 250 ns | extracted |
| Reference loop overshoot | 10 uA step of iref, 2 fF, 1 pF and 10 pF at the pin | 5.3% | ss_cold | at most 20% | extracted |
| Detector settling to 1 mV at the comparator's gate | 1 dB or 3 dB step of the 8.2 and 4.4 GHz tone | 11.8 and 12.3 ns | ss_hot | at most 14 ns | extracted |
| Comparator designed threshold | env 0.15 to 0.50 V | 4.04 to 4.48 mV | ss_cold and ff_hot | 3 to 6 mV | extracted |
| Comparator threshold sigma | env 0.15 V, 16 seeds at tt | 0.37 mV | tt | at most 0.666 mV | extracted |
| Hold error | pedestal and droop over 210 ns, env 0.15 to 0.50 V | 0.42 mV | ff_hot | at most 0.5 mV | extracted |
| env levels without a win | 0.15 to 0.50 V | 0 | | 0 | extracted |
| Coupling difference onto the comparator's gate nodes | every other net against its mirror partner | 0.056 fF | | at most 0.1 fF | extracted |
| Coupling difference onto held and env | every other net, env's ground coupling with cal_detector's | 0.034 fF | | at most 0.1 fF | extracted |

### Voltages on the thin-oxide devices

signoff does not check the voltage across a device, so the two-tone and calibrate benches print the largest gate-source, gate-drain and drain-source voltage of every sg13_lv device that reaches vcc or the tank swing, and the rows lv_voltage_twotone, lv_voltage_cal_high and lv_voltage_cal_low hold the largest of them to 1.65 V at every corner. The kit's process specification (SG13G2 Process Specification, sections 2.1 NMOS and 2.2 PMOS) allows a gate-source voltage up to 1.65 V at 125 C on its 1.2 V devices, whose drain-source breakdown is at least 2.0 V. The bank's bit 0 switch stands for every off unit switch: its drain sits at vdd_logic through the drain resistor, and the tank swing reaches it through the unit MIM. The table gives ff_cold (vcc 1.575 V, vdd_logic 1.32 V), the worst corner of every row, from the CI run named above.

| Device | Run | Gate-source | Gate-drain | Drain-source |
|---|---|---|---|---|
| Bias PMOS mirror (xmp1, xmp2) | two-tone | 0.77 V | 0.30 V | 0.52 V |
| Bias PMOS level shifter (xmps) | two-tone | 0.41 V | 0.79 V | 1.20 V |
| Bias NMOS beta helper (xmh) | two-tone | 0.35 V | 0.38 V | 0.73 V |
| Bank switch, bit 0 | two-tone | 1.33 V | 1.42 V | 1.48 V |
| Bank switch, bit 0 | calibration, high band | 1.34 V | 1.37 V | 1.40 V |
| Bank switch, bit 0 | calibration, low band | 1.34 V | 1.37 V | 1.41 V |

No device is over its rating. The bias devices print the same voltages, within 0.01 V, in all three runs.

## Curves

The curves are drawn by doc/plots/datasheet_png.py (`make datasheet-plots`) from the run named above, at tt and at ss_hot, the corner of the lowest S21. S21, S11 and NF are taken at the code that the whole-circuit calibration kept at that corner (high band: code 2 at tt and code 1 at ss_hot; low band: code 4 at tt and code 0 at ss_hot). The band is shaded, and a red line marks the limit.

![S21, S11 and NF, high band](plots/rf_high.png)

![S21, S11 and NF, low band](plots/rf_low.png)

Gain against code at both band centres, transistors (lines) against the model (crosses), from the model bench:

![Gain against code](plots/gain_code.png)

One calibration at 8.2 GHz and tt. The bank holds code 4 and held tracks env until the tone is there and the first sample closes. The search then steps codes 5, 6, 7, 0, 1, 2 and 3. Code 1 and code 2 beat held and are sampled, and the search applies code 2 and drops busy.

![Calibration run](plots/calibration.png)

The model's gain against frequency for every code and corner is in doc/records.md. The seven drawn blocks, each from its KLayout script under layout/ (`make plots`):

![lna_cascode layout](plots/lna_cascode_layout.png)

![lna_capbank layout](plots/lna_capbank_layout.png)

![lna_buffer layout](plots/lna_buffer_layout.png)

![lna_bias layout](plots/lna_bias_layout.png)

![cal_detector layout](plots/cal_detector_layout.png)

![cal_sample_hold layout](plots/cal_sample_hold_layout.png)

![cal_comparator layout](plots/cal_comparator_layout.png)

## Limitations

- The low band's best code sits only one code inside its range at the slow and fast corners (doc/records.md), and the search keeps code 0 in most mismatch draws at ss_hot.
- A calibrate run of the whole IP takes 191 to 511 s of CPU in ngspice with KLU (CI run named above), depending on the band and the corner, against the design's cap of 240 s. Each run stops 15 ns (high band) or 25 ns (low band) after busy falls, so the calibrated gain is read in the two windows of 41 tone periods just before that (doc/cpu.md).
- The calibrate runs use relaxed tolerances (reltol 2e-3). Against reltol 1e-4 they misread a code's env by up to 4 mV, and at ss_hot the relaxed run keeps code 1 (0.15 dB below the best) where the tight run keeps code 2 (doc/records.md).
- NF is from .noise, which ngspice computes for the linearised circuit. The noise of the switching calibration blocks is not included, and they are idle once calibration has ended.
- The model holds the transconductance and the buffer gain at their band-centre values, so its gain away from 8.2 and 4.4 GHz shows the tank's shape only.
- The coils are lumped models (Q = 15 at 6 GHz) outside the drawn core.
- The comparator's slowest decision, the first win of a ramp at ss_cold, takes 9.2 ns of its 10 ns compare on the extracted block (doc/crossings.md). A level closer to the threshold than the ramp's 0.2 mV step can take longer, and the output latch then keeps the result of the previous compare.
