* Extracted-style netlist written for the coupling tests
* gp takes 0.30 fF from thr_bal and gn 0.42 fF from thr_clk, the largest
* gate difference (-0.12 fF); held takes 11.0 fF to gnd and env 3.0 fF here
* plus 8.06 fF in cal_detector, a ground difference of -0.06 fF.
.subckt cal_comparator inp inn clk out vdd_logic gnd
X0 dp gp cs vdd_logic sg13_lv_pmos w=10u l=0.8u
C0 gp gnd 2.0f
C1 gn gnd 2.05f
C2 gp thr_bal 0.30f
C3 gn thr_clk 0.42f
C4 gp dp 0.10f
C5 gn dn 0.10f
C6 inp gnd 1.0f
C7 inn gnd 1.0f
C8 gp gn 0.5f
.ends cal_comparator
.subckt cal_sample_hold env held sample vdd_logic gnd
Cw0 env gnd 3.0e-15
Cw1 held gnd 1.1e-14
Cw2 env sample 2.0e-16
Cw3 held sample 2.3e-16
Cw4 env held 4e-15
.ends cal_sample_hold
.subckt cal_detector tank env vb_sink vb_det vcc gnd
Cw0 env gnd 8.06e-15
+
Cw1 env tank 1.2e-16
.ends cal_detector
