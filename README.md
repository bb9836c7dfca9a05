# swallow-tune

swallow-tune is a band-switchable ultra-wideband low-noise amplifier for an automotive UWB ranging receiver, on IHP SG13G2. It covers 3.25 to 5.6 GHz or 6 to 10.4 GHz, chosen by the `band` pin, and drives the next mixer as a 50 ohm port. A single npn13G2 cascode drives an LC tank whose capacitance is switched by sg13_lv NMOS switches. Each switch gate is fed through a large rhigh resistor, so an off switch shows Cgs in series with Cgd and a wide, low-resistance switch keeps the tank Q high. After reset, a SystemVerilog peak search steps the 3-bit fine code of the tank while a -30 dBm tone at the band centre is looped into the input, and keeps the code with the largest detected level.

```
             vcc                                            vcc
              |                                              |
 rf_in --C_in-+--L_b--+ base       tank o--------------------+---- L_T (coil)
         (node A)     |                 |          |          |
           L_sh   [lna_cascode]---------+    [lna_capbank]   R_Q
           (coil)   Q1 + Q2             |    band + 3 bit     |
              |       |                 |          |         vcc
          vb_in node  L_e (coil)   [lna_buffer] ---+---> rf_out (50 ohm port)
          (MIM to gnd)                  |
                                  [cal_detector]: preamp, EF rectifier, RC -> env
  env -> [cal_sample_hold] -> held;   env, held -> [cal_comparator] -> cmp
  iref -> [lna_bias] -> vb_in, vcas, vb_sink, vb_det
  clk, rst_n, band, tone_ready -> [peak_search] -> code[2:0], band_on, sample, compare, busy
```

## Results

Every figure below comes from the fresh-clone run of `.ci/run` on commit ebf4e8d (2026-12-24, 07:53 to 08:16 UTC, 1383 s of wall time and 9,820 s of CPU on 8 cores), in which every configuration in signoff/ ended in SIGNOFF PASS. Every block of the IP except the coils is drawn: lna_cascode, lna_capbank, lna_buffer, lna_bias, cal_detector, cal_sample_hold and cal_comparator are simulated from their extracted layouts in every bench, and so are the kit's standard cells of the pin buffers, from the kit's own layouts. Every row is therefore met on extracted layouts (signoff's values.csv names every netlist "configured", and its table reads "met", not "met on the schematic"). The coils are the project's lumped models. The worst corner is the worst of tt, ss_hot, ss_cold, ff_hot and ff_cold, and the mismatch rows take five fixed-seed samples at tt. The datasheet (doc/datasheet.md) has the full table with the typical figures, the curves and the operating conditions.

| Row | Limit | Worst | Where |
|---|---|---|---|
| S21 at 8.2 GHz, calibrated code (extracted) | at least 12 dB | 14.95 dB | ss_hot |
| S21 at 4.4 GHz, calibrated code (extracted) | at least 10 dB | 13.05 dB | ss_hot |
| NF, 6 to 10.4 GHz (extracted) | at most 5 dB | 3.69 dB | ss_hot |
| NF, 3.25 to 5.6 GHz (extracted) | at most 5 dB | 3.73 dB | ss_hot |
| S11, 6 to 10.4 GHz (extracted) | at most -6 dB | -9.32 dB | ff_hot |
| S11, 3.25 to 5.6 GHz (extracted) | at most -6 dB | -8.98 dB | ff_hot |
| Stability factor mu, 0.1 to 20 GHz, both bands (extracted) | at least 1 | 1.0095 | ff_cold |
| IIP3 at 8.2 GHz, two tones 100 MHz apart | at least -15 dBm | -9.95 dBm | ff_cold |
| Gain at the 8.2 GHz tone after calibration, whole circuit (extracted) | at least 12 dB | 15.06 dB | ss_hot |
| Calibration error, 8.2 GHz tone (extracted) | at most 1 dB | 0.25 dB | ff_cold |
| Calibration error, 4.4 GHz tone (extracted) | at most 1 dB | 0.21 dB | ff_cold |
| Calibration error under mismatch, 8.2 GHz tone (extracted) | at most 1 dB | 0 dB | tt, every sample |
| Calibration error under mismatch, 4.4 GHz tone (extracted) | at most 1 dB | 0.064 dB | tt, sample 2 |
| Total power, both supplies (extracted) | at most 24 mW | 16.57 mW | tt only |
| Model against transistor S21, 8.2 GHz (model) | at most 1 dB | 0.020 dB | ff_cold |
| Model against transistor S21, 4.4 GHz (model) | at most 1 dB | 0.065 dB | ff_cold |
| Failed checks of the logic testbench (RTL) | 0 | 0 | five corners' model parameters |
| Outputs unknown after reset, Icarus (RTL) | 0 | 0 | |
| Setup and hold slack at 100 MHz, 5% derate (routed) | at least 0 ns | 0.83 and 0.38 ns slow, 1.40 and 0.13 ns fast | |
| Detailed router violations (routed) | 0 | 0 | |
| NF at 8.2 GHz (stretch, extracted) | at most 3.5 dB | 1.38 dB | tt only |

The project adds its own rows on the blocks, each at every corner unless it says otherwise: the iref pin at least 0.25 V below vcc with a PMOS mirror feeding it (0.53 V at ss_cold), the bias start-up (55 ns against 250 ns), the overshoot of the reference loop (5.3% against 20%), the detector's settling at the comparator's gate (12.3 ns against 14 ns), a win at every env level from 0.15 to 0.50 V, the comparator's designed threshold inside 3 to 6 mV over that range (4.04 to 4.48 mV), its threshold sigma over 16 seeds (0.37 mV against 0.67 mV), the hold error over the longest hold (0.42 mV against 0.5 mV), the extracted coupling onto the comparator's two gate nodes and onto held and env, each net against its mirror partner (0.056 fF and 0.034 fF against 0.1 fF), the tone_ready re-arm, and the largest voltage on the thin-oxide devices that reach vcc or the tank swing (1.48 V against the kit's 1.65 V). Each drawn block has its own configuration with DRC, LVS and one row on that block alone: `signoff/lna_cascode.toml` (effective fT of Q1), `signoff/lna_capbank.toml` (fine LSB), `signoff/lna_buffer.toml` (gain into 50 ohm at 8.2 GHz, 0.815 at worst against 0.80), `signoff/lna_bias.toml` (iref pin headroom, 0.77 V at worst against 0.25 V), `signoff/cal_detector.toml` (slope at 8.2 GHz, 21.1 mV/dB at worst against 15 mV/dB), `signoff/cal_sample_hold.toml` (hold error at env 0.15 V, 0.19 mV at worst against 0.5 mV) and `signoff/cal_comparator.toml` (designed threshold at env 0.15 V, 4.20 to 4.40 mV against 3 to 6 mV). Three planted faults are caught in that run (a mistyped C_in by s11_high, code0 and code1 swapped at the bank by model_high, and a best code not updated on a win by logic_bench), and a layout fault by the LVS of lna_capbank.

Open items of the design stand in `signoff/pending`: the CPU time of a calibrate run (328 to 511 s in the high band against 240 s with the whole IP drawn, after three attempts) and the low band's trim range, which the dual mode's bank widens. doc/cpu.md gives the CPU of every bench in that run against the 12,000 s budget of CI.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| rf_in | input | 50 ohm, DC blocked | RF input |
| rf_out | output | 50 ohm, DC blocked | to the mixer |
| vcc | supply | 1.5 V +-5% | RF supply |
| vdd_logic | supply | 1.2 V +-10% | logic, switch gates, sample-and-hold, comparator |
| gnd | supply | 0 V | the one ground, also the substrate |
| iref | input | 100 uA into the pin from a PMOS mirror on vcc, pin at 0.73 V at tt and 0.90 V at ss_cold (at least 0.25 V below vcc at every corner, row iref_headroom), 10 pF snubber on the pin | reference current |
| band | input | vdd_logic CMOS, asynchronous | 0 selects the low band, 1 the high band |
| clk | input | vdd_logic CMOS, 100 MHz | search clock |
| rst_n | input | vdd_logic CMOS | asynchronous assert, synchronous release |
| tone_ready | input | vdd_logic CMOS, asynchronous | low while the tone is not ready, high once it is present at rf_in |
| busy | output | vdd_logic CMOS | high while a search runs or waits for tone_ready |

After reset and after each settled change of `band`, busy rises and the search holds code 4. Your system must then loop the tone at the band centre (8.2 GHz or 4.4 GHz, -30 dBm from 50 ohm) into rf_in, and drive tone_ready low and then high once the tone is present. The search starts only after it has seen tone_ready low and then high, so a tone_ready left high from the previous band does not start it. Hold tone_ready low for at least three clock cycles after reset is released and after each band change, because a shorter low can fall between the synchroniser's samples. Apply iref and both supplies at least 500 ns before tone_ready rises: the reference charges its 10 pF snubber, and blk_bias shows the bias settled 55 ns after iref reaches its value at ss_cold (row bias_startup). The search then takes at most 41 clock cycles (410 ns), applies the best code and drops busy. A search whose tone never comes keeps waiting at code 4 with busy high. A low of tone_ready during a running search ends it and returns the bank to code 4, so a band change with its drop of tone_ready restarts the search on the new band. A band change while tone_ready stays high is taken when the running search ends, and the next search then waits for tone_ready to be seen low and then high.

## Set-up

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with its XSPICE code models (d_cosim), Icarus Verilog 13, KLayout 0.30 for the layout scripts, Magic and netgen for signoff's LVS and extraction, GNU make, Python 3 with venv, and `signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off, and an open item is listed in `signoff/pending`.

To set up and run the sign-off of every configuration in signoff/ (23 to 27 minutes and 9,800 to 11,500 s of CPU on 8 cores in the two fresh-clone runs of doc/cpu.md):

    make signoff

To set up and run the tests of the measurement scripts:

    make test

Both targets first make a Python environment in build/venv with the packages of requirements.txt, and `make signoff` also draws the seven drawn blocks into build/gds. `make sim-BENCH CORNER=ss_hot` runs one bench at one corner, `make plots` redraws the layout plots in doc/plots, and `make datasheet-plots` redraws the datasheet's curves from the last `signoff run` of uwb_lna. Outside CI, `make crossings` runs the block benches at the crossings of the ranges (doc/crossings.md), `make model-params` regenerates the model's corner files, `make flow` runs the OpenROAD flow alone, and `make records-gain`, `make records-calibration`, `make records-tight`, `make records-low-range` make the records of doc/records.md, and `make cpu-table` tabulates the CPU of a signoff run by bench and corner (doc/cpu.md). `.ci/run` does the build, the tests and the sign-off in a fresh clone.

## Layout of the repository

| Folder | Contents |
|---|---|
| netlist/ | one SPICE subcircuit for each block, and the tank budget |
| layout/ | KLayout scripts of the seven drawn blocks (lna_cascode, lna_capbank, lna_buffer, lna_bias, cal_detector, cal_sample_hold, cal_comparator) and their shared drawing helpers |
| crossings/ | the crossing corners, kept out of signoff/ so that CI does not run them |
| records/ | the configuration of the record runs at locked corners (tight tolerances), also kept out of CI |
| rtl/ | the peak search in SystemVerilog |
| model/ | the real-number gain model, the front-end models of the logic testbench, and the model's parameters at each corner (generated by `make model-params`) |
| flow/ | the configuration, constraints and script of the OpenROAD flow of peak_search |
| benches/ | ngspice testbenches and their measurement scripts; benches/blocks holds the block benches, benches/model the model's block decks, benches/logic the logic testbenches |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement scripts, and the planted faults in tests/faults |
| doc/ | datasheet, design review, design notes, records, the crossings and the plots |

## Benches

Every bench runs through `signoff sim signoff/uwb_lna.toml BENCH --corner tt` while you design. The rows of the specification are judged by `signoff run`.

| Bench | What it runs | Figures |
|---|---|---|
| rf_high, rf_low | gain of every code at the band-centre tone, then S-parameters from 0.1 to 20 GHz and .noise across the band for every code within 1 dB of the best | s21_db, s11_max_db, nf_max_db, nf_center_db, mu_min with mu_min_ghz and mu_min_above_1ghz, code |
| twotone | tones at 8.15 and 8.25 GHz, -30 dBm each, on every code within 1 dB of the best | iip3_dbm, code |
| calibrate_high, calibrate_low | the whole IP on transistors with the peak search in d_cosim, a late tone at 8.2 or 4.4 GHz, to 15 or 25 ns after busy falls | gain_db, best_gain_db, error_db, spread_db, code, power_mw, slope_mv_per_db, held_kick_mv, gain and env of every code, cpu_s, sim_ns, time_points |
| blk_* | one block each, at its own port; blk_comparator_spread is blk_comparator at env 0.15 V alone, for the mismatch samples | see each deck; every deck prints cpu_s |
| model | the model's block decks (bank, ladder and cascode, buffer, fixed loads), uwb_lna's S21 at both band centres for every code, and the model in Icarus with the parameters of those decks | error_high_db, error_low_db, the per-code S21 of both, and every parameter |
| logic | the self-checking testbench of peak_search around the model at the five corners' parameters, and the Icarus reset test | failures, unknown_outputs |
| flow | peak_search through the stock OpenROAD flow at 100 MHz, timed at the slow and fast corners with a 5% derate | setup and hold slack at each corner, route_violations |

NF is the IEEE figure: the source resistor counts at 290 K whatever the corner temperature, and the 50 ohm load is noiseless. The calibration bench takes the gain of every code from the last 41 tone periods of that code's own search step, and the calibrated gain from the last two such windows before the run stops, so the best code's gain and the calibrated code's gain come from the same run and the same mismatch sample.
