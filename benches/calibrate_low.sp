Calibration, low band
.include ../netlist/coil.spice
.include ../netlist/lna_cascode.spice
.include ../netlist/lna_capbank.spice
.include ../netlist/lna_buffer.spice
.include ../netlist/lna_bias.spice
.include ../netlist/cal_detector.spice
.include ../netlist/cal_sample_hold.spice
.include ../netlist/cal_comparator.spice
.include ../netlist/peak_search_io.spice
.include ../netlist/uwb_lna.spice
.include ../netlist/swallow_tune.spice

.param tone_freq=4.4g band_level=0
.control
set max_step = 10p
set stop_after = 25n
set cal_reltol = 2e-3
.endc
.include calibrate.inc
.end
