RF path, low band: S-parameters and noise over the codes near the best
.include ../netlist/coil.spice
.include ../netlist/lna_cascode.spice
.include ../netlist/lna_buffer.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_capbank.spice
.include ../netlist/cal_detector.spice
.include ../netlist/uwb_lna.spice

.param band=0 code=0
.control
set band_name = low
set tone = 4.4e9
set noise_points = 48
set noise_start = 3.25e9
set noise_stop = 5.6e9
.endc
.include rf.inc
.end
