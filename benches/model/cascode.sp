Model parameters: ladder and cascode into an AC-shorted tank, and the cascode's output admittance
.include ../../netlist/coil.spice
.include ../../netlist/lna_cascode.spice
.include ../../netlist/lna_buffer.spice
.include ../../netlist/lna_bias.spice
.include ../../netlist/lna_capbank.spice
.include ../../netlist/cal_detector.spice
.include ../../netlist/uwb_lna.spice

.param band=1 code=0
.include ../rf_dut.inc

* 50 ohm ports, source EMF of 1 V
vport1 p1 0 dc 0 ac 1
rsource p1 rf_in 50
rload rf_out 0 50

* Tank held at vcc
* The zero-volt source shorts the tank at RF, so its current is the stage's
* short-circuit current and every other tank load sees no signal.
vshort tank vcc dc 0

* Cascode alone for its output admittance
* The ladder copies the values of uwb_lna, so that Q1 has its own bias and
* source impedance. Its own bias generator keeps this copy off the first one.
iref_out vcc iref_out dc 100u
xbias_out iref_out vb_in_out vcas_out vb_sink_out vb_det_out vcc 0 lna_bias
rsource_out 0 in_out 50
xcin_out in_out a_out cap_cmim w=30.2u l=30.2u
xlsh_out a_out vb_in_out coil l=2.35n
xcvbin_out vb_in_out 0 cap_cmim w=80u l=80u
xlb_out a_out base_out coil l=0.455n
xle_out emit_out 0 coil l=0.172n
vout out 0 dc {vdd} ac 0
xcas_out out base_out emit_out vcas_out 0 lna_cascode

.control
save vshort#branch vout#branch

* Read the short-circuit current per volt of half the EMF, each band at its centre
foreach band_value 1 0
  if $band_value = 1
    set side = high
    set centre = 8.2e9
  else
    set side = low
    set centre = 4.4e9
  end
  alterparam band = $band_value
  reset
  alter vport1 ac=1
  alter vout ac=0
  ac lin 1 $centre $centre
  let gm = vshort#branch/0.5
  let gm_re = real(gm)
  let gm_im = imag(gm)
  echo "gm_{$side}_re = $&gm_re"
  echo "gm_{$side}_im = $&gm_im"

  * Read the output admittance with the port quiet
  alter vport1 ac=0
  alter vout ac=1
  ac lin 1 $centre $centre
  let y = -vout#branch
  let g = real(y)
  let c = imag(y)/(2*pi*$centre)
  echo "cascode_g_{$side} = $&g"
  echo "cascode_c_{$side} = $&c"
end
.endc
.end
