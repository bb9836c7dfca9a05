* LNA bias generator
.subckt lna_bias iref vb_in vcas vb_sink vb_det vcc gnd

* Reference device, Nx=1 at iref
* Q1 and every sink run at the same 100 uA per Nx, so vb_sink serves them all.
xqref iref vb_sink gnd gnd npn13G2 Nx=1

* Beta helper, level-shifted
* The NMOS follower drives every base from vcc. A PMOS follower between the
* pin and its gate takes back the follower's VGS, so the pin sits within
* 0.2 V of VBE (0.90 V at ss_cold) and a PMOS mirror on vcc can feed it
* with 0.53 V to spare. The shift node only needs the PMOS's few uA, so a
* 54 kohm rhigh to vcc feeds it; it keeps 113 mV at ss_cold, and below that
* the PMOS carries less and the pin rises without losing the loop.
* The PMOS well is on vcc: with it on dshift the whole IP's operating point
* did not converge. Its body effect lets the pin fall 0.18 V under vb_sink at
* ff_hot, where the reference's base-collector junction still carries nothing.
* Keep its fingers at 10 um or narrower: with 20 um fingers the model's
* threshold is about 40 mV higher, and the pin falls with it.
xmps dshift iref gnd vcc sg13_lv_pmos w=40u l=0.3u ng=4
xrshift vcc dshift gnd rhigh w=0.5u l=20u
* The wide, short follower with 100 uA of pull-down keeps its own VGS low for
* the shift node's headroom, and fast enough against vb_sink's 5.4 pF that
* the loop overshoots 5% at worst (ss_cold) with 10 pF on the pin.
xmh vcc dshift vb_sink gnd sg13_lv_nmos w=80u l=0.3u ng=4
xrpd vb_sink gnd gnd rppd w=1u l=30u

* Pin snubber
* Damps the loop for any source capacitance up to 10 pF. The 10 pF is two
* MIM halves, because the kit allows at most 5625 um2 in one MIM (MIM.g).
xrsnub iref snub gnd rppd w=1u l=3.8u
xcsnuba snub gnd cap_cmim w=81.6u l=40.8u
xcsnubb snub gnd cap_cmim w=81.6u l=40.8u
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
* A 1:1 PMOS mirror feeds 100 uA from an Nx=1 sink. The detector's rectifier
* divider takes about 27 uA of it, and the rest runs into 4.1 kohm over an
* Nx=1 diode, which holds vb_det 0.24 to 0.30 V above vb_sink over the
* corners. The mirror is one row of 10 um fingers, dummy, xmp1, xmp2, xmp2,
* xmp1, dummy. The dummies (xmpd) have their gates on vcc and their inner
* drains on pg, so they are part of the schematic.
xqds pg vb_sink gnd gnd npn13G2 Nx=1
xmp1 pg pg vcc vcc sg13_lv_pmos w=20u l=2u ng=2
xmp2 vb_det pg vcc vcc sg13_lv_pmos w=20u l=2u ng=2
xmpd pg vcc vcc vcc sg13_lv_pmos w=20u l=2u ng=2
xrd vb_det y gnd rppd w=1u l=15.45u
xqd y y gnd gnd npn13G2 Nx=1
.ends lna_bias
