* UWB LNA signal path
.subckt uwb_lna rf_in rf_out tank vb_sink vb_det iref band code2 code1 code0 vcc vdd_logic gnd

* Input ladder
* C_in, L_sh to the decoupled vb_in node, then L_b and L_e around Q1's
* extended Cbe. The values were tuned for the worst NF at ss_hot with S11
* under -10 dB at tt in both bands.
xcin rf_in a cap_cmim w=30.2u l=30.2u
xlsh a vb_in coil l=2.35n
xcvbin vb_in gnd cap_cmim w=80u l=80u
xlb a base coil l=0.455n
xle emit gnd coil l=0.172n

* Cascode stage
xcas tank base emit vcas gnd lna_cascode

* Tank: L_T, R_Q and the capacitor bank
* R_Q (about 110 ohm) sets the best code's gain near 17 dB at both band centres.
xlt vcc tank coil l=0.5n
xrq tank vcc gnd rppd w=10u l=4u
xbank tank band code2 code1 code0 vdd_logic gnd lna_capbank

* Output buffer and bias
xbuf tank rf_out vb_sink vcc gnd lna_buffer
xbias iref vb_in vcas vb_sink vb_det vcc gnd lna_bias

* Estimated wire loads
cw1 a gnd 10f
cw2 tank gnd 10f
cw3 vb_in gnd 5f
.ends uwb_lna
