Capacitor bank LSB testbench
.include ../../netlist/lna_capbank.spice

.param band_level=1 code=0
.param bit2={floor(code/4)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* Supplies
vlogic vdd_logic 0 {vdd_logic}

* Control lines through a standard-cell output resistance
vband band_src 0 {band_level*vdd_logic}
vcode2 code2_src 0 {bit2*vdd_logic}
vcode1 code1_src 0 {bit1*vdd_logic}
vcode0 code0_src 0 {bit0*vdd_logic}
rband band_src band 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

* Bank alone, its tank port held at the RF supply
vtank tank 0 dc {vdd} ac 1
xbank tank band code2 code1 code0 vdd_logic 0 lna_capbank

.control
save vtank#branch xbank.df00 xbank.gf00
let c_ff = vector(4)
let bias_v = vector(4)

* Read the bank at codes 0 and 1 in the high band at 8.2 GHz, with the bias of bit 0
alterparam band_level = 1
foreach code_value 0 1
  alterparam code = $code_value
  reset
  ac lin 1 8.2e9 8.2e9
  let c_ff[$code_value] = imag(-vtank#branch)/(2*pi*8.2e9)*1e15
  op
  let bias_v[2*$code_value] = v(xbank.df00)
  let bias_v[2*$code_value+1] = v(xbank.gf00)
end

* Read the tank capacitance at code 4 in both bands
alterparam code = 4
reset
ac lin 1 8.2e9 8.2e9
let c_ff[2] = imag(-vtank#branch)/(2*pi*8.2e9)*1e15
alterparam band_level = 0
reset
ac lin 1 4.4e9 4.4e9
let c_ff[3] = imag(-vtank#branch)/(2*pi*4.4e9)*1e15

* Report the step, the code 4 loads and the bias of bit 0 off and on
let c_high_code0_ff = c_ff[0]
let c_high_code1_ff = c_ff[1]
let lsb_high_ff = c_ff[1] - c_ff[0]
let c_high_code4_ff = c_ff[2]
let c_low_code4_ff = c_ff[3]
let drain_off_v = bias_v[0]
let gate_off_v = bias_v[1]
let drain_on_v = bias_v[2]
let gate_on_v = bias_v[3]
print c_high_code0_ff c_high_code1_ff lsb_high_ff
print c_high_code4_ff c_low_code4_ff
print drain_off_v gate_off_v drain_on_v gate_on_v
.endc
.end
