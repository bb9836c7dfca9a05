* Small-signal run over the codes near the best, shared by both bands
* The deck that includes this sets band, and band_name, tone, noise_points,
* noise_start and noise_stop in its own control section.

.include rf_dut.inc

* 50 ohm ports
* Both resistors are noiseless so that the input-referred noise is the
* amplifier's own; NF then counts the source at 290 K.
vport1 p1 0 dc 0 ac 1
rsource p1 rf_in 50 noisy=0
vport2 p2 0 dc 0 ac 0
rload rf_out p2 50 noisy=0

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
  ac lin 1 $tone $tone
  let s21 = 2*v(rf_out)
  let const.tone_db[$c] = db(mag(s21))
  wrdata {$band_name}_c{$c}_tone.txt real(s21) imag(s21)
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
    wrdata {$band_name}_c{$c}_fwd.txt real(s11) imag(s11) real(s21) imag(s21)
    alter vport1 ac=0
    alter vport2 ac=1
    ac lin 399 0.1e9 20e9
    let s12 = 2*v(rf_in)
    let s22 = 2*v(rf_out) - 1
    wrdata {$band_name}_c{$c}_rev.txt real(s12) imag(s12) real(s22) imag(s22)
    alter vport1 ac=1
    alter vport2 ac=0
    noise v(rf_out) vport1 lin $noise_points $noise_start $noise_stop
    setplot previous
    wrdata {$band_name}_c{$c}_noise.txt inoise_spectrum
  end
end

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
