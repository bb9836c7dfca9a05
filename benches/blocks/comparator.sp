Comparator threshold, decision time and kick
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/cal_comparator.spice
.include ../../netlist/cal_sample_hold.spice

.csparam logic_supply = {vdd_logic}
vlogic vdd_logic 0 {vdd_logic}

* env stand-in: level through the filter resistor into the 2 pF filter MIM
* Three segments of 1.8 us at 0.25, 0.38 and 0.50 V. Each holds its level
* while held samples it, then ramps 8 mV in 1.6 us, 0.1 mV a compare.
venv env_source 0 pwl(0 0.25 60n 0.25 1660n 0.258
+ 1800n 0.258 1800.1n 0.38 1860n 0.38 3460n 0.388
+ 3600n 0.388 3600.1n 0.50 3660n 0.50 5260n 0.508 5400n 0.508)
xrenv env_source env 0 rppd w=1u l=3.8u
xcenv env 0 cap_cmim w=36.5u l=36.5u

* held comes from the sample-and-hold, sampled once a segment. The first
* window starts at 0 so that held reaches env from its operating point.
vsample sample_source 0 pwl(0 {vdd_logic} 58n {vdd_logic} 58.1n 0
+ 1820n 0 1820.1n {vdd_logic} 1858n {vdd_logic} 1858.1n 0
+ 3620n 0 3620.1n {vdd_logic} 3658n {vdd_logic} 3658.1n 0)
rsample sample_source sample_in 200
xbuf_sample sample sample_in vdd_logic 0 sg13g2_buf_1
xsh env held sample vdd_logic 0 cal_sample_hold

* compare every 20 ns, 10 ns high, through a standard-cell buffer
vcompare compare_source 0 pulse(0 {vdd_logic} 5n 100p 100p 9.9n 20n)
rcompare compare_source compare_in 200
xbuf_compare compare compare_in vdd_logic 0 sg13g2_buf_1

xdut env held compare out vdd_logic 0 cal_comparator
xbuf_out out_logic out vdd_logic 0 sg13g2_buf_1

.control
save env held compare out vlogic#branch
tran 0.1n 5400n
let half = logic_supply / 2

* first win of each segment and the input just before its compare
meas tran t_win_low when v(out)=$&half rise=1 td=60n
meas tran t_win_mid when v(out)=$&half rise=1 td=1860n
meas tran t_win_high when v(out)=$&half rise=1 td=3660n
let t_edge_low = 5.05n + floor((t_win_low - 5.05n) / 20n) * 20n
let t_edge_mid = 5.05n + floor((t_win_mid - 5.05n) / 20n) * 20n
let t_edge_high = 5.05n + floor((t_win_high - 5.05n) / 20n) * 20n
let t_read_low = t_edge_low - 0.3n
let t_read_mid = t_edge_mid - 0.3n
let t_read_high = t_edge_high - 0.3n
meas tran env_low find v(env) at=$&t_read_low
meas tran held_low find v(held) at=$&t_read_low
meas tran env_mid find v(env) at=$&t_read_mid
meas tran held_mid find v(held) at=$&t_read_mid
meas tran env_high find v(env) at=$&t_read_high
meas tran held_high find v(held) at=$&t_read_high
let threshold_low_mv = (env_low - held_low) * 1000
let threshold_mv = (env_mid - held_mid) * 1000
let threshold_high_mv = (env_high - held_high) * 1000

* decision time at the first win, the slowest case
let decision_low_ps = (t_win_low - t_edge_low) / 1p
let decision_mid_ps = (t_win_mid - t_edge_mid) / 1p
let decision_high_ps = (t_win_high - t_edge_high) / 1p
let decision_ps = decision_low_ps
if decision_mid_ps gt decision_ps
  let decision_ps = decision_mid_ps
end
if decision_high_ps gt decision_ps
  let decision_ps = decision_high_ps
end

* kick of the first compare after held is sampled at 0.38 V, and what it
* leaves on held
meas tran env_rest find v(env) at=1864.7n
meas tran held_rest find v(held) at=1864.7n
meas tran env_peak max v(env) from=1865n to=1884n
meas tran env_dip min v(env) from=1865n to=1884n
meas tran held_peak max v(held) from=1865n to=1884n
meas tran held_dip min v(held) from=1865n to=1884n
meas tran held_back find v(held) at=1884.7n
let kick_inp_mv = (env_peak - env_rest) * 1000
if (env_rest - env_dip) gt (env_peak - env_rest)
  let kick_inp_mv = (env_dip - env_rest) * 1000
end
let kick_inn_mv = (held_peak - held_rest) * 1000
if (held_rest - held_dip) gt (held_peak - held_rest)
  let kick_inn_mv = (held_dip - held_rest) * 1000
end
let kick_residual_mv = (held_back - held_rest) * 1000

meas tran logic_current avg i(vlogic) from=0 to=5400n
let power_uw = -logic_current * logic_supply / 1u

print threshold_low_mv threshold_mv threshold_high_mv decision_ps
print kick_inp_mv kick_inn_mv kick_residual_mv power_uw
.endc
.end
