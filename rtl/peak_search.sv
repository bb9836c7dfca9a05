// Tank peak search
`timescale 1ns / 1ps

module peak_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       band,
    input  logic       tone_ready,
    input  logic       cmp,
    output logic [2:0] code,
    output logic       band_on,
    output logic       sample,
    output logic       compare,
    output logic       busy
);

  localparam logic [2:0] FIRST_CODE = 3'd4;

  // Settle lengths are loaded as cycles minus one
  localparam logic [1:0] FIRST_SETTLE = 2'd2;
  localparam logic [1:0] CODE_SETTLE = 2'd1;
  localparam logic [1:0] SAMPLE_HOLD = 2'd1;

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] WAIT_TONE = 3'd1;
  localparam logic [2:0] SETTLE = 3'd2;
  localparam logic [2:0] COMPARE = 3'd3;
  localparam logic [2:0] SAMPLE = 3'd4;
  localparam logic [2:0] FINISH = 3'd5;

  logic [1:0] reset_pipe;
  logic       reset_sync_n;
  logic [1:0] band_pipe;
  logic [1:0] tone_pipe;
  logic       band_sync;
  logic       tone_sync;
  logic [2:0] state;
  logic [2:0] candidate;
  logic [2:0] best;
  logic [1:0] count;
  logic       last_code;
  logic       tone_armed;

  // Release reset on a clock edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_sync_n = reset_pipe[1];

  // Synchronise band and tone_ready
  // tone_pipe resets high, so only a real low of tone_ready arms the search.
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      band_pipe <= 2'b00;
      tone_pipe <= 2'b11;
    end else begin
      band_pipe <= {band_pipe[0], band};
      tone_pipe <= {tone_pipe[0], tone_ready};
    end

  assign band_sync = band_pipe[1];
  assign tone_sync = tone_pipe[1];

  // Code 4 is the first candidate, so the step after code 3 ends the search
  assign last_code = (candidate == FIRST_CODE - 3'd1);

  // Step to the next code, or apply the best after code 3
  task automatic next_code;
    if (last_code) begin
      code  <= best;
      state <= FINISH;
    end else begin
      candidate <= candidate + 3'd1;
      code      <= candidate + 3'd1;
      count     <= CODE_SETTLE;
      state     <= SETTLE;
    end
  endtask

  // Go back to code 4 and wait for the tone
  task automatic restart;
    candidate <= FIRST_CODE;
    best      <= FIRST_CODE;
    code      <= FIRST_CODE;
    count     <= 2'd0;
    sample    <= 1'b1;
    compare   <= 1'b0;
    busy      <= 1'b1;
    state     <= WAIT_TONE;
  endtask

  // Step the codes and keep the best
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      state     <= WAIT_TONE;
      candidate <= FIRST_CODE;
      best      <= FIRST_CODE;
      count     <= 2'd0;
      tone_armed <= 1'b0;
      code      <= FIRST_CODE;
      band_on   <= 1'b0;
      sample    <= 1'b1;
      compare   <= 1'b0;
      busy      <= 1'b1;
    end else begin
      case (state)
        IDLE:
          if (band_sync != band_on) begin
            band_on    <= band_sync;
            tone_armed <= !tone_sync;
            restart();
          end

        // Nothing has been measured yet, so a band change here is taken at once.
        // sample stays high from here to the end of code 4's window, so held
        // tracks env from any starting level rather than from one 20 ns window.
        // A tone_ready left high from the previous band must not start the
        // search before the source has retuned, so it has to be seen low at
        // or after the edge that takes the new band. A system that drops
        // tone_ready with its band change passes both synchronisers together.
        WAIT_TONE:
          if (band_sync != band_on) begin
            band_on    <= band_sync;
            tone_armed <= !tone_sync;
          end else if (!tone_sync) begin
            tone_armed <= 1'b1;
          end else if (tone_armed) begin
            count <= FIRST_SETTLE;
            state <= SETTLE;
          end

        // A low of tone_ready during the search means that the tone has gone,
        // for instance while the system retunes for a band change, so the
        // codes judged from here on would be judged without it. The search
        // starts again from code 4 once the tone is back. The low counts as
        // the one that arms it, because it may last a single cycle.
        SETTLE:
          if (!tone_sync) begin
            tone_armed <= 1'b1;
            restart();
          end else if (count != 2'd0) begin
            count <= count - 2'd1;
          end else if (candidate == FIRST_CODE) begin
            sample <= 1'b1;
            count  <= SAMPLE_HOLD;
            state  <= SAMPLE;
          end else begin
            compare <= 1'b1;
            state   <= COMPARE;
          end

        // cmp was latched during the compare cycle and is read on its closing edge
        COMPARE: begin
          compare <= 1'b0;
          if (!tone_sync) begin
            tone_armed <= 1'b1;
            restart();
          end else if (cmp) begin
            best   <= candidate;
            sample <= 1'b1;
            count  <= SAMPLE_HOLD;
            state  <= SAMPLE;
          end else begin
            next_code();
          end
        end

        SAMPLE:
          if (!tone_sync) begin
            tone_armed <= 1'b1;
            restart();
          end else if (count != 2'd0) begin
            count <= count - 2'd1;
          end else begin
            sample <= 1'b0;
            next_code();
          end

        FINISH: begin
          busy  <= 1'b0;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
