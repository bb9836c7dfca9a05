Calibration detector testbench
.include ../../netlist/lna_bias.spice
.include ../../netlist/cal_detector.spice
.include ../../netlist/cal_sample_hold.spice
.include ../../netlist/cal_comparator.spice

.param f_tone=8.2e9 a_tone=70m

* Supplies, from the operating point
* The reference pin's 10 pF snubber needs over 100 ns to charge from a ramp,
* so the bench starts from the operating point instead.
vcc vcc 0 dc {vdd}
vlogic vdd_logic 0 dc {vdd_logic}
vmeter vcc vcc_det 0
iref vcc iref dc 100u
xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias

* Start Newton near the bias loop's solution, as the calibrate runs do
* With the bias of 14 fingers, the slow_passives_best crossing found no
* operating point from the default start.
.nodeset v(iref)=0.8 v(vb_sink)=0.8 v(xbias.dshift)=1.2

* Tone envelope: off, -30 dBm swing, 1 dB and 3 dB lower, then back up
* Each level holds 40 ns, about three times the 14 ns that settling may take,
* so a slow settling still shows in full.
vamp amp 0 dc 0 pwl(0 0 20n 0 20.2n {a_tone} 60n {a_tone} 60.2n {a_tone*0.891251}
+ 100n {a_tone*0.891251} 100.2n {a_tone*0.707946} 140n {a_tone*0.707946} 140.2n {a_tone} 180n {a_tone})

* Tank stand-in, 80 ohm at resonance and biased at vcc
btone emf 0 v = v(vcc) + v(amp)*sin(2*pi*f_tone*time)
vac emf src dc 0 ac 1
rtank src tank 80

* Detector, loaded by the sample-and-hold and the comparator as between
* compares in a search: sample low, and the comparator's input switches
* closed onto its gate MIMs
xdut tank env vb_sink vb_det vcc_det 0 cal_detector
vsample sample_source 0 0
rsample sample_source sample 1k
vcompare compare_source 0 0
rcompare compare_source compare 1k
xhold env held sample vdd_logic 0 cal_sample_hold
xcmp env held compare cmp vdd_logic 0 cal_comparator

* Solve with KLU, which costs less CPU; this bench has no .noise, which KLU breaks
.options klu

.control
save env tank src amp vmeter#branch xdut.pre_in xdut.pre_out xdut.rect_base xcmp.gp

* Small-signal gains and tank loading at 8.2 GHz
ac lin 1 8.2e9 8.2e9
let tap_db = db(v(xdut.pre_in)/v(tank))
let preamp_gain_db = db(v(xdut.pre_out)/v(xdut.pre_in))
let tank_to_rectifier_db = db(v(xdut.rect_base)/v(tank))
let y_load = (v(src)-v(tank))/(80*v(tank))
let tank_load_ff = imag(y_load)/(2*pi*8.2e9)*1e15
let tank_load_kohm = 1/real(y_load)/1000
print tap_db preamp_gain_db tank_to_rectifier_db tank_load_ff tank_load_kohm
ac lin 1 4.4e9 4.4e9
let preamp_gain_low_db = db(v(xdut.pre_out)/v(xdut.pre_in))
let tank_to_rectifier_low_db = db(v(xdut.rect_base)/v(tank))
print preamp_gain_low_db tank_to_rectifier_low_db

* Run the envelope steps at each band centre
foreach tone 8.2e9 4.4e9
  if $tone = 8.2e9
    set suffix = ""
  else
    set suffix = "_low"
  end
  * Hold the points per tone period of a 4 ps step at 8.2 GHz
  alterparam f_tone = $tone
  reset
  let max_step = 4p * 8.2e9 / $tone
  tran 4p 180n 0 $&max_step

  * Average env at the end of each step
  meas tran idle avg v(env) from=10n to=18n
  meas tran env_on avg v(env) from=50n to=58n
  meas tran down1 avg v(env) from=90n to=98n
  meas tran down3 avg v(env) from=130n to=138n
  meas tran back avg v(env) from=170n to=178n
  meas tran ripple pp v(env) from=50n to=58n
  meas tran swing pp v(tank) from=50n to=58n
  let ripple_mv = ripple*1000
  let swing_mv = swing/2*1000
  let slope = (env_on - down1)*1000
  let slope3 = (env_on - down3)*1000/3
  echo "env_idle_v{$suffix} = $&idle"
  echo "env_tone_v{$suffix} = $&env_on"
  echo "env_1db_v{$suffix} = $&down1"
  echo "env_3db_v{$suffix} = $&down3"
  echo "env_ripple_mv{$suffix} = $&ripple_mv"
  echo "tank_swing_mv{$suffix} = $&swing_mv"
  echo "slope_mv_per_db{$suffix} = $&slope"
  echo "slope_3db_mv_per_db{$suffix} = $&slope3"

  * Settle to 1 mV after each step, at the comparator's gate
  * The comparator decides on its gate MIM, which follows env through the
  * input switch and carries a small part of env's ripple.
  meas tran gate_on avg v(xcmp.gp) from=50n to=58n
  meas tran gate_down1 avg v(xcmp.gp) from=90n to=98n
  meas tran gate_down3 avg v(xcmp.gp) from=130n to=138n
  meas tran gate_back avg v(xcmp.gp) from=170n to=178n
  let starts = vector(4)
  let starts[0] = 20.2n
  let starts[1] = 60.2n
  let starts[2] = 100.2n
  let starts[3] = 140.2n
  let finals = vector(4)
  let finals[0] = gate_on
  let finals[1] = gate_down1
  let finals[2] = gate_down3
  let finals[3] = gate_back
  let settle = vector(4)
  let step = 0
  while step < 4
    let window = (time ge starts[step]) * (time le starts[step] + 38n)
    let outside = (abs(v(xcmp.gp) - finals[step]) gt 1m) * window
    let settle[step] = (vecmax(time*outside) - starts[step])*1e9
    let step = step + 1
  end
  let settle_on = settle[0]
  let settle_steps = vecmax(settle[1,3])
  echo "settle_tone_on_ns{$suffix} = $&settle_on"
  echo "settle_ns{$suffix} = $&settle_steps"

  * Detector current from vcc, idle and with the tone
  meas tran icc_idle avg vmeter#branch from=10n to=18n
  meas tran icc_tone avg vmeter#branch from=50n to=58n
  let idle_ma = icc_idle*1000
  let tone_ma = icc_tone*1000
  echo "icc_idle_ma{$suffix} = $&idle_ma"
  echo "icc_tone_ma{$suffix} = $&tone_ma"
end

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
