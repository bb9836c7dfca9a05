* Switched capacitor bank for the LNA tank
.subckt lna_capbank tank band code2 code1 code0 vdd_logic gnd

* Gate and drain drives
* A bit's gate follows its code and its drain resistors take the complement, so an off switch
* has its drain at vdd_logic. The band branch is on in the low band (band = 0). Minimum
* inverters are enough because they drive only the rhigh resistors.
xmi0ap drain_b0 code0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmi0an drain_b0 code0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi0bp gate_b0 drain_b0 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmi0bn gate_b0 drain_b0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi1ap drain_b1 code1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmi1an drain_b1 code1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi1bp gate_b1 drain_b1 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmi1bn gate_b1 drain_b1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2ap drain_b2 code2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmi2an drain_b2 code2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi2bp gate_b2 drain_b2 vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmi2bn gate_b2 drain_b2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xmibap gate_band band vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmiban gate_band band gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1
xmibbp drain_band gate_band vdd_logic vdd_logic sg13_lv_pmos w=1u l=0.13u ng=1
xmibbn drain_band gate_band gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

* Fine bank units
* Unit: 9 um MIM (123 fF) on a 40 um switch, branch Q of 9.2 at 8.2 GHz.
* The 42 kohm rhigh on the gate keeps Cgs in series with Cgd when off, and stays
* above 20 kohm at ff_hot. The drain resistor is the same rhigh.

* Bit 0, 1 unit
xcf00 tank df00 cap_cmim w=9u l=9u
xmf00 df00 gf00 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgf00 gf00 gate_b0 gnd rhigh w=0.5u l=13u
xrdf00 df00 drain_b0 gnd rhigh w=0.5u l=13u

* Bit 1, 2 units
xcf10 tank df10 cap_cmim w=9u l=9u
xmf10 df10 gf10 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgf10 gf10 gate_b1 gnd rhigh w=0.5u l=13u
xrdf10 df10 drain_b1 gnd rhigh w=0.5u l=13u
xcf11 tank df11 cap_cmim w=9u l=9u
xmf11 df11 gf11 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgf11 gf11 gate_b1 gnd rhigh w=0.5u l=13u
xrdf11 df11 drain_b1 gnd rhigh w=0.5u l=13u

* Bit 2, 4 units
xcf20 tank df20 cap_cmim w=9u l=9u
xmf20 df20 gf20 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgf20 gf20 gate_b2 gnd rhigh w=0.5u l=13u
xrdf20 df20 drain_b2 gnd rhigh w=0.5u l=13u
xcf21 tank df21 cap_cmim w=9u l=9u
xmf21 df21 gf21 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgf21 gf21 gate_b2 gnd rhigh w=0.5u l=13u
xrdf21 df21 drain_b2 gnd rhigh w=0.5u l=13u
xcf22 tank df22 cap_cmim w=9u l=9u
xmf22 df22 gf22 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgf22 gf22 gate_b2 gnd rhigh w=0.5u l=13u
xrdf22 df22 drain_b2 gnd rhigh w=0.5u l=13u
xcf23 tank df23 cap_cmim w=9u l=9u
xmf23 df23 gf23 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgf23 gf23 gate_b2 gnd rhigh w=0.5u l=13u
xrdf23 df23 drain_b2 gnd rhigh w=0.5u l=13u

* Band branch units
* Eight 12.5 um MIMs (236 fF) on the unit switch give 1.69 pF net at tt, Q of 9.1 at 4.4 GHz.
* Splitting the branch keeps each gate RC near 4 ns and each drain RC near 16 ns.
xcb0 tank db0 cap_cmim w=12.5u l=12.5u
xmb0 db0 gb0 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgb0 gb0 gate_band gnd rhigh w=0.5u l=13u
xrdb0 db0 drain_band gnd rhigh w=0.5u l=13u
xcb1 tank db1 cap_cmim w=12.5u l=12.5u
xmb1 db1 gb1 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgb1 gb1 gate_band gnd rhigh w=0.5u l=13u
xrdb1 db1 drain_band gnd rhigh w=0.5u l=13u
xcb2 tank db2 cap_cmim w=12.5u l=12.5u
xmb2 db2 gb2 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgb2 gb2 gate_band gnd rhigh w=0.5u l=13u
xrdb2 db2 drain_band gnd rhigh w=0.5u l=13u
xcb3 tank db3 cap_cmim w=12.5u l=12.5u
xmb3 db3 gb3 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgb3 gb3 gate_band gnd rhigh w=0.5u l=13u
xrdb3 db3 drain_band gnd rhigh w=0.5u l=13u
xcb4 tank db4 cap_cmim w=12.5u l=12.5u
xmb4 db4 gb4 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgb4 gb4 gate_band gnd rhigh w=0.5u l=13u
xrdb4 db4 drain_band gnd rhigh w=0.5u l=13u
xcb5 tank db5 cap_cmim w=12.5u l=12.5u
xmb5 db5 gb5 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgb5 gb5 gate_band gnd rhigh w=0.5u l=13u
xrdb5 db5 drain_band gnd rhigh w=0.5u l=13u
xcb6 tank db6 cap_cmim w=12.5u l=12.5u
xmb6 db6 gb6 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgb6 gb6 gate_band gnd rhigh w=0.5u l=13u
xrdb6 db6 drain_band gnd rhigh w=0.5u l=13u
xcb7 tank db7 cap_cmim w=12.5u l=12.5u
xmb7 db7 gb7 gnd gnd sg13_lv_nmos w=40u l=0.13u ng=8
xrgb7 gb7 gate_band gnd rhigh w=0.5u l=13u
xrdb7 db7 drain_band gnd rhigh w=0.5u l=13u
.ends lna_capbank
