Reference loop: small step of iref at the pin
.include ../../netlist/coil.spice
.include ../../netlist/lna_cascode.spice
.include ../../netlist/lna_buffer.spice
.include ../../netlist/lna_bias.spice
.include ../../netlist/cal_detector.spice

.param pin_side=1.2u

* Supplies, ramped so the npn devices start
vcc vcc 0 pwl(0 0 50n {vdd})

* Reference: 100 uA, then a 10 uA step up with a 100 ps edge
* pin_side sizes a MIM that stands for the reference source's own pin
* capacitance, from the smallest MIM (2 fF) to 10 pF.
iref 0 iref pwl(0 0 50n 0 100n 100u 600n 100u 600.1n 110u)
xcpin iref 0 cap_cmim w={pin_side} l={pin_side}
xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias

* Loads on every bias line
rsource rf_in 0 50
xcin rf_in a cap_cmim w=30.2u l=30.2u
xlsh a vb_in coil l=2.35n
xcvbin vb_in 0 cap_cmim w=80u l=80u
xlb a base coil l=0.455n
xle emit 0 coil l=0.172n
xcas tank base emit vcas 0 lna_cascode
xlt vcc tank coil l=0.5n
xbuf tank rf_out vb_sink vcc 0 lna_buffer
rload rf_out 0 50
xdet tank env vb_sink vb_det vcc 0 cal_detector

* Solve with KLU, which costs less CPU; this bench has no .noise, which KLU breaks
.options klu

.control
save iref vb_sink
let sides = vector(3)
let sides[0] = 1.2e-6
let sides[1] = 25.8e-6
let sides[2] = 81.6e-6
let overshoot_worst = 0
let settle_worst = 0
let case = 0
while case < 3
  let side = sides[case]
  alterparam pin_side = $&side
  reset
  tran 10p 760n 0 20p

  * Levels before the step and at its end
  meas tran pin_before avg v(iref) from=580n to=600n
  meas tran pin_after avg v(iref) from=740n to=760n
  meas tran pin_peak max v(iref) from=600n to=760n
  meas tran sink_before avg v(vb_sink) from=580n to=600n
  meas tran sink_after avg v(vb_sink) from=740n to=760n
  meas tran sink_peak max v(vb_sink) from=600n to=760n

  * Ring back below the final level after the first peak, and the
  * overshoot of vb_sink, which every sink follows
  let window = (time ge 600n) * (time le 760n)
  let peak_time = vecmax((v(iref) ge pin_peak - 1u) * window * time)
  meas tran pin_dip min v(iref) from=$&peak_time to=760n
  let overshoot_mv = (pin_peak - pin_after) * 1000
  let undershoot_mv = (pin_after - pin_dip) * 1000

  * Settling of the pin to 1 mV of its final level
  let outside = (abs(v(iref) - pin_after) gt 1m) * window
  let settle_ns = (vecmax(time * outside) - 600n) * 1e9
  let step_mv = (pin_after - pin_before) * 1000
  let sink_overshoot_pct = (sink_peak - sink_after) / (sink_after - sink_before) * 100

  if case = 0
    set suffix = "_bare"
  end
  if case = 1
    set suffix = "_1pf"
  end
  if case = 2
    set suffix = "_10pf"
  end
  echo "pin_step_mv{$suffix} = $&step_mv"
  echo "pin_overshoot_mv{$suffix} = $&overshoot_mv"
  echo "pin_undershoot_mv{$suffix} = $&undershoot_mv"
  echo "pin_settle_ns{$suffix} = $&settle_ns"
  echo "sink_overshoot_pct{$suffix} = $&sink_overshoot_pct"
  if sink_overshoot_pct gt overshoot_worst
    let overshoot_worst = sink_overshoot_pct
  end
  if settle_ns gt settle_worst
    let settle_worst = settle_ns
  end
  let case = case + 1
end
echo "sink_overshoot_pct = $&overshoot_worst"
echo "settle_ns = $&settle_worst"

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
