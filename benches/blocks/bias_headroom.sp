Bias generator alone: headroom at the iref pin
.include ../../netlist/lna_bias.spice

* Supplies, ramped from zero so the npn devices start
vcc vcc 0 pwl(0 0 200n {vdd})

* Reference from a PMOS mirror on vcc
* The ideal 100 uA into the diode side stands for the system's reference.
iref_system ref_gate 0 pwl(0 0 50n 0 250n 100u)
xmref ref_gate ref_gate vcc vcc sg13_lv_pmos w=48u l=1u ng=8
xmout ref_out ref_gate vcc vcc sg13_lv_pmos w=48u l=1u ng=8
vpin ref_out iref dc 0

xbias iref vb_in vcas vb_sink vb_det vcc 0 lna_bias

* Q1 and its cascode: five Nx=10 units on vb_in under one Nx=10 on vcas
xq1a mid vb_in 0 0 npn13G2 Nx=10
xq1b mid vb_in 0 0 npn13G2 Nx=10
xq1c mid vb_in 0 0 npn13G2 Nx=10
xq1d mid vb_in 0 0 npn13G2 Nx=10
xq1e mid vb_in 0 0 npn13G2 Nx=10
xq2 vcc vcas mid 0 npn13G2 Nx=10
xcvbin vb_in 0 cap_cmim w=80u l=80u

* Buffer and detector sinks on vb_sink, 59 emitters as six Nx=10
xs1 vcc vb_sink 0 0 npn13G2 Nx=10
xs2 vcc vb_sink 0 0 npn13G2 Nx=10
xs3 vcc vb_sink 0 0 npn13G2 Nx=10
xs4 vcc vb_sink 0 0 npn13G2 Nx=10
xs5 vcc vb_sink 0 0 npn13G2 Nx=10
xs6 vcc vb_sink 0 0 npn13G2 Nx=10

* Rectifier divider on vb_det, about 27 uA
xrdiv_top vb_det div 0 rppd w=0.5u l=10.5u
xrdiv_bottom div 0 0 rppd w=0.5u l=67.5u

.save v(iref) v(vcc) i(vpin)

.control
tran 1n 2u

* Levels at the end of the run
let last = length(time) - 1
let iref_pin_v = v(iref)[last]
let iref_headroom_v = v(vcc)[last] - iref_pin_v
let iref_ua = 1e6*i(vpin)[last]
print iref_pin_v iref_headroom_v iref_ua

* Check that the pin has settled over the last microsecond
meas tran pin_1us_v find v(iref) at=1u
let pin_drift_mv = 1e3*(iref_pin_v - pin_1us_v)
print pin_drift_mv
.endc
.end
