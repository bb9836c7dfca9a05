Model parameters: buffer gain into 50 ohm and input admittance
.include ../../netlist/lna_buffer.spice
.include ../../netlist/lna_bias.spice

* Supplies and bias
vcc vcc 0 {vdd}
iref vcc iref dc 100u
xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias

* Input held at the tank's vcc, output into 50 ohm
vin in 0 dc {vdd} ac 1
xbuf in out vb_sink vcc 0 lna_buffer
rload out 0 50

.control
save vin#branch out

* Read gain and input admittance at both band centres
foreach centre 4.4e9 8.2e9
  if $centre = 4.4e9
    set side = low
  else
    set side = high
  end
  ac lin 1 $centre $centre
  let a_re = real(v(out))
  let a_im = imag(v(out))
  let y = -vin#branch
  let g = real(y)
  let c = imag(y)/(2*pi*$centre)
  echo "buffer_a_{$side}_re = $&a_re"
  echo "buffer_a_{$side}_im = $&a_im"
  echo "buffer_g_{$side} = $&g"
  echo "buffer_c_{$side} = $&c"
end
.endc
.end
