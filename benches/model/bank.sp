Model parameters: capacitor bank alone at both band centres
.include ../../netlist/lna_capbank.spice

.param band_level=1 code=0

* Supplies
vlogic vdd_logic 0 {vdd_logic}

* Control lines through a standard-cell output resistance
vband band_src 0 {band_level*vdd_logic}
vcode2 code2_src 0 {vdd_logic*floor(code/4)}
vcode1 code1_src 0 {vdd_logic*(floor(code/2)-2*floor(code/4))}
vcode0 code0_src 0 {vdd_logic*(code-2*floor(code/2))}
rband band_src band 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k

* Bank driven at the tank port, held at vcc as in the tank
vtank tank 0 dc {vdd} ac 1
xbank tank band code2 code1 code0 vdd_logic 0 lna_capbank

.control
save vtank#branch

* Read the bank admittance with one branch on at a time
foreach band_value 1 0
  foreach code_value 0 1 2 4
    alterparam band_level = $band_value
    alterparam code = $code_value
    reset
    foreach centre 4.4e9 8.2e9
      if $centre = 4.4e9
        set side = low
      else
        set side = high
      end
      ac lin 1 $centre $centre
      let y = -vtank#branch
      let g = real(y)
      let c = imag(y)/(2*pi*$centre)
      echo "bank_band{$band_value}_code{$code_value}_g_{$side} = $&g"
      echo "bank_band{$band_value}_code{$code_value}_c_{$side} = $&c"
    end
  end
end
.endc
.end
