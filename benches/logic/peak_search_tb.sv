// Peak search testbench on the gain model
`timescale 1ns / 1ps

module peak_search_tb;

  // -30 dBm from 50 ohm, as the incident wave's peak
  localparam real INCIDENT_V = 0.01;

  // Buffer gains with which the detector law below was fitted. The fit fixes
  // DETECTOR_GAIN over the buffer gain, so env does not depend on these values,
  // and the tank amplitude is a scaled figure rather than the model's own
  // (whose buffer gain is about 0.85 at tt).
  localparam real BUFFER_HIGH = 0.62;
  localparam real BUFFER_LOW = 0.66;

  localparam real ENV_IDLE = 0.1185;
  localparam real DETECTOR_GAIN = 2.42;
  localparam real DETECTOR_TAU_NS = 2.7;
  localparam real PEDESTAL_V = -0.1e-3;
  localparam real DECISION_NS = 7.4;

  // Allowance for env not settled at the compare, on top of the threshold
  localparam real SETTLE_ALLOWANCE_V = 1e-3;

  localparam int SEARCH_CYCLES = 41;
  localparam int SYNC_CYCLES = 3;
  localparam real HANG_NS = 3000.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic band = 1'b1;
  logic tone_ready = 1'b0;
  logic [2:0] code;
  logic band_on, sample, compare, busy, cmp;

  logic tone_on = 1'b0;
  real tone_ghz = 8.2;
  real c_error_band = 0.0;
  real c_error_bit0 = 0.0;
  real c_error_bit1 = 0.0;
  real c_error_bit2 = 0.0;
  real offset_v = 0.0;

  real gain_db, tank_v, env, held, threshold_v;
  real threshold_015, threshold_050;

  logic probe_band = 1'b1;
  logic [2:0] probe_code = 3'd0;
  real probe_ghz = 8.2;
  real probe_gain_db;

  string corner_name = `CORNER;
  string case_name = "";
  string failed_cases = "";
  bit case_failed;
  int failures = 0;
  int checks = 0;
  int compares = 0;
  realtime busy_fall_time = 0;
  realtime tone_ready_time = 0;

  // 100 MHz clock
  always #5 clk = !clk;

  peak_search dut (
      .clk(clk),
      .rst_n(rst_n),
      .band(band),
      .tone_ready(tone_ready),
      .cmp(cmp),
      .code(code),
      .band_on(band_on),
      .sample(sample),
      .compare(compare),
      .busy(busy)
  );

  // Tank on the search's own outputs
  uwb_lna_model #(
`include `LNA_PARAMS
  ) lna (
      .band(band_on),
      .code(code),
      .freq_ghz(tone_ghz),
      .c_error_band(c_error_band),
      .c_error_bit0(c_error_bit0),
      .c_error_bit1(c_error_bit1),
      .c_error_bit2(c_error_bit2),
      .gain_db(gain_db)
  );

  // Second copy for the best code at the tone
  uwb_lna_model #(
`include `LNA_PARAMS
  ) probe (
      .band(probe_band),
      .code(probe_code),
      .freq_ghz(probe_ghz),
      .c_error_band(c_error_band),
      .c_error_bit0(c_error_bit0),
      .c_error_bit1(c_error_bit1),
      .c_error_bit2(c_error_bit2),
      .gain_db(probe_gain_db)
  );

  // No swing while the bank's drive is unknown, before the first reset
  always @(tone_on or band_on or code or gain_db) tank_v = (tone_on && (^{band_on, code}) !== 1'bx) ? tank_amplitude(gain_db, band_on) : 0.0;

  cal_detector_model #(
      .env_idle(ENV_IDLE),
      .detector_gain(DETECTOR_GAIN),
      .tau_ns(DETECTOR_TAU_NS)
  ) detector (
      .tank_v(tank_v),
      .env(env)
  );

  cal_sample_hold_model #(.pedestal_v(PEDESTAL_V)) hold (
      .env(env),
      .sample(sample),
      .held(held)
  );

  always @(env or threshold_015 or threshold_050) threshold_v = threshold_at(env);

  cal_comparator_model #(.decision_ns(DECISION_NS)) comparator (
      .env(env),
      .held(held),
      .threshold_v(threshold_v),
      .offset_v(offset_v),
      .compare(compare),
      .cmp(cmp)
  );

  // Count compares and time the end of each search
  always @(posedge compare) begin
    compares++;
    if ($test$plusargs("trace")) $display("    %t code %0d env %.4f held %.4f thr %.4f gain %.2f", $realtime, code, env, held, threshold_v, gain_db);
  end
  always @(negedge busy) busy_fall_time = $realtime;

  // Count compares on a band whose tone_ready has not been low since band_on
  // changed. A low that ended up to three cycles before the change can still
  // be in the synchroniser on that edge, so it counts.
  realtime band_on_time = 0;
  realtime tone_rise_time = 0;
  int stale_compares = 0;
  always @(band_on) band_on_time = $realtime;
  always @(posedge tone_ready) tone_rise_time = $realtime;
  always @(posedge compare) if (band_on_time > tone_rise_time + 30.0) stale_compares++;

  function automatic real tank_amplitude(input real gain, input logic band_value);
    return INCIDENT_V * 10.0 ** (gain / 20.0) / (band_value ? BUFFER_HIGH : BUFFER_LOW);
  endfunction

  function automatic real env_at(input real gain, input logic band_value);
    return ENV_IDLE + DETECTOR_GAIN * tank_amplitude(gain, band_value);
  endfunction

  // Designed threshold, straight between its values at env 0.15 and 0.50 V
  function automatic real threshold_at(input real level);
    real x;
    x = (level - 0.15) / 0.35;
    if (x < 0.0) x = 0.0;
    if (x > 1.0) x = 1.0;
    return threshold_015 + (threshold_050 - threshold_015) * x;
  endfunction

  // Set the corner's threshold from blk_comparator
  task automatic set_corner;
    if (corner_name == "tt") begin
      threshold_015 = 4.02e-3;
      threshold_050 = 4.54e-3;
    end else if (corner_name == "ss_hot") begin
      threshold_015 = 3.72e-3;
      threshold_050 = 4.20e-3;
    end else if (corner_name == "ss_cold") begin
      threshold_015 = 4.55e-3;
      threshold_050 = 4.66e-3;
    end else if (corner_name == "ff_hot") begin
      threshold_015 = 2.84e-3;
      threshold_050 = 3.66e-3;
    end else if (corner_name == "ff_cold") begin
      threshold_015 = 3.97e-3;
      threshold_050 = 4.43e-3;
    end else begin
      $fatal(1, "unknown corner %s", corner_name);
    end
  endtask

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("  FAIL %s %s: %s", corner_name, case_name, what);
      if (!case_failed) failed_cases = {failed_cases, " ", case_name};
      case_failed = 1;
    end
  endtask

  task automatic start_case(input string name);
    case_name = name;
    case_failed = 0;
    stale_compares = 0;
    $display("case %s at %s", name, corner_name);
  endtask

  task automatic end_case;
    check(stale_compares == 0, "compare on a new band before tone_ready rose again");
    $display("  %s", case_failed ? "failed" : "passed");
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #3;
  endtask

  // Reset the IP off a clock edge, with the system's tone at the band's centre
  task automatic reset_ip(input logic band_value);
    #3;
    rst_n = 1'b0;
    band = band_value;
    tone_ready = 1'b0;
    tone_ghz = band_value ? 8.2 : 4.4;
    tone_on = 1'b1;
    cycles(5);
    rst_n = 1'b1;
    cycles(4);
  endtask

  task automatic raise_tone_ready;
    tone_ready = 1'b1;
    tone_ready_time = $realtime;
  endtask

  // System side of a band change: drop tone_ready, retune, raise it again
  task automatic change_band(input logic band_value, input real retune_ns);
    band = band_value;
    tone_ready = 1'b0;
    tone_on = 1'b0;
    #(retune_ns);
    tone_ghz = band_value ? 8.2 : 4.4;
    tone_on = 1'b1;
    cycles(1);
    raise_tone_ready;
  endtask

  // Wait until busy has been low for four cycles
  task automatic wait_done(output bit done);
    realtime start;
    int low_cycles;
    start = $realtime;
    low_cycles = 0;
    done = 0;
    while (!done && $realtime - start < HANG_NS) begin
      @(posedge clk);
      #1;
      low_cycles = (busy === 1'b0) ? low_cycles + 1 : 0;
      if (low_cycles == 4) done = 1;
    end
  endtask

  // Gain of every code at the tone, from the second copy of the model
  real gains[0:7];

  task automatic code_gains(input logic band_value);
    probe_band = band_value;
    probe_ghz = band_value ? 8.2 : 4.4;
    for (int c = 0; c < 8; c++) begin
      probe_code = c[2:0];
      #0.001;
      gains[c] = probe_gain_db;
    end
  endtask

  function automatic int best_code;
    int best;
    best = 0;
    for (int c = 1; c < 8; c++) if (gains[c] > gains[best]) best = c;
    return best;
  endfunction

  // Judge a finished search on its band
  task automatic judge_search(input logic band_value, input bit with_timing);
    int best;
    real env_best, env_kept, loss;
    code_gains(band_value);
    best = best_code();
    env_best = env_at(gains[best], band_value);
    env_kept = env_at(gains[code], band_value);
    loss = gains[best] - gains[code];
    $display("  band %0d: kept code %0d, best %0d, loss %.3f dB, env short by %.2f mV", band_value,
             code, best, loss, (env_best - env_kept) * 1e3);
    check(busy === 1'b0, "busy still high");
    check(band_on === band_value, "search ran on the wrong band");
    check(sample === 1'b0 && compare === 1'b0, "sample or compare left high");
    check(env_best - env_kept <= threshold_at(env_best) + offset_v + SETTLE_ALLOWANCE_V,
          "kept code further below the best than the threshold allows");
    check(loss <= 1.0, "kept code more than 1 dB below the best");
    if (with_timing)
      check((busy_fall_time - tone_ready_time) / 10.0 <= SEARCH_CYCLES + SYNC_CYCLES,
            "search longer than 41 cycles after tone_ready");
  endtask

  // Check that the search waits at code 4 without a compare
  task automatic check_waiting(input int count, input string what);
    int compares_before;
    compares_before = compares;
    repeat (count) begin
      @(posedge clk);
      #1;
      if (busy !== 1'b1 || code !== 3'd4 || compares != compares_before) begin
        check(0, what);
        return;
      end
    end
    check(1, what);
  endtask

  task automatic run_search_case(input string name, input logic band_value);
    bit done;
    start_case(name);
    reset_ip(band_value);
    raise_tone_ready;
    wait_done(done);
    check(done, "search never ended");
    if (done) judge_search(band_value, 1);
    end_case;
  endtask

  task automatic case_no_tone;
    bit done;
    start_case("no_tone");
    reset_ip(1'b1);
    tone_on = 1'b0;
    raise_tone_ready;
    wait_done(done);
    check(done, "search never ended");
    check(code === 3'd4, "a code other than 4 kept without a tone");
    end_case;
  endtask

  task automatic case_late_tone_ready;
    bit done;
    start_case("late_tone_ready");
    reset_ip(1'b1);
    tone_on = 1'b0;
    check(sample === 1'b1, "sample low while waiting");
    check_waiting(150, "search started before tone_ready");
    tone_on = 1'b1;
    cycles(50);
    raise_tone_ready;
    wait_done(done);
    check(done, "search never ended");
    if (done) judge_search(1'b1, 1);
    end_case;
  endtask

  task automatic case_band_change_while_waiting;
    bit done;
    start_case("band_change_while_waiting");
    reset_ip(1'b0);
    cycles(10);
    band = 1'b1;
    tone_on = 1'b0;
    cycles(10);
    tone_ghz = 8.2;
    tone_on = 1'b1;
    cycles(1);
    raise_tone_ready;
    wait_done(done);
    check(done, "search never ended");
    if (done) judge_search(1'b1, 1);
    end_case;
  endtask

  // The system drops tone_ready at the band change and raises it again
  // once retuned, which is before the running search ends.
  task automatic case_band_change_while_busy;
    bit done;
    start_case("band_change_while_busy");
    reset_ip(1'b1);
    raise_tone_ready;
    cycles(15);
    check(busy === 1'b1, "search not running");
    change_band(1'b0, 100.0);
    wait_done(done);
    check(done, "no search on the new band");
    if (done) judge_search(1'b0, 0);
    end_case;
  endtask

  // A slow system raises tone_ready only after the first search has ended
  task automatic case_band_change_while_busy_slow_tone;
    bit done;
    start_case("band_change_while_busy_slow_tone");
    reset_ip(1'b1);
    raise_tone_ready;
    cycles(15);
    change_band(1'b0, 500.0);
    wait_done(done);
    check(done, "no search on the new band");
    if (done) judge_search(1'b0, 0);
    end_case;
  endtask

  // The band pin goes to low band and back while the high-band search runs
  task automatic case_band_change_and_back;
    bit done;
    start_case("band_change_and_back");
    reset_ip(1'b1);
    raise_tone_ready;
    cycles(15);
    band = 1'b0;
    tone_ready = 1'b0;
    tone_on = 1'b0;
    cycles(3);
    change_band(1'b1, 100.0);
    wait_done(done);
    check(done, "search never ended");
    if (done) judge_search(1'b1, 0);
    end_case;
  endtask

  task automatic case_band_change_after_search;
    bit done;
    start_case("band_change_after_search");
    reset_ip(1'b1);
    raise_tone_ready;
    wait_done(done);
    change_band(1'b0, 100.0);
    wait_done(done);
    check(done, "no search on the new band");
    if (done) judge_search(1'b0, 1);
    end_case;
  endtask

  // tone_ready stays high from the first band until the system drops it
  task automatic case_tone_ready_held_across_band_change;
    bit done;
    start_case("tone_ready_held_across_band_change");
    reset_ip(1'b1);
    raise_tone_ready;
    wait_done(done);
    band = 1'b0;
    tone_on = 1'b0;
    cycles(20);
    tone_ghz = 4.4;
    tone_on = 1'b1;
    check(busy === 1'b1, "busy low after the band change");
    check_waiting(50, "search started on a tone_ready left high");
    tone_ready = 1'b0;
    cycles(3);
    raise_tone_ready;
    wait_done(done);
    check(done, "search never ended");
    if (done) judge_search(1'b0, 1);
    end_case;
  endtask

  // Reset in the middle of a search, with the system dropping tone_ready
  task automatic case_reset_mid_search;
    bit done;
    start_case("reset_mid_search");
    reset_ip(1'b1);
    raise_tone_ready;
    cycles(20);
    check(busy === 1'b1, "search not running");
    rst_n = 1'b0;
    tone_ready = 1'b0;
    #1;
    check(code === 3'd4 && busy === 1'b1 && sample === 1'b1 && compare === 1'b0 && band_on === 1'b0,
          "outputs not at their reset values during reset");
    cycles(3);
    rst_n = 1'b1;
    cycles(4);
    raise_tone_ready;
    wait_done(done);
    check(done, "search never ended");
    if (done) judge_search(1'b1, 1);
    end_case;
  endtask

  // Reset in the middle of a search with tone_ready held high through it
  task automatic case_reset_mid_search_tone_held;
    bit done;
    start_case("reset_mid_search_tone_held");
    reset_ip(1'b1);
    raise_tone_ready;
    cycles(20);
    rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    check_waiting(50, "search started on a tone_ready held through reset");
    tone_ready = 1'b0;
    cycles(3);
    raise_tone_ready;
    wait_done(done);
    check(done, "search never ended");
    if (done) judge_search(1'b1, 1);
    end_case;
  endtask

  // A three-cycle low of tone_ready must arm the search at any phase
  task automatic case_short_tone_ready_low;
    bit done;
    start_case("three_cycle_tone_ready_low");
    for (int phase = 1; phase < 10; phase += 4) begin
      rst_n = 1'b0;
      band = 1'b1;
      tone_ready = 1'b1;
      cycles(3);
      rst_n = 1'b1;
      cycles(4);
      #(phase);
      tone_ready = 1'b0;
      #30;
      raise_tone_ready;
      wait_done(done);
      check(done, $sformatf("search never started, low at phase %0d ns", phase));
    end
    end_case;
  endtask

  // Calibration over mismatch draws
  task automatic run_records(input int draws);
    int seed;
    int histogram[2][8];
    int lossy[2];
    real worst[2];
    int best;
    real loss;
    bit done;
    int hangs;
    logic band_value;
    real unit_sigma, band_unit_sigma, offset_sigma;
    string band_name;
    seed = 20261223;
    hangs = 0;
    if (!$value$plusargs("offset_sigma=%f", offset_sigma)) $fatal(1, "offset_sigma missing");
    if (!$value$plusargs("unit_sigma=%f", unit_sigma)) $fatal(1, "unit_sigma missing");
    if (!$value$plusargs("band_unit_sigma=%f", band_unit_sigma)) $fatal(1, "band_unit_sigma missing");
    for (int b = 0; b < 2; b++) begin
      lossy[b] = 0;
      worst[b] = 0.0;
      for (int c = 0; c < 8; c++) histogram[b][c] = 0;
    end
    for (int draw = 0; draw < draws; draw++) begin

      // Draw the offset and each branch's MIM error
      offset_v = offset_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      c_error_bit0 = unit_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
      c_error_bit1 = unit_sigma / $sqrt(2.0) * $dist_normal(seed, 0, 1000000) / 1.0e6;
      c_error_bit2 = unit_sigma / 2.0 * $dist_normal(seed, 0, 1000000) / 1.0e6;
      c_error_band = band_unit_sigma / $sqrt(8.0) * $dist_normal(seed, 0, 1000000) / 1.0e6;

      // Search each band
      for (int b = 0; b < 2; b++) begin
        band_value = b[0];
        reset_ip(band_value);
        raise_tone_ready;
        wait_done(done);
        if (!done) begin
          hangs++;
          continue;
        end
        code_gains(band_value);
        best = best_code();
        loss = gains[best] - gains[code];
        histogram[b][code]++;
        if (loss > 1.0) lossy[b]++;
        if (loss > worst[b]) worst[b] = loss;
      end
      if (draw % 100 == 99) $display("draw %0d done", draw + 1);
    end
    for (int b = 1; b >= 0; b--) begin
      band_name = b ? "high" : "low";
      $write("| %s | %s | %0d | %.1f%% | %.2f dB |", corner_name, band_name, draws,
             100.0 * lossy[b] / draws, worst[b]);
      for (int c = 0; c < 8; c++) $write(" %0d |", histogram[b][c]);
      $write("\n");
    end
    $display("hangs = %0d", hangs);
    if (hangs != 0) $fatal(1, "%0d searches never ended", hangs);
  endtask

  initial begin
    int draws;
    set_corner;
    if ($value$plusargs("draws=%d", draws)) begin
      run_records(draws);
      $finish;
    end

    run_search_case("search_high", 1'b1);
    run_search_case("search_low", 1'b0);
    case_no_tone;
    case_late_tone_ready;
    case_band_change_while_waiting;
    case_band_change_while_busy;
    case_band_change_while_busy_slow_tone;
    case_band_change_and_back;
    case_band_change_after_search;
    case_tone_ready_held_across_band_change;
    case_reset_mid_search;
    case_reset_mid_search_tone_held;
    case_short_tone_ready_low;

    $display("checks = %0d", checks);
    $display("failed_cases =%s", failed_cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
