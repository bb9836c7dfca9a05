Model comparison: S21 of uwb_lna at both band centres for every code
.include ../../netlist/coil.spice
.include ../../netlist/lna_cascode.spice
.include ../../netlist/lna_buffer.spice
.include ../../netlist/lna_bias.spice
.include ../../netlist/lna_capbank.spice
.include ../../netlist/cal_detector.spice
.include ../../netlist/uwb_lna.spice

.param band=1 code=0
.include ../rf_dut.inc

* 50 ohm ports
vport1 p1 0 dc 0 ac 1
rsource p1 rf_in 50
rload rf_out 0 50

.control
save rf_out

* Read S21 at the tone of each band for every code
foreach band_value 1 0
  if $band_value = 1
    set band_name = high
    set tone = 8.2e9
  else
    set band_name = low
    set tone = 4.4e9
  end
  foreach code_value 0 1 2 3 4 5 6 7
    alterparam band = $band_value
    alterparam code = $code_value
    reset
    ac lin 1 $tone $tone
    let s21_db = db(mag(2*v(rf_out)))
    echo "s21_{$band_name}_code{$code_value}_db = $&s21_db"
  end
end
.endc
.end
