Sample-and-hold pedestal, droop, coupling and kick
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/cal_sample_hold.spice
.include ../../netlist/cal_comparator.spice

.csparam logic_supply = {vdd_logic}
vlogic vdd_logic 0 {vdd_logic}

* detector stand-in: the rectifier's level through the filter resistor into
* the 2 pF filter MIM
* Sample A takes 0.50 V, env then sits 150 mV below held for 410 ns, sample
* B takes a 30 mV step to 0.47 V, env then sits 30 mV above held for 410 ns,
* sample C takes 0.25 V, and sample D takes 0.15 V, where the switch's
* channel charge and the gate leakage onto held are largest. held then
* stays at 0.15 V for 400 ns.
venv env_source 0 pwl(0 0.50 64n 0.50 64.1n 0.35 474n 0.35 474.1n 0.47
+ 519n 0.47 519.1n 0.50 930n 0.50 930.1n 0.25 1035n 0.25 1035.1n 0.15)
xrenv env_source env 0 rppd w=1u l=3.8u
xcenv env 0 cap_cmim w=36.5u l=36.5u

* sample windows A 0-60 ns, B 495-515 ns, C 942-1028 ns and D 1042-1078 ns,
* through a standard-cell buffer as in the whole circuit
vsample sample_source 0 pwl(0 {vdd_logic} 60n {vdd_logic} 60.1n 0
+ 495n 0 495.1n {vdd_logic} 515n {vdd_logic} 515.1n 0
+ 942n 0 942.1n {vdd_logic} 1028n {vdd_logic} 1028.1n 0
+ 1042n 0 1042.1n {vdd_logic} 1078n {vdd_logic} 1078.1n 0)
rsample sample_source sample_in 200
xbuf_sample sample sample_in vdd_logic 0 sg13g2_buf_1

* compare every 50 ns from 80 ns, 10 ns high
* No window closes sooner after a compare than in the search (about 20 ns),
* because the comparator's input switches lift env and held by a few
* millivolts as they close, and only env recovers through its filter
* resistor.
vcompare compare_source 0 pulse(0 {vdd_logic} 80n 100p 100p 9.9n 50n)
rcompare compare_source compare_in 200
xbuf_compare compare compare_in vdd_logic 0 sg13g2_buf_1

xdut env held sample vdd_logic 0 cal_sample_hold
xcmp env held compare out vdd_logic 0 cal_comparator

* comparator output load: the logic's input buffer
xbuf_out out_logic out vdd_logic 0 sg13g2_buf_1

.control
save env held sample compare out
tran 0.1n 1480n

* sampled error after each window
meas tran env_a find v(env) at=59.9n
meas tran held_a find v(held) at=62n
meas tran env_b find v(env) at=514.9n
meas tran held_b_open find v(held) at=514.9n
meas tran held_b find v(held) at=517n
meas tran env_c find v(env) at=1027.9n
meas tran held_c find v(held) at=1029.5n
meas tran env_d find v(env) at=1077.9n
meas tran held_d find v(held) at=1079.5n
let pedestal_high_mv = (held_a - env_a) * 1000
let pedestal_mid_mv = (held_b - env_b) * 1000
let pedestal_low_mv = (held_c - env_c) * 1000
let pedestal_floor_mv = (held_d - env_d) * 1000
let track_error_mv = (held_b_open - env_b) * 1000

* coupling of env onto held through the comparator's common source
* held follows env by a fixed fraction while env sits away from it, and
* returns when env comes back. It is read once each env step has settled,
* before the next compare, and kept apart from the droop that follows.
meas tran env_a_step find v(env) at=128n
meas tran held_a_step find v(held) at=128n
meas tran env_b_step find v(env) at=578n
meas tran held_b_step find v(held) at=578n
let coupling_down_pct = (held_a_step - held_a) / (env_a_step - env_a) * 100
let coupling_up_pct = (held_b_step - held_b) / (env_b_step - env_b) * 100

* droop over 344 ns with env 150 mV below held, over 349 ns with env 30 mV
* above it, and over 400 ns with env at held's level at 0.15 V
meas tran held_a_end find v(held) at=472n
meas tran held_b_end find v(held) at=927n
meas tran held_d_end find v(held) at=1479.5n
let droop_down_mv = (held_a_end - held_a_step) * 1000
let droop_up_mv = (held_b_end - held_b_step) * 1000
let droop_floor_mv = (held_d_end - held_d) * 1000

* worst pedestal plus droop
let droop_worst = abs(droop_down_mv)
if abs(droop_up_mv) gt droop_worst
  let droop_worst = abs(droop_up_mv)
end
if abs(droop_floor_mv) gt droop_worst
  let droop_worst = abs(droop_floor_mv)
end
let pedestal_droop_mv = abs(pedestal_high_mv) + abs(droop_down_mv)
if abs(pedestal_mid_mv) + abs(droop_up_mv) gt pedestal_droop_mv
  let pedestal_droop_mv = abs(pedestal_mid_mv) + abs(droop_up_mv)
end
if abs(pedestal_low_mv) + droop_worst gt pedestal_droop_mv
  let pedestal_droop_mv = abs(pedestal_low_mv) + droop_worst
end
if abs(pedestal_floor_mv) + abs(droop_floor_mv) gt pedestal_droop_mv
  let pedestal_droop_mv = abs(pedestal_floor_mv) + abs(droop_floor_mv)
end

* pedestal plus droop over the search's longest hold
* The longest hold is from code 4's sample to the last compare without a
* win, seven codes of three cycles (210 ns), so each droop is scaled to it.
let hold_a = abs(pedestal_high_mv) + abs(droop_down_mv) * 210 / 344
let hold_b = abs(pedestal_mid_mv) + abs(droop_up_mv) * 210 / 349
let hold_c = abs(pedestal_low_mv) + abs(droop_floor_mv) * 210 / 400
let hold_d = abs(pedestal_floor_mv) + abs(droop_floor_mv) * 210 / 400
let hold_error_mv = hold_a
if hold_b gt hold_error_mv
  let hold_error_mv = hold_b
end
if hold_c gt hold_error_mv
  let hold_error_mv = hold_c
end
if hold_d gt hold_error_mv
  let hold_error_mv = hold_d
end

* kick of one compare on each input, and what it leaves on held
meas tran held_before find v(held) at=129n
meas tran env_before find v(env) at=129n
meas tran held_peak max v(held) from=130n to=141n
meas tran held_dip min v(held) from=130n to=141n
meas tran env_peak max v(env) from=130n to=141n
meas tran env_dip min v(env) from=130n to=141n
meas tran held_after find v(held) at=178n
let kick_held_mv = (held_peak - held_before) * 1000
if (held_before - held_dip) gt (held_peak - held_before)
  let kick_held_mv = (held_dip - held_before) * 1000
end
let kick_env_mv = (env_peak - env_before) * 1000
if (env_before - env_dip) gt (env_peak - env_before)
  let kick_env_mv = (env_dip - env_before) * 1000
end
let kick_residual_mv = (held_after - held_before) * 1000

print pedestal_high_mv pedestal_mid_mv pedestal_low_mv pedestal_floor_mv track_error_mv
print droop_down_mv droop_up_mv droop_floor_mv pedestal_droop_mv hold_error_mv
print coupling_down_pct coupling_up_pct
print kick_held_mv kick_env_mv kick_residual_mv

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
