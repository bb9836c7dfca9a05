// Calibration front-end models
`timescale 1ns / 1ps

// Detector: env = env_idle + gain * tank amplitude, through one pole
module cal_detector_model #(
    parameter real env_idle = 0.118,
    parameter real detector_gain = 3.38,
    parameter real tau_ns = 2.7,
    parameter real step_ns = 0.1
) (
    input  real tank_v,
    output real env
);

  real env_final;
  real decay;

  initial begin
    env = env_idle;
    decay = $exp(-step_ns / tau_ns);
  end

  // Step the pole
  always #(step_ns) begin
    env_final = env_idle + detector_gain * tank_v;
    env = env_final + (env - env_final) * decay;
  end

endmodule

// Sample-and-hold: held follows env while sample is high
module cal_sample_hold_model #(
    parameter real pedestal_v = -0.1e-3
) (
    input  real  env,
    input  logic sample,
    output real  held
);

  initial held = 0.0;

  // Track env
  always @(env or sample)
    if (sample === 1'b1) held = env;

  // Hold with the switch's pedestal
  always @(negedge sample) held = env + pedestal_v;

endmodule

// Comparator: decides on the rising edge of compare
module cal_comparator_model #(
    parameter real decision_ns = 4.5
) (
    input  real  env,
    input  real  held,
    input  real  threshold_v,
    input  real  offset_v,
    input  logic compare,
    output logic cmp
);

  logic decision;

  initial cmp = 1'b0;

  // Latch the decision, and hold it until the next compare
  always @(posedge compare) begin
    decision = (env - held) > (threshold_v + offset_v);
    #(decision_ns) cmp = decision;
  end

endmodule
