Design review
=============

The plan of swallow-tune was reviewed by reading, before any circuit was built, and again later from a second set of cases. No circuit was simulated in either review. Each row below gives the failing case that was shown, how serious it is, the fix that the design now carries, and the bench run that covers it. A run named at tt alone will cover the other corners when they close, and the corner rows stay in ``signoff/pending`` until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With a 1.5 nH tank coil the loaded Q was 1.3 to 1.6, all low-band codes lay within 0.14 dB at 4.4 GHz, and the search could not tell them apart.
     - serious
     - L_T is 0.5 nH and R_T stays near 80 ohm, for a loaded Q of about 3 in both bands. The worst code must lose at least 3 dB (high band) and 0.8 dB (low band) against the best at the tone.
     - ``calibrate_high`` and ``calibrate_low`` print ``spread_db``.
   * - An emitter-follower rectifier alone gave 2.2 to 4.7 mV/dB, so at ss_hot a better code beat the held one by less than the threshold and the search kept a code 1.3 dB down.
     - serious
     - A preamp of at least 12 dB sits ahead of the rectifier, for at least 15 mV/dB at every corner. Its input capacitance is counted in the tank budget.
     - ``blk_detector`` prints ``slope_mv_per_db``; the calibrate benches print the slope seen across the eight codes.
   * - A designed threshold of 2 mV lay below the 3-sigma offset of 3 mV, so codes up to 1 mV worse could still win and the search walked down a slope.
     - serious
     - Code 4 is sampled first and unconditionally, and the designed threshold is a charge step of a 3.2 fF MIM against the 1.25 pF gate node, in place before the drain resets release. On the drawn comparator it holds 4.05 to 4.53 mV over the five corners and 3.75 to 4.75 mV over the crossings, for env from 0.15 to 0.50 V. The input pair runs from an always-on tail ahead of the latch, and its 3-sigma threshold spread at env 0.15 V is 1.14 mV (16 seeds, tt, extracted), inside the 2 mV budget (see the review of the first cut below and finding 25).
     - Rows ``comparator_levels``, ``comparator_threshold_low``, ``comparator_threshold_high``, ``comparator_spread``, ``cal_high_mismatch`` and ``cal_low_mismatch``.
   * - The RF rows were taken at the best code, while the search may return any code within 1 dB of it.
     - serious
     - ``rf_high``, ``rf_low`` and ``twotone`` measure every code within 1 dB of the best at the tone, and print the worst figure with its code.
     - ``rf_high``, ``rf_low``, ``twotone``.
   * - With 1.5 nH only 251 fF of tank capacitance was available at 8.2 GHz, and no code reached 8.2 GHz at ss_hot.
     - serious
     - Branch Q of about 10, L_T of 0.5 nH, and a written tank budget (``netlist/tank_budget.md``) closed at typical and at ss_hot.
     - ``blk_capbank``; ``rf_high`` at ss_hot and ff_cold.
   * - Under the IEEE definition a worst-in-band NF of 4.2 dB at typical became 5.0 dB at 125 C.
     - serious
     - The typical worst-in-band budget is 3.6 dB, which scales to about 4.8 dB at 125 C.
     - ``rf_high`` and ``rf_low`` (rows ``nf_high``, ``nf_low``) at ss_hot and ff_hot.
   * - A Cbe extension sized for 30 GHz at typical left 20.6 GHz at ss_hot, and NF at 10.4 GHz reached 6.4 dB.
     - serious
     - The extension is sized for an effective fT of 30 GHz at ss_hot, and Q1 is built from repeated instances so that the series resistance stays near 10 ohm.
     - ``blk_cascode`` prints the effective fT; ``rf_high`` row ``nf_high`` at ss_hot.
   * - Twenty whole-circuit runs of 64 cycles took 10 minutes each, which alone filled the 30 minutes of CI on 8 cores.
     - serious
     - Two settle cycles a code, at most 41 cycles a search, a cap of 4 CPU minutes a calibrate run, and circuit faults aimed at the rf and model rows only.
     - ``.ci/run`` prints its own time; the calibrate benches print ``sim_ns`` and ``time_points``.
   * - A 10 um2 PMOS pair put about 35 fC onto each input at each compare, which stepped a 1 pF filter node and a 2 pF hold node apart by 17 mV.
     - moderate
     - Each comparator input reaches its gate through an NMOS switch onto a gate node of about 1.25 pF, and the switches open before the drain resets release, so both gates float on equal capacitance and the kick is common mode. env carries a copy of the sample-and-hold's dummy. The filter capacitor equals the hold capacitor.
     - The calibrate benches print ``held_kick_mv``; ``blk_comparator`` prints the kick on each input and the residual on held.
   * - A band change after a search started a new search, and a change back during it was lost, so a code was stored on the wrong tank or with no tone.
     - moderate
     - band passes two flip-flops, a change while busy is acted on when the search ends, each settled change starts a new search, and a search without a tone keeps code 4.
     - ``blk_cosim``; the logic bench cases (band change while busy, no tone) come with the logic bench.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - S21, NF and S11 are bound on the extracted layout, but the rf rows run on schematics. At ss_hot 6 ohm of unestimated base and emitter wiring in Q1 moves NF from 4.8 dB to 5.03 dB, and no run shows it.
     - serious
     - lna_cascode and lna_capbank are drawn, and their layout keys in ``signoff/uwb_lna.toml`` make every bench simulate them extracted at every corner. The Cbe extension was cut to 8.3 um so that the extracted fT holds 30 GHz at ss_hot. The buffer, bias and detector in the same benches stay schematics with estimated wire loads, so signoff reports the rows as met on the schematic, and the item stays in ``signoff/pending`` (extracted_rf_rows).
     - ``rf_high``, ``rf_low`` with both layout keys; ``signoff/lna_cascode.toml`` (row ``ft_q1``).
   * - The search sampled code 4 within 50 ns of busy rising, whether or not the tone had arrived, so a source that needs 200 ns to deliver the tone left six codes judged on noise and the band 3.4 dB down.
     - serious
     - peak_search has a synchronised ``tone_ready`` input. After reset or a band change it raises busy, holds code 4, and starts its settling count only once tone_ready is high.
     - ``calibrate_high`` and ``calibrate_low`` start the tone and tone_ready well after busy rises; ``blk_cosim``.

Review of the first cut
-----------------------

The first cut of the whole circuit was read as netlists, benches and waveforms, and its fresh-clone CI run was repeated with scratch runs on copies of the netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - calibrate_post kept a code's gain from its last stretch, however short. At tt mismatch sample 2 the search ended on code 4, applied for 10 ns inside the bank's switching transient, and error_db printed 0.737 dB where the settled gains give 0.30 dB.
     - serious
     - Each code's gain comes from its own search step and the calibrated gain from the settled end of the run, which must not move by more than 0.05 dB between its last two windows.
     - ``tests/test_calibrate_post.py`` (short final stretch of the final and of the best code, in both orders); ``calibrate_high``, ``calibrate_low``.
   * - The two best high-band codes lie only 5 to 8 mV apart at the tone, and the comparator's threshold sigma was about 2.4 mV, so env could lead held by 6.9 mV and still lose.
     - serious
     - The comparator's input pair (100 um by 0.8 um) now runs from an always-on 60 uA tail as a transconductor ahead of a larger latch, which divides the latch's mismatch. The 3-sigma spread is 1.4 to 1.9 mV over env from 0.15 to 0.50 V. The step table in ``netlist/tank_budget.md`` now comes from the calibration runs, and bounds the error at 0.33 dB (high band) and 0.38 dB (low band) at ss_hot for a 7 mV effective threshold.
     - Rows ``comparator_spread`` (16 seeds), ``cal_high_mismatch``, ``cal_low_mismatch``.
   * - At ff_hot and env 0.25 V blk_comparator found no win, because held sat 2.9 mV above env and crept 2 mV more.
     - serious
     - The 2.9 mV came from the comparator's input switches closing 1 ns before the bench's sample window closed, which the search never does, and both benches now keep the search's timing. The creep is gate leakage onto held. The hold switch lost its PMOS and its dummies were retrimmed, so pedestal plus droop over the search's longest hold (210 ns) is at most 0.43 mV. Both benches run from 0.15 to 0.50 V.
     - Rows ``comparator_levels`` and ``hold_error`` at every corner.
   * - tone_ready passes two flip-flops, so a system that left it high across a band change started the new search before its source had retuned.
     - serious
     - After reset or a band change the search holds code 4 until tone_ready has been seen low and then high. The synchroniser resets high, and a low seen on the edge that takes a new band counts.
     - Row ``tone_rearm`` (``blk_cosim``); ``calibrate_high`` (band high from reset, tone_ready low for 40 ns).
   * - The rectifier base sat behind a 3.3 ns pole, and env was 1.0 to 1.5 mV short of its level at the compare at ss_hot.
     - moderate
     - The divider at the rectifier base is 4.7 kohm of rppd (0.7 ns), the filter resistor is 270 ohm, and the detector bench carries the real sample-and-hold and comparator on env. The comparator's gate settles to 1 mV within 12.0 ns (8.2 GHz) and 12.7 ns (4.4 GHz) at every corner in the fresh-clone CI run with the final sample-and-hold.
     - Rows ``detector_settle_high`` and ``detector_settle_low`` at every corner.
   * - No bench showed the stability of the reference loop. With 1 pF at the pin vb_sink overshot a 10 uA step of iref by 62%.
     - moderate
     - The beta helper is four times wider with 150 uA of pull-down, and a 1 kohm and 10 pF snubber sits on the iref pin. vb_sink overshoots by at most 6.9% for 2 fF, 1 pF and 10 pF at the pin.
     - Row ``bias_loop`` (``blk_bias_step``) at every corner.
   * - mu was read at 0.1 GHz, where both DC-blocked ports look lossless, and printed the same value in both bands.
     - moderate
     - rf_post prints the frequency of the lowest mu (mu_min_ghz) and the lowest mu above 1 GHz (mu_min_above_1ghz) beside the locked figure.
     - ``rf_high``, ``rf_low``; ``tests/test_rf_post.py``.
   * - The CPU time of a calibrate run was not recorded.
     - moderate
     - Each calibrate run prints cpu_s, the CPU time of its ngspice process. With both drawn blocks extracted, calibrate_high takes 310 to 333 s, above the plan's 240 s, and calibrate_low 185 to 209 s. The item stands in ``signoff/pending``.
     - ``calibrate_high``, ``calibrate_low`` print ``cpu_s``.

Review of the changed calibration chain and bias
------------------------------------------------

One reviewer read only the specification and a description of the changed parts (the tone_ready rule, the comparator's always-on tail, the sample-and-hold, the detector and the reference loop), and worked cases by hand.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - As described, a band change while busy is high is deferred, so a band set while the search waits for tone_ready would run a search on the old band and then wait forever.
     - serious
     - None needed in the logic, which already takes a band change at once while it waits and defers it only during a running search; the description was wrong. An Icarus scratch bench ran reset with band low, band raised while waiting, then tone_ready, and the search ran on the new band.
     - ``calibrate_high`` (band high from reset); the logic bench of the model will keep the case.
   * - tone_ready high through reset, or a low shorter than a clock cycle, leaves the search waiting at code 4 with no timeout.
     - moderate
     - By rule: a search needs tone_ready low and then high. The README states that tone_ready must be low for at least three clock cycles after reset is released and after each band change. No timeout was added, because a search without a tone must keep code 4.
     - ``blk_cosim`` (held high across a band change).
   * - At vdd_logic 1.08 V and env 0.50 V the comparator's tail may leave its saturation region, and its offset was shown at tt only; 16 seeds also leave a wide confidence interval on sigma.
     - serious
     - A 16-seed run at ss_cold gives the spread there (see ``signoff/pending`` for the figure). A longer run with more seeds is left for the records of the model.
     - ``blk_comparator`` at ss_cold with 16 seeds (outside CI); row ``comparator_levels``.
   * - The threshold budget leaves out the env-to-held coupling (about 0.6 mV) and the 1 mV settling residual, so the largest effective threshold is about 9.3 mV (0.50 dB), and at ff_hot and 0.15 V the smallest can fall to about -0.2 mV.
     - minor
     - The 1 dB rows still hold at 0.50 dB. The threshold floor at ff_hot was closed later (finding 25).
     - Rows ``cal_high``, ``cal_low`` and their mismatch rows.
   * - The iref pin sits at 1.39 V at ss_cold against a vcc of 1.425 V, and nothing states how long the reference needs after iref is applied.
     - moderate
     - blk_bias now prints the start-up time (102 ns at ss_cold with a 200 ns ramp of iref), and the README asks for iref at least 500 ns before tone_ready rises. The compliance of the pin is stated in the README.
     - ``blk_bias`` prints ``startup_ns``.
   * - The description said that vb_det gets 27 uA on top of 100 uA, which would be 127 uA, not 120 uA.
     - minor
     - The first divider already took 7 uA, so 120 uA leaves the diode the 93 uA it had. The comment in ``netlist/cal_detector.spice`` now says so.
     - ``blk_detector`` prints the env levels.

Changes found in simulation
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With the -30 dBm tone on, env rose by about 0.3 V above its idle level, to 0.45 to 0.63 V at ss_cold, where the comparator's PMOS pair and the NMOS switches barely conduct at 1.08 V and -40 C. calibrate_high at ss_cold kept a code 4.3 dB below the best.
     - serious
     - The rectifier base is fed from a divider on vb_det, so env sits about 0.16 V lower (0.28 to 0.44 V with the tone at ss_cold), and the sample-and-hold and comparator input switches are wider. The plan's env range of 0.25 to 0.40 V now holds with the tone on rather than at idle. See ``doc/notes/calibration-env-range.md``.
     - ``calibrate_high`` and ``calibrate_low`` at every corner; ``blk_comparator`` and ``blk_sample_hold`` at 0.25 to 0.50 V.
   * - On the extracted layout every switch drain of the bank carries 7 to 8.5 fF rather than 1 fF, so the bank's off capacitance is 363 fF rather than 238 fF. The best code moved down by one or two codes, and the low band's best code reached code 0 at ss_hot and ss_cold.
     - moderate
     - The band MIMs were cut from 12.9 to 12.5 um, which centres the low band (best codes 1 to 6 over the corners). The high band keeps two codes below its slowest corner. See ``doc/notes/lna_capbank-off-capacitance.md``.
     - ``rf_high`` and ``rf_low`` at every corner; ``signoff/lna_capbank.toml`` (row ``lsb_high``).
   * - With Q1 drawn, base carries 26.5 fF of wiring rather than 10 fF, and the effective fT at ss_hot fell to 28.8 GHz against the 30 GHz that holds NF at 10.4 GHz.
     - moderate
     - The Cbe extension was cut from 9.3 to 8.3 um (105 fF), for 30.25 GHz extracted at ss_hot. See ``doc/notes/lna_cascode-drawn-extension.md``.
     - ``signoff/lna_cascode.toml`` (row ``ft_q1``); ``rf_high`` row ``nf_high``.
   * - The first version of the tone_ready rule cleared its arming on every band change while waiting, so with the band pin high from reset the search lost the only low of tone_ready and never started.
     - serious
     - A band change sets the arming from the tone_ready of the same edge. See ``doc/notes/peak_search-tone-rearm.md``.
     - ``calibrate_high`` at every corner.
   * - blk_detector loaded env with a 20 fF stand-in, while the comparator puts its 1.25 pF gate MIM on env between compares. With the real load env settled in up to 17 ns.
     - moderate
     - The bench loads env with the sample-and-hold and the comparator and times the settling at the comparator's gate, and the filter resistor is 270 ohm. See ``doc/notes/cal_detector-settling.md``.
     - Rows ``detector_settle_high`` and ``detector_settle_low``.

Findings of the model, the logic bench and the flow
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The search read tone_ready only while it waited. A system that drops tone_ready at a band change during a running search and raises it again before the search ends left the new band's search waiting at code 4 for good, and a band change and back during a search left codes judged without the tone (code 4 kept, 0.97 dB below the best).
     - serious
     - A synchronised low of tone_ready during a search ends it and returns to code 4, armed, so the search starts again once the tone is back. See ``doc/notes/peak_search-tone-lost-during-search.md``.
     - Row ``logic_bench``, cases band_change_while_busy and band_change_and_back at every corner's model parameters; ``blk_cosim``.
   * - The tank budget's 86 fF stand-in for the fixed tank loads is about 35 fF low. The model's load decks measure 119 fF at 8.2 GHz and 125 fF at 4.4 GHz at tt, most of it the buffer's input.
     - minor
     - None in the circuit, whose best codes already come from the whole-circuit runs. ``netlist/tank_budget.md`` gives the measured loads.
     - Rows ``model_high`` and ``model_low`` (the model carries each load from its own deck).
   * - In the flow, one Metal3 spacing violation between the clk pin and a supply via stack at the die's right edge held the detailed router for 28 of 31 passes. The run ended clean, but a third of the routing time went on it.
     - minor
     - The pins are kept off the left and right edges. Routing is clean after 4 passes. See ``doc/notes/peak_search-flow-pin-spacing.md``.
     - Row ``flow_route``.
   * - The flow's constraints bounded cmp at 4 ns after the clock edge that raises compare, while the comparator's slowest decision is 7.7 ns, so the flow timed a faster cmp than the circuit gives.
     - moderate
     - The maximum input delay of cmp is 8 ns. Setup slack at the slow corner fell from 4.64 to 0.83 ns and stays positive. See ``doc/notes/peak_search-flow-cmp-delay.md``.
     - Rows ``flow_setup_slow`` and ``flow_setup_fast``.

Review of the drawn core
------------------------

The drawn cascode and bank, the model, the logic and its flow were read as netlists, layouts, extracted netlists and records, and the fresh-clone CI run was repeated with an empty home directory. A second reading of the plan for the whole IP drawn and the dual mode followed. Findings 22 to 24 belong to parts not yet built, and stand open with the step that will build them.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18. The iref pin sat at 1.39 V at ss_cold against vcc of 1.425 V, so a PMOS mirror on vcc, the usual reference source, had 35 mV to work in. The ideal source of the bench hid it.
     - serious
     - A PMOS follower between the pin and the beta helper's gate takes back the helper's VGS, so the pin sits within 0.15 V of VBE, 0.96 V at ss_cold. blk_bias feeds iref from a PMOS mirror of the kit. See ``doc/notes/lna_bias-iref-headroom.md``.
     - Rows ``iref_headroom`` (0.53 V at ss_cold in the fresh-clone CI run of 7e6320f, with lna_bias of 14 MOS fingers) and ``bias_startup``, and ``blk_bias`` at the four crossings (doc/crossings.md); ``signoff/lna_bias.toml`` row ``iref_pin_headroom`` on the block alone.
   * - 19. The calibrate runs use reltol 2e-3, which moved the env step between two codes by up to 0.8 mV against reltol 1e-4, while the threshold budget had terms of 0.5 mV.
     - moderate
     - ``make records-tight`` reruns calibrate_high at ss_hot and calibrate_low at ff_cold at reltol 1e-4 beside the CI run's figures (doc/records.md). No budget term finer than the measured difference is claimed from a relaxed run.
     - ``make records-tight`` beside the fresh-clone CI run of ebf4e8d, with the whole IP drawn (doc/records.md): at ss_hot the relaxed run misread the step between the two best codes by 2.8 mV and kept code 1 where the tight run kept code 2; ``netlist/tank_budget.md`` claims no term finer than about 3 mV from a relaxed run.
   * - 20. The low band's best code used the whole trim range over the corners (code 0 at ss_hot, 5 to 6 at ff_cold, 7 tuning only to 4.42 GHz at fast_hot_low), so a larger MIM spread or a slower tone source left no code.
     - moderate
     - Recorded for now: ``make records-low-range`` gives the best low-band code and the gain lost to the range's end at every locked corner and crossing (doc/records.md). The range is widened with the dual mode's bank, whose units on node S serve the low band too.
     - ``make records-low-range`` (2026-12-23): the model's best code sits exactly one code inside at seven of nine corners and crossings. Pending row ``low_band_range`` until the dual mode's bank.
   * - 21. doc/records.md held the calibration table twice, lna_capbank.spice described 12.9 um band MIMs where 12.5 um are built, and the header of the bank_code_swap fault had a broken sentence.
     - minor
     - One table, comments from the devices, and a header that says what the fault does and that ``model_high`` catches it.
     - The files themselves.
   * - 22. A separate notch branch for the dual mode adds off capacitance that the high band cannot hold.
     - serious
     - Open. The dual mode reuses the band branch, split into three groups, so the high band sees no new off branch.
     - ``rf_high`` and ``stable_high`` with the dual hardware in place, at every corner, when the dual mode is built.
   * - 23. In dual mode a table from the found code cannot set the lower peak.
     - serious
     - Open. R_Q is switched out in dual mode, and the table sets only the notch trim.
     - ``rf_dual`` S21 at 4.4 GHz at every code within 1 dB, every corner, when the dual mode is built.
   * - 24. The tone handshake hangs on a mode change that keeps the tone.
     - serious
     - Open. peak_search gains tone_sel, and a change that keeps it re-arms after a fixed settling count.
     - Logic bench cases for high band to dual and back with tone_ready high, when the search knows the mode.
   * - 25. Drawing the comparator and the sample-and-hold eats margins already near zero (threshold 2.84 mV against the 3 mV floor, hold error 0.43 mV against 0.5 mV).
     - serious
     - The threshold step arrived after the drain resets released, so part of the integration ran without it, more so where the tail runs fast. The resets now release three inverters after the step, which took the schematic's threshold to 3.35 to 4.59 mV over every corner and crossing (doc/notes/cal_comparator-step-timing.md). A larger gate MIM was tried first and did not narrow the spread. Both blocks are drawn, the gate nodes' coupling from every net matches its mirror partner within 0.06 fF, held's ground load is balanced against env's (the filter MIM on env is drawn in cal_detector), the held dummy is re-nulled at 15 um on the extracted block, and the threshold MIM is trimmed to 1.45 um on the extracted comparator.
     - Fresh-clone CI run of ebf4e8d: rows ``comparator_threshold_low`` and ``comparator_threshold_high`` (4.04 to 4.48 mV), ``comparator_spread`` (0.37 mV), ``hold_error`` (0.42 mV at ff_hot), ``gate_coupling`` (0.056 fF) and ``held_env_coupling`` (0.034 fF) at every corner, with every calibration row met on extracted blocks; ``signoff/cal_comparator.toml`` (row ``threshold_floor``) and ``signoff/cal_sample_hold.toml`` (row ``hold_error_floor``), both at env 0.15 V; blk_comparator and blk_sample_hold at the crossings (doc/crossings.md).
   * - 26. With five more extracted blocks and the dual runs, CI passes 30 minutes.
     - serious
     - A CPU budget of 12,000 s for the whole CI run, printed by .ci/run, and the CPU of every bench printed in every run (doc/cpu.md); capacitance-only extraction; DC devices with the fewest fingers that their matching allows (lna_bias 14 instead of 46); benches no longer than their rows need (a calibrate run stops after busy falls, the comparator's samples run one env level, the detector holds each level 40 ns).
     - Fresh-clone CI runs of 2026-12-24: 12,522 s of CPU and 1698 s on 5729932, 8,740 s and 1230 s on 7e6320f, and 9,820 s and 1383 s on ebf4e8d with all seven blocks drawn. doc/cpu.md gives the expected CPU of the dual mode's first part (about 12,050 s, just past the budget, so CPU must be found with it). Pending row ``calibrate_run_time`` after three attempts.
