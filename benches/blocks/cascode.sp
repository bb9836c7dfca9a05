Cascode stage bench: effective fT, matched Gm and headroom
.include ../../netlist/coil.spice
.include ../../netlist/lna_cascode.spice
.include ../../netlist/lna_bias.spice

* Supplies and bias
vcc vcc 0 {vdd}
iref 0 iref dc 100u
xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias
xcvbin vb_in 0 cap_cmim w=80u l=80u

* fT stage: emitter grounded, base driven against its own vb_in, collector into an ammeter
xbias_ft iref_ft vb_in_ft vcas_ft vb_sink_ft vb_det_ft vcc 0 lna_bias
iref_ft 0 iref_ft dc 100u
xcvbin_ft vb_in_ft 0 cap_cmim w=80u l=80u
vdrive vb_in_ft base_ft dc 0 ac 1
xft out_ft base_ft 0 vcas_ft 0 lna_cascode
vout_ft vcc out_ft dc 0

* Matched stage: the input ladder from a 50 ohm source, collector into an ammeter
vport p1 0 dc 0 ac 0
rsource p1 rf_in 50
xcin rf_in a cap_cmim w=30.2u l=30.2u
xlsh a vb_in coil l=2.35n
xlb a base coil l=0.455n
xle emit 0 coil l=0.172n
xstage out base emit vcas 0 lna_cascode
vout vcc out dc 0

.control
* Operating point and headroom
op
let ic_ma = 1e3*i(vout)
let q1_vce = v(xstage.mid) - v(emit)
let q2_vce = v(vcc) - v(xstage.mid)
print ic_ma q1_vce q2_vce

* Effective fT from h21 at 5 GHz
ac lin 1 5e9 5e9
let h21 = mag(i(vout_ft)/i(vdrive))
let ft_ghz = 5*h21
print ft_ghz

* Gm from the source EMF to the collector current
alter vdrive ac=0
alter vport ac=1
ac lin 3 4.4e9 8.2e9
let gm = 1e3*mag(i(vout))
let gm_low_ms = gm[0]
let gm_high_ms = gm[2]
print gm_low_ms gm_high_ms

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
