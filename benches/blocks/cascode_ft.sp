Cascode stage bench: effective fT of Q1 with its Cbe extension
.include ../../netlist/lna_cascode.spice
.include ../../netlist/lna_bias.spice

* Supply and bias
vcc vcc 0 {vdd}
iref 0 iref dc 100u
xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias
xcvbin vb_in 0 cap_cmim w=80u l=80u

* Stage with its emitter grounded, base driven against vb_in, collector into an ammeter
vdrive vb_in base dc 0 ac 1
xstage out base 0 vcas 0 lna_cascode
vout vcc out dc 0

.control
* Effective fT from h21 at 5 GHz
op
let ic_ma = 1e3*i(vout)
print ic_ma
ac lin 1 5e9 5e9
let h21 = mag(i(vout)/i(vdrive))
let ft_ghz = 5*h21
print ft_ghz
.endc
.end
