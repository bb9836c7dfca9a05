RF path, high band: S-parameters and noise over the codes near the best
.include ../netlist/coil.spice
.include ../netlist/lna_cascode.spice
.include ../netlist/lna_buffer.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_capbank.spice
.include ../netlist/cal_detector.spice
.include ../netlist/uwb_lna.spice

.param band=1 code=0

* Supplies, reference current and control levels
vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}
iref vcc iref dc 100u
vband band 0 {vdd_logic*band}
vcode2 code2 0 {vdd_logic*floor(code/4)}
vcode1 code1 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd_logic*(code-2*floor(code/2))}

* 50 ohm ports
* Both resistors are noiseless so that the input-referred noise is the
* amplifier's own; NF then counts the source at 290 K.
vport1 p1 0 dc 0 ac 1
rsource p1 rf_in 50 noisy=0
vport2 p2 0 dc 0 ac 0
rload rf_out p2 50 noisy=0

xdut rf_in rf_out tank vb_sink vb_det iref band code2 code1 code0 vcc vdl 0 uwb_lna
xdet tank env vb_sink vb_det vcc 0 cal_detector

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Measure the gain of every code at the tone
setplot const
let tone_db = vector(8)
foreach c 0 1 2 3 4 5 6 7
  alterparam code=$c
  reset
  ac lin 1 8.2e9 8.2e9
  let s21 = 2*v(rf_out)
  let const.tone_db[$c] = db(mag(s21))
  wrdata high_c{$c}_tone.txt real(s21) imag(s21)
end
setplot const
let best_db = vecmax(tone_db)

* Sweep every code within 1 dB of the best
foreach c 0 1 2 3 4 5 6 7
  if const.tone_db[$c] >= const.best_db - 1
    alterparam code=$c
    reset
    alter vport1 ac=1
    alter vport2 ac=0
    ac lin 399 0.1e9 20e9
    let s11 = 2*v(rf_in) - 1
    let s21 = 2*v(rf_out)
    wrdata high_c{$c}_fwd.txt real(s11) imag(s11) real(s21) imag(s21)
    alter vport1 ac=0
    alter vport2 ac=1
    ac lin 399 0.1e9 20e9
    let s12 = 2*v(rf_in)
    let s22 = 2*v(rf_out) - 1
    wrdata high_c{$c}_rev.txt real(s12) imag(s12) real(s22) imag(s22)
    alter vport1 ac=1
    alter vport2 ac=0
    noise v(rf_out) vport1 lin 45 6e9 10.4e9
    setplot previous
    wrdata high_c{$c}_noise.txt inoise_spectrum
  end
end
.endc
.end
