Sample-and-hold alone: hold error at env 0.15 V
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/cal_sample_hold.spice

vlogic vdd_logic 0 {vdd_logic}

* detector stand-in at 0.15 V, through the filter resistor into the filter MIM
venv env_source 0 0.15
xrenv env_source env 0 rppd w=1u l=3.8u
xcenv env 0 cap_cmim w=36.5u l=36.5u

* one sample window up to 20 ns, through a standard-cell buffer
* held starts from the operating point with the switch on, so the window
* only has to hold env, and the run stays short.
vsample sample_source 0 pwl(0 {vdd_logic} 20n {vdd_logic} 20.1n 0)
rsample sample_source sample_in 200
xbuf_sample sample sample_in vdd_logic 0 sg13g2_buf_1

* held carries only its own MIM
* The comparator's gate MIM, which shares held's charge while its switches
* are closed, is left out, so a given charge moves held further here.
xdut env held sample vdd_logic 0 cal_sample_hold

.control
save env held sample
tran 0.1n 232n

* pedestal once the switch is off
meas tran env_open find v(env) at=19.9n
meas tran held_closed find v(held) at=21.5n
let pedestal_mv = (held_closed - env_open) * 1000

* droop over the search's longest hold
meas tran held_end find v(held) at=231.5n
let droop_mv = (held_end - held_closed) * 1000
let hold_error_mv = abs(pedestal_mv) + abs(droop_mv)
print pedestal_mv droop_mv hold_error_mv

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
