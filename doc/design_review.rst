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
     - Code 4 is sampled first and unconditionally, and the designed threshold is a charge step of a 2.1 fF MIM against about 0.67 pF, which holds 3.8 to 4.6 mV at every corner. The offset budget is not met yet: a 16-sample mismatch run of the comparator alone at tt gave a threshold sigma of about 2.4 mV, so the 3-sigma offset is about 7 mV against the 2 mV budget. The item stands in ``signoff/pending`` (comparator_offset).
     - ``blk_comparator`` prints ``threshold_mv``; rows ``cal_high_mismatch`` and ``cal_low_mismatch``.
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
     - Each comparator input reaches its gate through an NMOS switch onto a 0.5 pF MIM, and the switches open before the tail turns on, so both gates float on equal capacitance and the kick is common mode. env carries a copy of the sample-and-hold's dummies. The filter capacitor equals the hold capacitor.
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
     - Not built yet. When lna_cascode and lna_capbank are drawn, their layout keys go into ``signoff/uwb_lna.toml``, so that ``rf_high`` and ``rf_low`` simulate the extracted blocks inside uwb_lna at every corner against the same rows. The item stands in ``signoff/pending``.
     - ``rf_high``, ``rf_low``, once the layouts exist.
   * - The search sampled code 4 within 50 ns of busy rising, whether or not the tone had arrived, so a source that needs 200 ns to deliver the tone left six codes judged on noise and the band 3.4 dB down.
     - serious
     - peak_search has a synchronised ``tone_ready`` input. After reset or a band change it raises busy, holds code 4, and starts its settling count only once tone_ready is high.
     - ``calibrate_high`` and ``calibrate_low`` start the tone and tone_ready well after busy rises; ``blk_cosim``.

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
