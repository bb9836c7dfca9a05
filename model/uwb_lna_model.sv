// UWB LNA gain model
`timescale 1ns / 1ps

module uwb_lna_model #(
    // Defaults are the model bench's figures at tt (model/params/tt.svh)

    // Tank coil (the project's lumped coil, Q = 15 at 6 GHz)
    parameter real l_t = 0.5e-9,
    parameter real r_coil = 1.2566,

    // Fixed tank loads at each band centre, as G and C
    parameter real g_rq_high = 0.009019,
    parameter real c_rq_high = 2.402e-15,
    parameter real g_rq_low = 0.009019,
    parameter real c_rq_low = 2.402e-15,
    parameter real g_wire_high = 0.0,
    parameter real c_wire_high = 1e-14,
    parameter real g_wire_low = 0.0,
    parameter real c_wire_low = 1e-14,
    parameter real g_detector_high = 0.0002797,
    parameter real c_detector_high = 1.717e-14,
    parameter real g_detector_low = 0.000104,
    parameter real c_detector_low = 1.898e-14,
    parameter real g_buffer_high = -7.065e-05,
    parameter real c_buffer_high = 5.679e-14,
    parameter real g_buffer_low = -2.272e-05,
    parameter real c_buffer_low = 5.642e-14,
    parameter real g_cascode_high = 0.0002807,
    parameter real c_cascode_high = 3.229e-14,
    parameter real g_cascode_low = 0.0001555,
    parameter real c_cascode_low = 3.741e-14,

    // Bank with every switch off, and each branch on minus off, at each band centre
    parameter real c_off_high = 3.625e-13,
    parameter real g_off_high = 0.0002809,
    parameter real c_bit0_high = 1.021e-13,
    parameter real g_bit0_high = 0.00061,
    parameter real c_bit1_high = 2.042e-13,
    parameter real g_bit1_high = 0.001222,
    parameter real c_bit2_high = 4.078e-13,
    parameter real g_bit2_high = 0.002444,
    parameter real c_off_low = 3.627e-13,
    parameter real g_off_low = 0.0002737,
    parameter real c_band_low = 1.692e-12,
    parameter real g_band_low = 0.005169,
    parameter real c_bit0_low = 1.032e-13,
    parameter real g_bit0_low = 0.0001644,
    parameter real c_bit1_low = 2.063e-13,
    parameter real g_bit1_low = 0.0003303,
    parameter real c_bit2_low = 4.12e-13,
    parameter real g_bit2_low = 0.0006601,

    // Ladder and cascode: tank short-circuit current over half the source EMF
    parameter real gm_high_re = -0.01882,
    parameter real gm_high_im = 0.1156,
    parameter real gm_low_re = -0.1694,
    parameter real gm_low_im = 0.08576,

    // Buffer voltage gain from tank to rf_out into 50 ohm
    parameter real a_buffer_high_re = 0.8519,
    parameter real a_buffer_high_im = -0.0233,
    parameter real a_buffer_low_re = 0.8507,
    parameter real a_buffer_low_im = 0.03837
) (
    input  logic       band,
    input  logic [2:0] code,
    input  real        freq_ghz,

    // Fractional MIM error of each branch (mismatch draws, zero when unconnected)
    input  real        c_error_band,
    input  real        c_error_bit0,
    input  real        c_error_bit1,
    input  real        c_error_bit2,

    output real        gain_db
);

  localparam real PI = 3.14159265358979;

  real f_centre, w, w_centre;
  real g_bank, c_bank;
  real g_tank, b_tank;
  real r_series, x_series, coil_mag2;
  real gm_re, gm_im, a_re, a_im;
  real num_re, num_im, y_mag2, s21_re, s21_im;

  // Add one switched branch, given as G + jwC at the band centre, as its series R-C at w
  task automatic add_branch(input real g_centre, input real c_centre);
    real b_centre, mag2, r_s, c_s, x_s, den;
    b_centre = w_centre * c_centre;
    mag2 = g_centre * g_centre + b_centre * b_centre;
    if (mag2 > 0.0) begin
      r_s = g_centre / mag2;
      c_s = mag2 / (w_centre * b_centre);
      x_s = -1.0 / (w * c_s);
      den = r_s * r_s + x_s * x_s;
      g_bank = g_bank + r_s / den;
      c_bank = c_bank - x_s / den / w;
    end
  endtask

  always @* begin
    f_centre = band ? 8.2e9 : 4.4e9;
    w = 2.0 * PI * freq_ghz * 1e9;
    w_centre = 2.0 * PI * f_centre;

    // Bank, fixed loads, stage and buffer for the band
    if (band) begin
      g_bank = g_off_high;
      c_bank = c_off_high;
      if (code[0]) add_branch(g_bit0_high, c_bit0_high * (1.0 + c_error_bit0));
      if (code[1]) add_branch(g_bit1_high, c_bit1_high * (1.0 + c_error_bit1));
      if (code[2]) add_branch(g_bit2_high, c_bit2_high * (1.0 + c_error_bit2));
      g_tank = g_rq_high + g_wire_high + g_detector_high + g_buffer_high + g_cascode_high;
      b_tank = w * (c_rq_high + c_wire_high + c_detector_high + c_buffer_high + c_cascode_high);
      gm_re = gm_high_re;
      gm_im = gm_high_im;
      a_re = a_buffer_high_re;
      a_im = a_buffer_high_im;
    end else begin
      g_bank = g_off_low;
      c_bank = c_off_low;
      add_branch(g_band_low, c_band_low * (1.0 + c_error_band));
      if (code[0]) add_branch(g_bit0_low, c_bit0_low * (1.0 + c_error_bit0));
      if (code[1]) add_branch(g_bit1_low, c_bit1_low * (1.0 + c_error_bit1));
      if (code[2]) add_branch(g_bit2_low, c_bit2_low * (1.0 + c_error_bit2));
      g_tank = g_rq_low + g_wire_low + g_detector_low + g_buffer_low + g_cascode_low;
      b_tank = w * (c_rq_low + c_wire_low + c_detector_low + c_buffer_low + c_cascode_low);
      gm_re = gm_low_re;
      gm_im = gm_low_im;
      a_re = a_buffer_low_re;
      a_im = a_buffer_low_im;
    end

    // Tank admittance: coil (series L and R), fixed loads and bank
    r_series = r_coil;
    x_series = w * l_t;
    coil_mag2 = r_series * r_series + x_series * x_series;
    g_tank = g_tank + g_bank + r_series / coil_mag2;
    b_tank = b_tank + w * c_bank - x_series / coil_mag2;

    // S21 = gm * a_buffer / Y_tank
    num_re = gm_re * a_re - gm_im * a_im;
    num_im = gm_re * a_im + gm_im * a_re;
    y_mag2 = g_tank * g_tank + b_tank * b_tank;
    s21_re = (num_re * g_tank + num_im * b_tank) / y_mag2;
    s21_im = (num_im * g_tank - num_re * b_tank) / y_mag2;
    gain_db = 10.0 * $log10(s21_re * s21_re + s21_im * s21_im);
  end

endmodule
