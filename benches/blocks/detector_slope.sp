Calibration detector slope at 8.2 GHz
.include ../../netlist/lna_bias.spice
.include ../../netlist/cal_detector.spice
.include ../../netlist/cal_sample_hold.spice
.include ../../netlist/cal_comparator.spice

.param a_tone=70m

* Bias the block from the operating point
vcc vcc 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd_logic}
iref vcc iref dc 100u
xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias

* Switch the tone on at -30 dBm, then drop it by 1 dB
* The tone stays on for 48 ns, because env still creeps by up to 0.3 mV over
* the first 40 ns after turn-on.
vamp amp 0 dc 0 pwl(0 0 0.2n {a_tone} 48n {a_tone} 48.2n {a_tone*0.891251} 88n {a_tone*0.891251})

* Drive the tap from an 80 ohm tank stand-in at vcc
btone emf 0 v = v(vcc) + v(amp)*sin(2*pi*8.2e9*time)
rtank emf tank 80

* Load env with the sample-and-hold and the comparator between compares
xdut tank env vb_sink vb_det vcc 0 cal_detector
vsample sample_source 0 0
rsample sample_source sample 1k
vcompare compare_source 0 0
rcompare compare_source compare 1k
xhold env held sample vdd_logic 0 cal_sample_hold
xcmp env held compare cmp vdd_logic 0 cal_comparator

.control
save env
tran 4p 88n 0 4p

* Average env at the end of each level
meas tran env_on avg v(env) from=40n to=48n
meas tran env_down avg v(env) from=80n to=88n
let slope = (env_on - env_down)*1000
echo "slope_mv_per_db = $&slope"

* Show that env has settled, as the change between the halves of each window
meas tran on_early avg v(env) from=40n to=44n
meas tran on_late avg v(env) from=44n to=48n
meas tran down_early avg v(env) from=80n to=84n
meas tran down_late avg v(env) from=84n to=88n
let drift_on = (on_late - on_early)*1000
let drift_down = (down_late - down_early)*1000
echo "env_drift_on_mv = $&drift_on"
echo "env_drift_down_mv = $&drift_down"
.endc
.end
