`timescale 1ps/1fs

module tb_gain_summer;
  import rnm_params::*;

  logic clk = 1'b0;
  logic [6:0] tap_code = 7'd0;
  logic dfb = 1'b0;
  real in, gain_out, summer_out;
  int errors, index;

  rnm_gain gain (.clk(clk), .in(in), .out(gain_out));
  rnm_summer summer (.clk(clk), .in(in), .tap_code(tap_code), .dfb(dfb), .out(summer_out));

  task automatic tick(input real value);
    in = value;
    #1 clk = 1'b1;
    #1 clk = 1'b0;
    index++;
  endtask

  task automatic check(input bit condition, input string what);
    if (!condition) begin
      errors++;
      $error("%s", what);
    end
  endtask

  function automatic bit near(input real value, input real expected, input real tolerance);
    return (value - expected) ** 2 <= tolerance ** 2;
  endfunction

  initial begin
    real angle, in_phase, quadrature, gain_db, expected_db, freq;
    load("tests/cases/model_params.txt");

    // static limiter ahead of the pole
    repeat (512) tick(0.1);
    check(near(gain_out, gain_limit * $tanh(gain_a0 * 0.1 / gain_limit), 1e-9),
          $sformatf("gain stage dc output %g", gain_out));
    check(near(summer_out, summer_limit * $tanh(summer_a0 * 0.1 / summer_limit) + tap[0], 1e-9),
          $sformatf("summer dc output %g", summer_out));

    // the gain stage's pole against the analytic response, exact at the 800 MHz prewarp
    // frequency and 0.13 dB low at the pole itself from the bilinear map
    for (int point = 0; point < 2; point++) begin
      freq = point == 0 ? 800e6 : gain_fp;
      index = 0;
      in_phase = 0.0;
      quadrature = 0.0;
      repeat (512) tick(1e-3 * $sin(2.0 * PI * freq * index * SAMPLE_PERIOD));
      repeat (1024) begin
        angle = 2.0 * PI * freq * index * SAMPLE_PERIOD;
        tick(1e-3 * $sin(angle));
        in_phase += gain_out * $sin(angle);
        quadrature += gain_out * $cos(angle);
      end
      gain_db = 20.0 * $log10(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / 1024 / 1e-3);
      expected_db = 20.0 * $log10(gain_a0) - 10.0 * $log10(1.0 + (freq / gain_fp) ** 2);
      $display("tb_gain_summer: gain stage at %g Hz %.4f dB, analytic %.4f dB", freq, gain_db, expected_db);
      check(near(gain_db, expected_db, point == 0 ? 0.01 : 0.2), $sformatf("gain stage at %g Hz", freq));
    end

    // the summer subtracts tap x d, with d = +1 for a one
    tap_code = 7'd10;
    dfb = 1'b1;
    repeat (256) tick(0.0);
    check(near(summer_out, -0.032, 1e-9), $sformatf("positive tap, d = +1: %g", summer_out));
    dfb = 1'b0;
    repeat (256) tick(0.0);
    check(near(summer_out, 0.032, 1e-9), $sformatf("positive tap, d = -1: %g", summer_out));
    tap_code = {1'b1, 6'd10};
    repeat (256) tick(0.05);
    check(near(summer_out, summer_limit * $tanh(summer_a0 * 0.05 / summer_limit) - 0.032, 1e-9),
          $sformatf("negative tap, d = -1: %g", summer_out));

    if ($test$plusargs("overrange")) repeat (4) tick(1.5 * summer_range);
    if ($test$plusargs("unknown_tap")) begin
      tap_code = 7'bx;
      repeat (4) tick(0.0);
    end
    if (errors != 0) $fatal(1, "tb_gain_summer: %0d checks failed", errors);
    $display("tb_gain_summer: PASS");
    $finish;
  end

endmodule
