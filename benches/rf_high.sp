RF path, high band: S-parameters and noise over the codes near the best
.include ../netlist/coil.spice
.include ../netlist/lna_cascode.spice
.include ../netlist/lna_buffer.spice
.include ../netlist/lna_bias.spice
.include ../netlist/lna_capbank.spice
.include ../netlist/cal_detector.spice
.include ../netlist/uwb_lna.spice

.param band=1 code=0
.control
set band_name = high
set tone = 8.2e9
set noise_points = 45
set noise_start = 6e9
set noise_stop = 10.4e9
.endc
.include rf.inc
.end
