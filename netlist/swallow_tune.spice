* swallow-tune IP top
.subckt swallow_tune rf_in rf_out iref band clk rst_n tone_ready busy vcc vdd_logic gnd

* RF path with its bias
xlna rf_in rf_out tank vb_sink vb_det iref band_on code2 code1 code0 vcc vdd_logic gnd uwb_lna

* Calibration chain
* The comparator sees env against the held level, so cmp goes high only when
* the code just applied beats the best so far by the designed threshold.
xdet tank env vb_sink vb_det vcc gnd cal_detector
xhold env held sample vdd_logic gnd cal_sample_hold
xcmp env held compare cmp vdd_logic gnd cal_comparator

* Peak search with its standard-cell buffers
xlogic clk rst_n band tone_ready cmp code2 code1 code0 band_on sample compare busy vdd_logic gnd peak_search_io

* Estimated wire loads
* The logic lines run from the search to the bank and the comparator across
* the core, about 150 um each.
cw_code2 code2 gnd 15f
cw_code1 code1 gnd 15f
cw_code0 code0 gnd 15f
cw_band band_on gnd 15f
cw_sample sample gnd 10f
cw_compare compare gnd 10f
cw_env env gnd 5f
cw_held held gnd 5f
.ends swallow_tune
