Peak search in d_cosim with its pin buffers
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/peak_search_io.spice
.include ../../netlist/cal_sample_hold.spice
.include ../../netlist/cal_comparator.spice

* supply
vlogic vdd_logic 0 {vdd_logic}

* clock, 100 MHz with 100 ps edges from 200 ohm
vclk clk_source 0 pulse(0 {vdd_logic} 5n 100p 100p 4.9n 10n)
rclk clk_source clk 200

* reset released after three clock edges
vrst rst_source 0 pwl(0 0 30n 0 30.1n {vdd_logic})
rrst rst_source rst_n 1k

* band changes after the first search
vband band_source 0 pwl(0 0 470n 0 470.1n {vdd_logic})
rband band_source band 1k

* tone arrives late, after busy has risen, and stays high across the band
* change, as from a system that never drops it. The second search must wait
* at code 4 until tone_ready has been low and high again.
vtone tone_source 0 pwl(0 0 100n 0 100.1n {vdd_logic} 620n {vdd_logic} 620.1n 0
+ 660n 0 660.1n {vdd_logic})
rtone tone_source tone_ready 1k

* comparator stand-in
* Codes 5 and 6 win in the first search and every code wins in the second.
* Each level changes 2 ns after compare rises, as the SR latch does, and
* holds until the next compare.
vcmp cmp_source 0 pwl(0 0 197n 0 197.1n {vdd_logic} 297n {vdd_logic} 297.1n 0
+ 577n 0 577.1n {vdd_logic})
rcmp cmp_source cmp 1k

.csparam logic_supply = {vdd_logic}

xdut clk rst_n band tone_ready cmp code2 code1 code0 band_on sample compare busy
+ vdd_logic 0 peak_search_io

* next stages: an inverter for each code and band line, as in the
* capacitor bank, and the real sample-and-hold and comparator
xload_code2 code2_load code2 vdd_logic 0 sg13g2_inv_1
xload_code1 code1_load code1 vdd_logic 0 sg13g2_inv_1
xload_code0 code0_load code0 vdd_logic 0 sg13g2_inv_1
xload_band band_load band_on vdd_logic 0 sg13g2_inv_1
xload_busy busy_load busy vdd_logic 0 sg13g2_inv_1
venv env_source 0 0.32
xrenv env_source env 0 rppd w=1u l=3.8u
xsh env held sample vdd_logic 0 cal_sample_hold
xcmp env held compare cmp_unused vdd_logic 0 cal_comparator

.control
save clk tone_ready band_on busy sample compare code2 code1 code0 vlogic#branch
tran 1n 1160n
rusage time tranpoints traniter

* decode both searches
let threshold = logic_supply / 2
let edge_low = 0.2 * logic_supply
let edge_high = 0.8 * logic_supply
meas tran c2_first find v(code2) at=460n
meas tran c1_first find v(code1) at=460n
meas tran c0_first find v(code0) at=460n
meas tran c2_second find v(code2) at=1150n
meas tran c1_second find v(code1) at=1150n
meas tran c0_second find v(code0) at=1150n
let code_final = 4 * (c2_first gt threshold) + 2 * (c1_first gt threshold) + (c0_first gt threshold)
let code_final_all_win = 4 * (c2_second gt threshold) + 2 * (c1_second gt threshold) + (c0_second gt threshold)

* the second search waits with tone_ready still high from the first band
meas tran c2_wait find v(code2) at=655n
meas tran c1_wait find v(code1) at=655n
meas tran c0_wait find v(code0) at=655n
meas tran busy_wait find v(busy) at=655n
let code_waiting = 4 * (c2_wait gt threshold) + 2 * (c1_wait gt threshold) + (c0_wait gt threshold)
let busy_waiting = busy_wait / logic_supply
meas tran compare_wait_area integ v(compare) from=470n to=660n
let compares_before_retune = floor(compare_wait_area / (logic_supply * 10n) + 0.5)

* time the searches from the end of code 4's sample window, which closes
* five cycles after the search sees tone_ready
meas tran busy_fall_first when v(busy)=$&threshold fall=1
meas tran sample_first when v(sample)=$&threshold fall=1
meas tran busy_rise_second when v(busy)=$&threshold rise=2
meas tran busy_fall_second when v(busy)=$&threshold fall=2
meas tran sample_second when v(sample)=$&threshold fall=4
let search_cycles = (busy_fall_first - sample_first) / 10n + 5
let search_cycles_all_win = (busy_fall_second - sample_second) / 10n + 5
let busy_cycles = (busy_fall_second - busy_rise_second) / 10n
let tone_to_done_cycles = (busy_fall_first - 100n) / 10n

* count compares and winning samples by their area
meas tran compare_area integ v(compare) from=0 to=1160n
meas tran win_sample_area integ v(sample) from=$&sample_first to=$&busy_rise_second
meas tran win_sample_area_second integ v(sample) from=$&sample_second to=1160n
let compares = compare_area / (logic_supply * 10n)
let win_samples = (win_sample_area + win_sample_area_second) / (logic_supply * 20n)
meas tran band_on_final find v(band_on) at=1150n
let band_on_level = band_on_final / logic_supply

* buffered output edge
meas tran busy_edge_ps trig v(busy) val=$&edge_low fall=1 targ v(busy) val=$&edge_high fall=1
let busy_fall_ps = -busy_edge_ps / 1p
meas tran logic_current avg i(vlogic) from=0 to=1160n
let vdd_logic_power_uw = -logic_current * logic_supply / 1u

print code_final code_final_all_win search_cycles search_cycles_all_win
print busy_cycles tone_to_done_cycles compares win_samples band_on_level
print code_waiting busy_waiting compares_before_retune
print busy_fall_ps vdd_logic_power_uw

* CPU time of the run
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
