Two-tone IIP3 at 8.2 GHz over the codes near the best
.include ../netlist/coil.spice
.include ../netlist/lna_cascode.spice
.include ../netlist/lna_buffer.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_capbank.spice
.include ../netlist/cal_detector.spice
.include ../netlist/uwb_lna.spice

.param band=1 code=4 tone_ac=1 tone_amplitude=0

.include rf_dut.inc

* Two tones from one 50 ohm source, -30 dBm available each
vlow p1 pmid dc 0 ac {tone_ac} sin(0 {tone_amplitude} 8.15g)
vhigh pmid 0 dc 0 sin(0 {tone_amplitude} 8.25g)
rsource p1 rf_in 50
rload rf_out 0 50

* Solve with KLU, which costs less CPU; this bench has no .noise, which KLU breaks
.options klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Find the gain of every code at the centre tone
setplot const
let tone_db = vector(8)
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac lin 1 8.2e9 8.2e9
  let const.tone_db[$c] = db(mag(2*v(rf_out)))
end
setplot const
let best_db = vecmax(tone_db)

* Peak voltages on the sg13_lv devices that reach vcc or the tank swing,
* over every code run: the bias mirror and beta helper, and the bit 0
* switch, the one unit switch whose nets keep their names when extracted
setplot const
let stress = vector(12)*0

* Run both tones on every code within 1 dB of the best
* 5 ns lets the match and the tank settle, and the 20 ns after it hold
* one whole period of 50 MHz, which every tone and product divides.
foreach c 0 1 2 3 4 5 6 7
  if const.tone_db[$c] >= const.best_db - 1
    alterparam code=$c
    alterparam tone_ac=0
    alterparam tone_amplitude=20m
    reset
    tran 1p 25n 0 2p
    let rf_out = v(rf_out)
    wrdata twotone_c{$c}.txt rf_out

    let pg = v(xdut.xbias.pg)
    let shift = v(xdut.xbias.dshift)
    let run = vector(12)
    let run[0] = vecmax(abs(pg - v(vcc)))
    let run[1] = vecmax(abs(pg - v(vb_det)))
    let run[2] = vecmax(abs(v(vb_det) - v(vcc)))
    let run[3] = vecmax(abs(v(iref) - shift))
    let run[4] = vecmax(abs(v(iref)))
    let run[5] = vecmax(abs(shift))
    let run[6] = vecmax(abs(shift - v(vb_sink)))
    let run[7] = vecmax(abs(shift - v(vcc)))
    let run[8] = vecmax(abs(v(vcc) - v(vb_sink)))
    let run[9] = vecmax(abs(v(xdut.xbank.gf00)))
    let run[10] = vecmax(abs(v(xdut.xbank.gf00) - v(xdut.xbank.df00)))
    let run[11] = vecmax(abs(v(xdut.xbank.df00)))
    let const.stress = (const.stress + run + abs(const.stress - run))/2
    alterparam tone_ac=1
    alterparam tone_amplitude=0
  end
end

* Print the peaks by device: gate-source, gate-drain, drain-source
setplot const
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

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
