* Peak search logic with its pin buffers
* The search runs in Icarus through d_cosim. Build $ROOT/build/peak_search.vvp
* first (make all). Every pin passes a kit standard cell, so the analog side
* sees real gate loads and real edges, and the bridges see clean rails.
.subckt peak_search_io clk rst_n band tone_ready cmp code2 code1 code0 band_on
+ sample compare busy vdd_logic gnd

* input buffers
xbuf_clk clk_in clk vdd_logic gnd sg13g2_buf_1
xbuf_rst rst_n_in rst_n vdd_logic gnd sg13g2_buf_1
xbuf_band band_in band vdd_logic gnd sg13g2_buf_1
xbuf_tone tone_in tone_ready vdd_logic gnd sg13g2_buf_1
xbuf_cmp cmp_in cmp vdd_logic gnd sg13g2_buf_1

* analog to digital at mid-supply
* The two thresholds are equal on purpose: a band between them would pass X
* into Icarus, and a 0-X-1 clock edge clocks the flip-flops twice. The buffer
* ahead already gives the real edge, so the bridge adds only 1 ps.
ain [clk_in rst_n_in band_in tone_in cmp_in]
+ [d_clk d_rst_n d_band d_tone d_cmp] peak_search_in
.model peak_search_in adc_bridge in_low={vdd_logic/2} in_high={vdd_logic/2}
+ rise_delay=1p fall_delay=1p

* search logic
* delay stands for a kit flip-flop's clock-to-output time at typical.
alogic [d_clk d_rst_n d_band d_tone d_cmp]
+ [d_code2 d_code1 d_code0 d_band_on d_sample d_compare d_busy] peak_search_logic
.model peak_search_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/peak_search.vvp"] delay=200p

* digital to analog
* The 50 ps ramps stand for a flip-flop's own output edge. The buffers
* after them set the edges that the analog blocks see.
aout [d_code2 d_code1 d_code0 d_band_on d_sample d_compare d_busy]
+ [code2_out code1_out code0_out band_on_out sample_out compare_out busy_out]
+ peak_search_out
.model peak_search_out dac_bridge out_low=0 out_high={vdd_logic}
+ out_undef={vdd_logic/2} t_rise=50p t_fall=50p

* output buffers
xbuf_code2 code2 code2_out vdd_logic gnd sg13g2_buf_1
xbuf_code1 code1 code1_out vdd_logic gnd sg13g2_buf_1
xbuf_code0 code0 code0_out vdd_logic gnd sg13g2_buf_1
xbuf_band_on band_on band_on_out vdd_logic gnd sg13g2_buf_1
xbuf_sample sample sample_out vdd_logic gnd sg13g2_buf_1
xbuf_compare compare compare_out vdd_logic gnd sg13g2_buf_1
xbuf_busy busy busy_out vdd_logic gnd sg13g2_buf_1

* estimated wire loads
c_clk clk_in gnd 2f
c_code2 code2_out gnd 2f
c_code1 code1_out gnd 2f
c_code0 code0_out gnd 2f
c_band_on band_on_out gnd 2f
c_sample sample_out gnd 2f
c_compare compare_out gnd 2f
c_busy busy_out gnd 2f
.ends peak_search_io
