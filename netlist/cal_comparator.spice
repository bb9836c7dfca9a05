* Calibration comparator
.subckt cal_comparator inp inn clk out vdd_logic gnd

* clock phases
* The input switches open one gate after clk rises, the threshold step
* comes three gates later and the drain resets release three gates after
* the step. At the end the step falls, the reset follows and the switches
* close after the slow inverter.
xmclk_p clkb clk vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1
xmclk_n clkb clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmdel1_p clk_d1 clkb vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.13u ng=1
xmdel1_n clk_d1 clkb gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xmlate_p clkb_late clk_d1 vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u ng=1
xmlate_n clkb_late clk_d1 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1

* slow inverter, about 1.5 ns at typical
* The switches must stay open until the reset has pulled dp and dn down, or
* the pair's gate charge spills onto held and lifts it above the hold switch.
xmdel3_p clk_d3 clkb_late vdd_logic vdd_logic sg13_lv_pmos w=0.3u l=1.5u ng=1
xmdel3_n clk_d3 clkb_late gnd gnd sg13_lv_nmos w=0.3u l=1.5u ng=1
xcdel3 clk_d3 gnd cap_cmim w=5u l=5u

* switch gate, NOR of clk and its late copy
xmiso_p1 iso_mid clk vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u ng=1
xmiso_p2 iso clk_d3 iso_mid vdd_logic sg13_lv_pmos w=4u l=0.13u ng=1
xmiso_n1 iso clk gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xmiso_n2 iso clk_d3 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

* input switches and 0.5 pF gate capacitors
* env is driven and held is not, so a kick taken straight from both would
* decay on env alone and appear as a difference. During a compare both
* gates float on equal MIMs instead, and the kick is common mode. The gate
* charge returns when the drains reset, so held keeps its level.
* The 10 um switches give 1.8 kohm at 0.48 V and ss_cold, a time constant
* of 2.3 ns with the gate's 1.25 pF.
xmiso_inp inp iso gp gnd sg13_lv_nmos w=10u l=0.13u ng=1
xmiso_inn inn iso gn gnd sg13_lv_nmos w=10u l=0.13u ng=1
xcg_p gp gnd cap_cmim w=18.3u l=18.3u
xcg_n gn gnd cap_cmim w=18.3u l=18.3u

* designed threshold
* Once the switches are open, thr_clk rises by vdd_logic and lifts gn
* through 3.2 fF against about 1.25 pF (the gate MIM and the pair's gate),
* so inp must exceed inn by about 4.3 mV at tt on the extracted block to
* win. thr_clk falls back while the switches are still open, so held keeps
* its charge.
xmthr_p thr_clk clkb_late vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmthr_n thr_clk clkb_late gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xc_thr gn thr_clk cap_cmim w=1.45u l=1.45u

* balance MIM on gp
* Its bottom plate hangs on a copy of the threshold driver that stays low, so
* gp sees the same MIM, plate fringe and driver impedance as gn.
xmbal_p thr_bal vdd_logic vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmbal_n thr_bal vdd_logic gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xc_bal gp thr_bal cap_cmim w=1.45u l=1.45u

* reset release after the step
* A step that lands after the drains start to integrate counts only in part,
* and less so where the tail runs faster, which took the threshold from
* 4.0 mV at ff_cold to 2.8 mV at ff_hot. Three inverters hold the reset until
* the step is in place.
xmrdel1_p rst_d1 thr_clk vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.13u ng=1
xmrdel1_n rst_d1 thr_clk gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xmrdel2_p rst_d2 rst_d1 vdd_logic vdd_logic sg13_lv_pmos w=0.5u l=0.13u ng=1
xmrdel2_n rst_d2 rst_d1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u ng=1
xmrst_p rst rst_d2 vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1
xmrst_n rst rst_d2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

* tail bias, about 5 uA at typical
xmbias vbias vbias vdd_logic vdd_logic sg13_lv_pmos w=4u l=1u ng=1
xrbias vbias gnd gnd rppd w=0.5u l=270u
xcbias vbias vdd_logic cap_cmim w=10u l=10u

* tail current source, twelve times the bias, always on, four 12 um fingers
* A switched tail left the pair at 0.5 V of overdrive, where its gm/Id and
* so its gain ahead of the latch were too low, and cs swung by the full
* supply into the floating gates. The pair now runs in moderate inversion
* at a steady cs, and its 60 uA go to ground through the drain resets
* between compares. cs follows the mean of the two gates, so held follows
* env by about 5% through the inn gate while the switches are closed. This
* returns when env does and leaves no charge behind.
xmtail cs vbias vdd_logic vdd_logic sg13_lv_pmos w=48u l=1u ng=4

* input pair, 80 um2 each, ten 10 um fingers a side
* Vt mismatch alone gives 1.0 mV at 3 sigma, and the 0.8 um length keeps
* the effect of the kit's 2 nm length mismatch below that. The wells sit on vdd_logic,
* so their capacitance stays off cs, and the body effect raises cs at low
* env, where the drains need the room to integrate.
* Keep the fingers at 10 um or narrower. The PSP model takes the finger
* width into the threshold voltage, and wider fingers raised the designed
* threshold at ss_cold by about 1 mV in a scratch sweep.
xm_inp dp gp cs vdd_logic sg13_lv_pmos w=100u l=0.8u ng=10
xm_inn dn gn cs vdd_logic sg13_lv_pmos w=100u l=0.8u ng=10
* The pair is a cross-coupled quad of two rows, each with a dummy finger at
* both ends. A dummy shares its inner diffusion with a drain and is held off
* with its gate and outer diffusion on vdd_logic, so it stays in the schematic.
xm_dum_p dp vdd_logic vdd_logic vdd_logic sg13_lv_pmos w=20u l=0.8u ng=2
xm_dum_n dn vdd_logic vdd_logic vdd_logic sg13_lv_pmos w=20u l=0.8u ng=2

* latch
* The pair divides the latch's mismatch by about 7, and these sizes bring
* it down to that of the pair. The PMOS wells sit on cs, so the drains' trip
* point follows the room that the pair leaves them, which is least at low
* env.
xm_latp_p outp outn dp cs sg13_lv_pmos w=8u l=0.26u ng=1
xm_latp_n outn outp dn cs sg13_lv_pmos w=8u l=0.26u ng=1
xm_latn_p outp outn gnd gnd sg13_lv_nmos w=4u l=0.26u ng=1
xm_latn_n outn outp gnd gnd sg13_lv_nmos w=4u l=0.26u ng=1

* reset to ground
* The drain resets carry the pair's 30 uA each between compares and hold
* dp and dn within 20 mV of ground.
xm_rst_dp dp rst gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xm_rst_dn dn rst gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xm_rst_op outp rst gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xm_rst_on outn rst gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

* equal output loads, long enough that their length mismatch stays small
xm_inv_p_p set_n outn vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.26u ng=1
xm_inv_p_n set_n outn gnd gnd sg13_lv_nmos w=0.5u l=0.26u ng=1
xm_inv_n_p clear_n outp vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.26u ng=1
xm_inv_n_n clear_n outp gnd gnd sg13_lv_nmos w=0.5u l=0.26u ng=1

* SR latch, NAND, holds while both StrongARM outputs sit low in reset
xm_q_p1 q set_n vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xm_q_p2 q qb vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xm_q_n1 q set_n q_mid gnd sg13_lv_nmos w=1u l=0.13u ng=1
xm_q_n2 q_mid qb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xm_qb_p1 qb clear_n vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xm_qb_p2 qb q vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xm_qb_n1 qb clear_n qb_mid gnd sg13_lv_nmos w=1u l=0.13u ng=1
xm_qb_n2 qb_mid q gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

* output driver
xm_out_p out qb vdd_logic vdd_logic sg13_lv_pmos w=2u l=0.13u ng=1
xm_out_n out qb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1

.ends cal_comparator
