* LNA bias generator
.subckt lna_bias iref vb_in vcas vb_sink vb_det vcc gnd

* Reference device, Nx=1 at iref
* Q1 and every sink run at the same 100 uA per Nx, so vb_sink serves them all.
xqref iref vb_sink gnd gnd npn13G2 Nx=1

* Beta helper
* An NMOS follower keeps the iref pin near VBE + VGS, below vcc where an npn
* helper would saturate. The loop looks into the pin as a resistor in series
* with about 8 uH, set by the follower's gm against vb_sink's capacitance, and
* rang with a few pF at the pin. The wide follower with 150 uA of pull-down
* lowers that inductance, and the snubber damps what is left for any source
* capacitance up to 10 pF.
xmh vcc iref vb_sink gnd sg13_lv_nmos w=40u l=0.5u ng=8
xrpd vb_sink gnd gnd rppd w=1u l=20u
xrsnub iref snub gnd rppd w=1u l=3.8u
xcsnub snub gnd cap_cmim w=81.6u l=81.6u
* 5.4 pF on vb_sink keeps the reference noise off the buffer sink at RF
xcsink vb_sink gnd cap_cmim w=60u l=60u

* Q1 base feed, about 57 ohm
* With the vb_in MIM it filters the reference noise. Q1's base current
* drops about 0.5 mV across it, or 2% of Q1's current.
xrin vb_sink vb_in gnd rppd w=8u l=1.3u

* Cascode base, 100 mV under vcc
* Keeps Q1 VCE at 0.41 V at ss_cold and Q2 VCE near 1 V at ff_cold.
xqcs vcas vb_sink gnd gnd npn13G2 Nx=1
xrc vcc vcas gnd rppd w=2u l=7u

* Detector base, one VBE plus 0.3 V
* A PMOS mirror feeds 120 uA from an Nx=1 sink. The detector's rectifier
* divider takes about 27 uA of it, and the rest runs into 3 kohm over an Nx=1
* diode.
xqds pg vb_sink gnd gnd npn13G2 Nx=1
xmp1 pg pg vcc vcc sg13_lv_pmos w=20u l=2u ng=4
xmp2 vb_det pg vcc vcc sg13_lv_pmos w=24u l=2u ng=4
xrd vb_det y gnd rppd w=1u l=11.7u
xqd y y gnd gnd npn13G2 Nx=1

* Estimated wire loads
cw1 vb_sink gnd 10f
cw2 vb_det gnd 5f
cw3 vcas gnd 5f
.ends lna_bias
