* Calibration sample-and-hold
.subckt cal_sample_hold env held sample vdd_logic gnd

* complementary phase
xminv_p sample_b sample vdd_logic vdd_logic sg13_lv_pmos w=4u l=0.13u ng=1
xminv_n sample_b sample gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1

* sampling switch
* env sits at 0.15 to 0.50 V with the tone, so an NMOS alone carries it.
* At 0.47 V, ss_cold and 1.08 V it has 0.5 kohm, which settles 3 pF in a
* 20 ns window. A PMOS beside it would conduct only above 0.55 V and would
* add gate leakage onto held at 125 C, so there is none.
xmsw_n env sample held gnd sg13_lv_nmos w=30u l=0.13u ng=2

* half-size dummy on held
* It turns on as the switch turns off and takes back its channel charge.
* One 15 um finger, half the switch, nulls the pedestal at 0.15 V on the
* extracted block, where the schematic's ng=2 switch reads about 1.5 mV
* higher (doc/notes/cal_sample_hold-finger-pedestal.md).
xmdum_held_n held sample_b held gnd sg13_lv_nmos w=15u l=0.13u ng=1

* matching dummy on env
* env then carries the same gate load and edges as held, so both comparator
* inputs see equal capacitance and the comparator's kick is common mode.
xmdum_env_n env sample_b env gnd sg13_lv_nmos w=15u l=0.13u ng=1

* hold capacitor, 2 pF, the same MIM as the detector's filter
xchold held gnd cap_cmim w=36.5u l=36.5u

.ends cal_sample_hold
