Output buffer bench: gain into 50 ohm, current and headroom
.include ../../netlist/lna_buffer.spice
.include ../../netlist/lna_bias.spice

* Supplies and bias
vcc vcc 0 {vdd}
vbuf vcc vcc_buf dc 0
iref 0 iref dc 100u
xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias

* Drive from an 80 ohm tank-like source at vcc, load with 50 ohm
vsrc src 0 dc {vdd} ac 1
rtank src in 80
xbuf in out vb_sink vcc_buf 0 lna_buffer
rload out 0 50

.control
op
let buffer_ma = 1e3*i(vbuf)
let sink_vce = v(xbuf.e)
print buffer_ma sink_vce
ac lin 3 4.4e9 8.2e9
let gain = mag(v(out)/v(in))
let buf_gain_low = gain[0]
let buf_gain_high = gain[2]
print buf_gain_low buf_gain_high

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
