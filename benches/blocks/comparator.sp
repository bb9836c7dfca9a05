Comparator threshold, win at each env level, decision time and kick
.param level_count=4
.include comparator.inc

.control
let win_015 = wins[0] gt 0
let win_025 = wins[1] gt 0
let win_038 = wins[2] gt 0
let win_050 = wins[3] gt 0
let levels_without_win = 4 - win_015 - win_025 - win_038 - win_050
let threshold_015_mv = threshold[0]
let threshold_025_mv = threshold[1]
let threshold_038_mv = threshold[2]
let threshold_050_mv = threshold[3]
let threshold_mv = threshold[2]
let threshold_min_mv = vecmin(threshold)
let threshold_max_mv = vecmax(threshold)
let decision_ps = vecmax(decision)

* kick of the first compare after held is sampled at 0.38 V, and what it
* leaves on held
meas tran env_rest find v(env) at=2284.7n
meas tran held_rest find v(held) at=2284.7n
meas tran env_peak max v(env) from=2285n to=2304n
meas tran env_dip min v(env) from=2285n to=2304n
meas tran held_peak max v(held) from=2285n to=2304n
meas tran held_dip min v(held) from=2285n to=2304n
meas tran held_back find v(held) at=2304.7n
let kick_inp_mv = (env_peak - env_rest) * 1000
if (env_rest - env_dip) gt (env_peak - env_rest)
  let kick_inp_mv = (env_dip - env_rest) * 1000
end
let kick_inn_mv = (held_peak - held_rest) * 1000
if (held_rest - held_dip) gt (held_peak - held_rest)
  let kick_inn_mv = (held_dip - held_rest) * 1000
end
let kick_residual_mv = (held_back - held_rest) * 1000

meas tran logic_current avg i(vlogic) from=0 to=4420n
let power_uw = -logic_current * logic_supply / 1u

print win_015 win_025 win_038 win_050 levels_without_win
print threshold_015_mv threshold_025_mv threshold_038_mv threshold_050_mv
print threshold_mv threshold_min_mv threshold_max_mv decision_ps
print kick_inp_mv kick_inn_mv kick_residual_mv power_uw

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
