* Whole-circuit calibration run, shared by both bands
* The deck that includes this sets tone_freq, band_level, max_step, cal_reltol
* and stop_after.

* Device under test
xdut rf_in rf_out iref band clk rst_n tone_ready busy vcc vdd_logic 0 swallow_tune

* Supplies and reference
vvcc vcc 0 {vdd}
vvdd vdd_logic 0 {vdd_logic}
.csparam logic_supply = {vdd_logic}
iiref 0 iref 100u

* Start Newton near the bias loop's solution
* With the drawn blocks, mismatch sample 1 at tt found no operating point
* from the default start, through gmin and source stepping alike.
.nodeset v(iref)=0.8 v(xdut.vb_sink)=0.8 v(xdut.xlna.xbias.dshift)=1.2

* Solve with KLU, 12% less CPU than the default solver at tt with the same
* figures; this run has no .noise, which KLU breaks
.options klu

* Tone from 50 ohm, -30 dBm available
* The tone starts after busy has risen and tone_ready follows 15 ns later,
* so the search must hold code 4 until the tone is there.
vtone tone 0 sin(0 20m {tone_freq} 25n)
rsource tone rf_in 50
rload rf_out 0 50

* Clock and controls through their source resistance
vclk clk_source 0 pulse(0 {vdd_logic} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 10n 0 10.1n {vdd_logic})
rrst rst_source rst_n 1k
vband band_source 0 {band_level*vdd_logic}
rband band_source band 1k
vready ready_source 0 pwl(0 0 40n 0 40.1n {vdd_logic})
rready ready_source tone_ready 1k

.control
save v(rf_out) v(xdut.code2) v(xdut.code1) v(xdut.code0) v(busy) v(xdut.env) v(xdut.held) v(xdut.compare) i(vvcc) i(vvdd)
save v(vcc) v(iref) v(xdut.vb_det) v(xdut.vb_sink) v(xdut.xlna.xbias.pg) v(xdut.xlna.xbias.dshift) v(xdut.xlna.xbank.gf00) v(xdut.xlna.xbank.df00)
* Relax the tolerances for this long run to hold it under 4 CPU minutes.
* The deck's cal_reltol is 2e-3; the tight record reruns it at 1e-4.
* Trapezoidal steps keep the tone's amplitude, and max_step holds the
* frequency warping of the method under 1% at the tone.
option reltol=$cal_reltol abstol=1e-10 vntol=1e-5 method=trap

* Stop the run stop_after past the fall of busy
* busy is high from reset until the search ends, so the run pauses at 100 ns
* and then watches for the fall. stop_after holds the two windows of the
* calibrated gain. A search that never ends runs on to 490 ns, where the
* post script refuses it, and is never resumed from its end, since a resume
* there starts the analysis again.
let run_end = 490n
let half = logic_supply / 2
stop when time > 100n
tran 2p $&run_end 0 $max_step
let t_now = time[length(time) - 1]
if t_now < run_end
  delete all
  stop when v(busy) < $&half
  resume
end
let t_now = time[length(time) - 1]
if t_now < run_end
  delete all
  let t_stop = t_now + $stop_after
  stop when time > $&t_stop
  resume
end
delete all

* CPU time of the run, which the plan caps at 4 minutes
shell sh $ROOT/benches/cpu_time.sh
let rf_out = v(rf_out)
let code2 = v(xdut.code2)
let code1 = v(xdut.code1)
let code0 = v(xdut.code0)
let busy = v(busy)
let env = v(xdut.env)
let held = v(xdut.held)
let compare = v(xdut.compare)
let i_vcc = i(vvcc)
let i_vdd_logic = i(vvdd)
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata calibrate.txt rf_out code2 code1 code0 busy env held compare i_vcc i_vdd_logic

* Peak voltages on the sg13_lv devices that reach vcc or the tank swing,
* printed as the two-tone bench prints them
let pg = v(xdut.xlna.xbias.pg)
let shift = v(xdut.xlna.xbias.dshift)
let stress = vector(12)
let stress[0] = vecmax(abs(pg - v(vcc)))
let stress[1] = vecmax(abs(pg - v(xdut.vb_det)))
let stress[2] = vecmax(abs(v(xdut.vb_det) - v(vcc)))
let stress[3] = vecmax(abs(v(iref) - shift))
let stress[4] = vecmax(abs(v(iref)))
let stress[5] = vecmax(abs(shift))
let stress[6] = vecmax(abs(shift - v(xdut.vb_sink)))
let stress[7] = vecmax(abs(shift - v(vcc)))
let stress[8] = vecmax(abs(v(vcc) - v(xdut.vb_sink)))
let stress[9] = vecmax(abs(v(xdut.xlna.xbank.gf00)))
let stress[10] = vecmax(abs(v(xdut.xlna.xbank.gf00) - v(xdut.xlna.xbank.df00)))
let stress[11] = vecmax(abs(v(xdut.xlna.xbank.df00)))
set devices = ( bias_mirror bias_helper_pmos bias_helper_nmos bank_bit0 )
let index = 0
foreach device $devices
  let vgs = stress[index]
  let vgd = stress[index + 1]
  let vds = stress[index + 2]
  echo "{$device}_vgs_v = $&vgs"
  echo "{$device}_vgd_v = $&vgd"
  echo "{$device}_vds_v = $&vds"
  let index = index + 3
end
let lv_peak_v = vecmax(stress)
echo "lv_peak_v = $&lv_peak_v"
.endc
