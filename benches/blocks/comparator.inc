.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/cal_comparator.spice
.include ../../netlist/cal_sample_hold.spice

.csparam logic_supply = {vdd_logic}
.csparam level_count = {level_count}
vlogic vdd_logic 0 {vdd_logic}

* env stand-in: level through the filter resistor into the 2 pF filter MIM
* Four segments of 1.1 us at 0.15, 0.25, 0.38 and 0.50 V. Each holds its
* level while held samples it, then ramps 10 mV in 1 us, 0.2 mV a compare.
* The deck's level_count sets how many of them the run covers, from 0.15 V up.
venv env_source 0 pwl(0 0.15 80n 0.15 1080n 0.16
+ 1100n 0.16 1100.1n 0.25 1180n 0.25 2180n 0.26
+ 2200n 0.26 2200.1n 0.38 2280n 0.38 3280n 0.39
+ 3300n 0.39 3300.1n 0.50 3380n 0.50 4380n 0.51 4420n 0.51)
xrenv env_source env 0 rppd w=1u l=3.8u
xcenv env 0 cap_cmim w=36.5u l=36.5u

* held comes from the sample-and-hold, sampled once a segment
* As in the search, no compare falls inside a sample window, and the first
* compare comes 25 ns after it. The first window starts at 0 so that held
* reaches env from its operating point.
vsample sample_source 0 pwl(0 {vdd_logic} 60n {vdd_logic} 60.1n 0
+ 1120n 0 1120.1n {vdd_logic} 1160n {vdd_logic} 1160.1n 0
+ 2220n 0 2220.1n {vdd_logic} 2260n {vdd_logic} 2260.1n 0
+ 3320n 0 3320.1n {vdd_logic} 3360n {vdd_logic} 3360.1n 0)
rsample sample_source sample_in 200
xbuf_sample sample sample_in vdd_logic 0 sg13g2_buf_1
xsh env held sample vdd_logic 0 cal_sample_hold

* compare every 20 ns, 10 ns high, gated off for the first 80 ns of each
* segment, through a standard-cell AND
vclock clock_source 0 pulse(0 {vdd_logic} 5n 100p 100p 9.9n 20n)
venable enable_source 0 pwl(0 0 80n 0 80.1n {vdd_logic}
+ 1100n {vdd_logic} 1100.1n 0 1180n 0 1180.1n {vdd_logic}
+ 2200n {vdd_logic} 2200.1n 0 2280n 0 2280.1n {vdd_logic}
+ 3300n {vdd_logic} 3300.1n 0 3380n 0 3380.1n {vdd_logic})
rclock clock_source clock_in 200
renable enable_source enable_in 200
xand_compare compare clock_in enable_in vdd_logic 0 sg13g2_and2_1

xdut env held compare out vdd_logic 0 cal_comparator
xbuf_out out_logic out vdd_logic 0 sg13g2_buf_1

.control
save env held compare out vlogic#branch
let run_end = level_count * 1100n + 20n
tran 0.1n $&run_end
let half = logic_supply / 2
let period = 20n
let compares = 51
* ngspice cannot index a vector of length one, so one level keeps two slots
let slots = level_count + (level_count eq 1)
let levels = vector(slots)
let segment_start = levels * 1100n
let wins = levels * 0
let threshold = levels * 0
let decision = levels * 0

* count the winning compares of each ramp
* Each result holds on out from the end of its compare to the end of the
* next one, so the integral over 51 periods counts the wins. The ramp only
* rises, so the wins are the last ones and the first of them marks the
* threshold.
let level = 0
while level lt level_count
  let first_edge = segment_start[level] + 85n
  let count_from = first_edge + 9.9n
  let count_to = count_from + compares * period
  meas tran high_time integ v(out) from=$&count_from to=$&count_to
  let win_count = floor(high_time / (logic_supply * period) + 0.5)
  let wins[level] = win_count
  let first_win = compares - win_count
  if first_win gt compares - 1
    let first_win = compares - 1
  end
  let t_read = first_edge + first_win * period + 0.05n - 0.3n
  meas tran env_read find v(env) at=$&t_read
  meas tran held_read find v(held) at=$&t_read
  let threshold[level] = (env_read - held_read) * 1000
  if win_count eq 0
    let threshold[level] = threshold[level] + 0.2
  end

  * decision time of the first win, measured only where the compare before it lost
  if (win_count gt 0) and (win_count lt compares)
    let t_from = t_read - 0.7n
    meas tran t_win when v(out)=$&half rise=1 td=$&t_from
    let decision[level] = (t_win - t_read - 0.3n) / 1p
  end
  let level = level + 1
end
.endc
