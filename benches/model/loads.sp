Model parameters: fixed tank loads (R_Q, detector tap, tank wiring)
.include ../../netlist/lna_bias.spice
.include ../../netlist/cal_detector.spice

* Supplies and bias
vcc vcc 0 {vdd}
iref vcc iref dc 100u
xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias

* R_Q and the tank wiring, sized as in uwb_lna
vrq tank_rq 0 dc {vdd} ac 1
xrq tank_rq vcc 0 rppd w=10u l=4u
vwire tank_wire 0 dc {vdd} ac 1
cwire tank_wire 0 10f

* Detector tap on its own bias
vdet tank_det 0 dc {vdd} ac 1
xdet tank_det env vb_sink vb_det vcc 0 cal_detector

.control
save vrq#branch vwire#branch vdet#branch

* Report each load as G and C at both band centres
foreach centre 4.4e9 8.2e9
  if $centre = 4.4e9
    set side = low
  else
    set side = high
  end
  ac lin 1 $centre $centre
  foreach load rq wire det
    let y = -v{$load}#branch
    let g = real(y)
    let c = imag(y)/(2*pi*$centre)
    echo "{$load}_g_{$side} = $&g"
    echo "{$load}_c_{$side} = $&c"
  end
end
.endc
.end
