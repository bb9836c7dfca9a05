// Peak search reset test
`timescale 1ns / 1ps

module peak_search_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic band = 1'b1;
  logic tone_ready = 1'b0;
  logic cmp = 1'b0;
  logic [2:0] code;
  logic band_on, sample, compare, busy;

  bit checking = 0;
  bit [6:0] unknown_seen = '0;
  int samples = 0;

  // 100 MHz clock from time zero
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

  // Sample every output each 0.5 ns once reset has been asserted
  always #0.5
    if (checking) begin
      logic [6:0] outputs;
      outputs = {code, band_on, sample, compare, busy};
      samples++;
      for (int i = 0; i < 7; i++)
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
          if (!unknown_seen[i]) $display("  unknown output bit %0d at %t", i, $realtime);
          unknown_seen[i] = 1'b1;
        end
    end

  // Toggle the inputs as a system would, so the search moves between resets
  always @(posedge clk) cmp <= $random;

  task automatic run_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  initial begin
    int unknown_outputs;

    // Let the clock run with every register unknown
    #23;
    $display("reset asserted off a clock edge at %t", $realtime);
    rst_n = 1'b0;
    #0.1;
    checking = 1;
    run_cycles(4);

    // Release on a clock edge
    $display("reset released on a clock edge at %t", $realtime);
    rst_n = 1'b1;
    run_cycles(5);
    tone_ready = 1'b1;
    run_cycles(20);

    // Assert again in the middle of the search, release off an edge
    #2;
    $display("reset asserted during the search at %t", $realtime);
    rst_n = 1'b0;
    tone_ready = 1'b0;
    run_cycles(3);
    #3.7;
    $display("reset released off a clock edge at %t", $realtime);
    rst_n = 1'b1;
    run_cycles(5);
    band = 1'b0;
    tone_ready = 1'b1;
    run_cycles(80);

    // Release within a picosecond of an edge
    rst_n = 1'b0;
    run_cycles(3);
    #0.001;
    $display("reset released 1 ps after a clock edge at %t", $realtime);
    rst_n = 1'b1;
    run_cycles(60);

    unknown_outputs = $countones(unknown_seen);
    $display("output samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
