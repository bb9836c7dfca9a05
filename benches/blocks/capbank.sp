Capacitor bank testbench
.include ../../netlist/coil.spice
.include ../../netlist/lna_capbank.spice

.param band_level=1 code=0
.param bit2={floor(code/4)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* Supplies
vcc vcc 0 {vdd}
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

* Bank alone, driven at the tank port
vtank tank 0 dc {vdd} ac 1
xbank tank band code2 code1 code0 vdd_logic 0 lna_capbank

* Bank with the 0.5 nH tank coil, fed by a current
* The 86 fF MIM stands in for Q2, the buffer, the detector tap, R_Q and the tank wiring.
xbank2 tank2 band code2 code1 code0 vdd_logic 0 lna_capbank
xcoil tank2 vcc coil l=0.5n
xrest tank2 0 cap_cmim w=7.5u l=7.5u
itank 0 tank2 dc 0 ac 1

* The same tank loaded by a 125 ohm rppd standing in for R_Q, for the spread at the tone
xbank3 tank3 band code2 code1 code0 vdd_logic 0 lna_capbank
xcoil3 tank3 vcc coil l=0.5n
xrest3 tank3 0 cap_cmim w=7.5u l=7.5u
xrq tank3 vcc 0 rppd w=4u l=1.8u
itank3 0 tank3 dc 0 ac 1

.control
save vtank#branch tank2 tank3
let l_coil = 0.5e-9
let c_at = vector(16)
let c_other = vector(16)
let g_at = vector(16)
let g_other = vector(16)
let z_tone = vector(16)

foreach band_value 1 0
  foreach code_value 0 1 2 3 4 5 6 7
    alterparam band_level = $band_value
    alterparam code = $code_value
    reset
    if $band_value = 1
      set band_name = high
      let index = $code_value
    else
      set band_name = low
      let index = $code_value + 8
    end

    * Read the bank admittance at both band centres
    ac lin 1 4.4e9 4.4e9
    let y = -vtank#branch
    let c_ff = imag(y)/(2*pi*4.4e9)*1e15
    let q = imag(y)/real(y)
    let z = mag(v(tank3))
    if $band_value = 0
      let c_at[index] = c_ff
      let g_at[index] = real(y)
      let z_tone[index] = z
      echo "c_low_code{$code_value}_ff = $&c_ff"
      echo "q_low_code{$code_value} = $&q"
    else
      let c_other[index] = c_ff
      let g_other[index] = real(y)
    end
    ac lin 1 8.2e9 8.2e9
    let y = -vtank#branch
    let c_ff = imag(y)/(2*pi*8.2e9)*1e15
    let q = imag(y)/real(y)
    let z = mag(v(tank3))
    if $band_value = 1
      let c_at[index] = c_ff
      let g_at[index] = real(y)
      let z_tone[index] = z
      echo "c_high_code{$code_value}_ff = $&c_ff"
      echo "q_high_code{$code_value} = $&q"
    else
      let c_other[index] = c_ff
      let g_other[index] = real(y)
    end

    * Interpolate the resonance with the coil and the parallel loss there
    ac lin 1101 3e9 14e9
    let phase = vp(tank2)
    let above = phase gt 0
    let n = mean(above)*length(above)
    let fraction = phase[n-1]/(phase[n-1]-phase[n])
    let f0_ghz = (frequency[n-1] + fraction*(frequency[n]-frequency[n-1]))/1e9
    let rp_ohm = vm(tank2)[n-1] + fraction*(vm(tank2)[n]-vm(tank2)[n-1])
    let q_tank = rp_ohm/(2*pi*f0_ghz*1e9*l_coil)
    let rt_ohm = vm(tank3)[n-1] + fraction*(vm(tank3)[n]-vm(tank3)[n-1])
    let z_db = 20*log10(z_tone[index])
    echo "f0_{$band_name}_code{$code_value}_ghz = $&f0_ghz"
    echo "rp_{$band_name}_code{$code_value}_ohm = $&rp_ohm"
    echo "q_tank_{$band_name}_code{$code_value} = $&q_tank"
    echo "rt_{$band_name}_code{$code_value}_ohm = $&rt_ohm"
    echo "z_tone_{$band_name}_code{$code_value}_db = $&z_db"
  end
end

* Report bit weights, band branch and off capacitance
let net_bit0_high_ff = c_at[1] - c_at[0]
let net_bit1_high_ff = c_at[2] - c_at[0]
let net_bit2_high_ff = c_at[4] - c_at[0]
let net_bit0_low_ff = c_at[9] - c_at[8]
let net_bit1_low_ff = c_at[10] - c_at[8]
let net_bit2_low_ff = c_at[12] - c_at[8]
let net_band_ff = c_at[8] - c_other[0]
let c_off_ff = c_at[0]
let range_high_ff = c_at[7] - c_at[0]
let range_low_ff = c_at[15] - c_at[8]
print net_bit0_high_ff net_bit1_high_ff net_bit2_high_ff
print net_bit0_low_ff net_bit1_low_ff net_bit2_low_ff
print net_band_ff c_off_ff range_high_ff range_low_ff

* Report the Q of each switched branch, on minus off, at its band centre
let w_high = 2*pi*8.2e9*1e-15
let w_low = 2*pi*4.4e9*1e-15
let q_bit0_high = w_high*net_bit0_high_ff/(g_at[1] - g_at[0])
let q_bit1_high = w_high*net_bit1_high_ff/(g_at[2] - g_at[0])
let q_bit2_high = w_high*net_bit2_high_ff/(g_at[4] - g_at[0])
let q_band_low = w_low*net_band_ff/(g_at[8] - g_other[0])
print q_bit0_high q_bit1_high q_bit2_high q_band_low

* Report the spread of the loaded tank at the tone
let z_high = z_tone[0,7]
let z_low = z_tone[8,15]
let spread_high_db = 20*log10(vecmax(z_high)/vecmin(z_high))
let spread_low_db = 20*log10(vecmax(z_low)/vecmin(z_low))
print spread_high_db spread_low_db

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
