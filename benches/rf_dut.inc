* RF path on a fixed band and code
* The deck that includes this sets band and code, and drives rf_in and
* loads rf_out itself.

* Supplies, reference current and control levels
vcc vcc 0 {vdd}
vdl vdl 0 {vdd_logic}
iref vcc iref dc 100u
vband band 0 {vdd_logic*band}
vcode2 code2 0 {vdd_logic*floor(code/4)}
vcode1 code1 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vdd_logic*(code-2*floor(code/2))}

* Device under test, with the detector as the tank's load
xdut rf_in rf_out tank vb_sink vb_det iref band code2 code1 code0 vcc vdl 0 uwb_lna
xdet tank env vb_sink vb_det vcc 0 cal_detector
