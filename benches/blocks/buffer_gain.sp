Output buffer gain into 50 ohm at 8.2 GHz
.include ../../netlist/lna_buffer.spice
.include ../../netlist/lna_bias.spice

* Supply and bias
vcc vcc 0 {vdd}
vbuf vcc vcc_buf dc 0
iref 0 iref dc 100u
xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias

* Drive from an 80 ohm tank at vcc, load with 50 ohm
vsrc src 0 dc {vdd} ac 1
rtank src in 80
xbuf in out vb_sink vcc_buf 0 lna_buffer
rload out 0 50

.control
save vbuf#branch in out xbuf.e

* Bias point
op
let buffer_ma = 1e3*i(vbuf)
let sink_vce = v(xbuf.e)
print buffer_ma sink_vce

* Gain and tank load at 8.2 GHz
ac lin 1 8.2e9 8.2e9
let gain_high = mag(v(out)/v(in))
let in_load_ff = imag((1 - v(in))/(80*v(in)))/(2*pi*8.2e9)*1e15
print gain_high in_load_ff
.endc
.end
