Bias generator bench: start-up from ramped supplies, levels and headroom
.include ../../netlist/coil.spice
.include ../../netlist/lna_cascode.spice
.include ../../netlist/lna_buffer.spice
.include ../../netlist/lna_bias.spice
.include ../../netlist/cal_detector.spice

* Supplies, ramped from zero
vbias vcc_bias 0 pwl(0 0 200n {vdd})
vload vcc 0 pwl(0 0 200n {vdd})

* Reference from a PMOS mirror on vcc, as a receiver feeds it
* The ideal 100 uA into the diode side stands for the system's reference.
iref_system ref_gate 0 pwl(0 0 50n 0 250n 100u)
xmref ref_gate ref_gate vcc_bias vcc_bias sg13_lv_pmos w=48u l=1u ng=8
xmout ref_out ref_gate vcc_bias vcc_bias sg13_lv_pmos w=48u l=1u ng=8
vpin ref_out iref dc 0

xbias iref vb_in vcas vb_sink vb_det vcc_bias 0 lna_bias

* Loads: the input ladder and cascode, the tank, the buffer and the detector
rsource rf_in 0 50
xcin rf_in a cap_cmim w=30.2u l=30.2u
xlsh a vb_in coil l=2.35n
xcvbin vb_in 0 cap_cmim w=80u l=80u
xlb a base coil l=0.455n
xle emit 0 coil l=0.172n
xcas tank base emit vcas 0 lna_cascode
vtank vcc tank_top dc 0
xlt tank_top tank coil l=0.5n
vbuf vcc vcc_buf dc 0
xbuf tank rf_out vb_sink vcc_buf 0 lna_buffer
rload rf_out 0 50
vdet vcc vcc_det dc 0
xdet tank env vb_sink vb_det vcc_det 0 cal_detector

.save v(vb_sink) v(vb_in) v(vcas) v(vb_det) v(iref) v(xbias.dshift) v(vcc_bias) v(ref_gate) i(vpin) v(xcas.mid) v(emit) v(xbuf.e)
.save i(vtank) i(vbuf) i(vdet) i(vbias)

.control
tran 1n 1u
let det_over = v(vb_det) - v(vb_sink)
let q1_vce_t = v(xcas.mid) - v(emit)
let cascode_t = 1e3*i(vtank)
let buffer_t = 1e3*i(vbuf)
let detector_t = 1e3*i(vdet)
let bias_t = -1e3*i(vbias)

* Levels once started
meas tran vb_sink_v find v(vb_sink) at=1u
meas tran vb_in_v find v(vb_in) at=1u
meas tran vcas_v find v(vcas) at=1u
meas tran vb_det_over find det_over at=1u
meas tran iref_pin find v(iref) at=1u
meas tran supply_v find v(vcc_bias) at=1u
meas tran shift_v find v(xbias.dshift) at=1u
let iref_headroom_v = supply_v - iref_pin
meas tran pin_current find i(vpin) at=1u
let iref_ua = 1e6*pin_current
let shift_headroom_mv = 1e3*(supply_v - shift_v)
print iref_headroom_v shift_headroom_mv iref_ua
meas tran q1_vce find q1_vce_t at=1u
meas tran sink_vce find v(xbuf.e) at=1u
meas tran cascode_ma find cascode_t at=1u
meas tran buffer_ma find buffer_t at=1u
meas tran detector_ma find detector_t at=1u
meas tran bias_ma find bias_t at=1u

* Start-up: time from iref at full value (250 ns) until vb_sink and the
* cascode current are within 1% of their final levels
let sink_target = 0.99 * vb_sink_v
let cascode_target = 0.99 * cascode_ma
meas tran t_sink when v(vb_sink)=$&sink_target rise=1
meas tran t_cascode when cascode_t=$&cascode_target rise=1
let startup_ns = (t_sink - 250n) / 1n
if t_cascode gt t_sink
  let startup_ns = (t_cascode - 250n) / 1n
end
print startup_ns

* Settling of vb_sink over the last 300 ns
meas tran vb_sink_early find v(vb_sink) at=700n
let settle_mv = 1e3*abs(vb_sink_v - vb_sink_early)
print settle_mv

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
