* Calibration envelope detector
.subckt cal_detector tank env vb_sink vb_det vcc gnd

* Tank tap
* 55 fF in series with the preamp input loads the tank with 16 to 19 fF.
xctap tank pre_in cap_cmim w=6u l=6u

* Preamp bias
* The 1.35 pF MIM keeps the tank signal off vb_det, which also biases the rectifier.
* The 10 kohm rhigh at the base keeps the tap from loading the tank with a resistor.
xrbias1 vb_det pre_bias gnd rppd w=1u l=0.8u
xcbias pre_bias gnd cap_cmim w=30u l=30u
xrbias2 pre_bias pre_in gnd rhigh w=0.5u l=3.2u

* Preamp
* An Nx=8 sink fixes 800 uA whatever the tone, and the emitter sits near 0.26 V.
* A single Nx=1 device keeps Cbc, and so the Miller load on the tap, small.
xqpre pre_out pre_in pre_emit gnd npn13G2 Nx=1
xqpsink pre_emit vb_sink gnd gnd npn13G2 Nx=8
xcemit pre_emit gnd cap_cmim w=50u l=50u
xrload vcc pre_out gnd rppd w=2u l=6u

* Rectifier
* The rppd divider holds the base 14% below vb_det, which lowers env by
* about 0.16 V, so env with the tone stays low enough for the comparator's
* PMOS pair at 1.08 V. Its 4.7 kohm with the 150 fF coupling MIM is a 0.7 ns
* pole, so the base follows a step of the tone within a settle cycle. The
* divider is rppd because four parallel rhigh legs of the same value cost
* 3 mV/dB of slope in blk_detector. It draws 27 uA of the 100 uA that
* lna_bias feeds vb_det, and the resistor over lna_bias's diode is sized for
* the rest, so vb_det keeps the level that it had with the first divider.
xccouple pre_out rect_base cap_cmim w=10u l=10u
xrbase vb_det rect_base gnd rppd w=0.5u l=10.5u
xrbase_down rect_base gnd gnd rppd w=0.5u l=67.5u
xqrect vcc rect_base rect_emit gnd npn13G2 Nx=1
xqsink rect_emit vb_sink gnd gnd npn13G2 Nx=1
xchold rect_emit gnd cap_cmim w=18u l=18u

* Filter
* env also carries the comparator's 1.25 pF gate MIM through its input
* switch, so the 270 ohm and 2 pF with the rectifier's own source resistance
* of about 450 ohm settle the comparator's gate to 1 mV within 12 ns of a
* 1 dB step. The ripple on env is up to 0.6 mV at 8.2 GHz and 1.9 mV at
* 4.4 GHz, and the input switch and gate MIM filter it again.
xrfilter rect_emit env gnd rppd w=2u l=2u
xcfilter env gnd cap_cmim w=36.5u l=36.5u
.ends cal_detector
