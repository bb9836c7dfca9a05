Comparator designed threshold at env 0.15 V, ideal inputs
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/cal_comparator.spice

.csparam logic_supply = {vdd_logic}
vlogic vdd_logic 0 {vdd_logic}

* inputs at 0.15 V, inp ramping 10 mV over 50 compares from the first one
vinn inn 0 0.15
vinp inp 0 pwl(0 0.15 25n 0.15 1025n 0.16)

* compare every 20 ns, 10 ns high, through a standard-cell buffer
vclock clock_source 0 pulse(0 {vdd_logic} 25n 100p 100p 9.9n 20n)
rclock clock_source clock_in 200
xbuf_compare compare clock_in vdd_logic 0 sg13g2_buf_1

xdut inp inn compare out vdd_logic 0 cal_comparator

.control
save inp inn compare out
tran 0.1n 1040n
let period = 20n
let first_edge = 25n
let compares = 50

* count the winning compares
* Each result holds on out from the end of its compare to the end of the
* next one. The ramp only rises, so the wins are the last ones and the first
* of them marks the threshold.
let count_from = first_edge + 9.9n
let count_to = count_from + compares * period
meas tran high_time integ v(out) from=$&count_from to=$&count_to
let wins = floor(high_time / (logic_supply * period) + 0.5)
let first_win = compares - wins
if first_win gt compares - 1
  let first_win = compares - 1
end

* read the input difference as the first winning compare starts
let t_read = first_edge + first_win * period + 0.05n
meas tran inp_read find v(inp) at=$&t_read
meas tran inn_read find v(inn) at=$&t_read
let threshold_mv = (inp_read - inn_read) * 1000
if wins eq 0
  let threshold_mv = threshold_mv + 0.2
end
print wins threshold_mv

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
