`timescale 1ps/1fs

module tb_gain_low;
  import rnm_params::*;

  logic clk = 1'b0;
  logic low = 1'b0;
  real in, out, high_out, low_out;
  int errors, index;

  rnm_gain gain (.clk(clk), .in(in), .low(low), .out(out));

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
    real angle, in_phase, quadrature, gain_db, expected_db, warped;
    string path;
    path = "tests/cases/model_params.txt";
    void'($value$plusargs("rnm_params=%s", path));
    load(path);

    // the same input well below the knee at each setting
    low = 1'b0;
    repeat (512) tick(0.02);
    high_out = out;
    low = 1'b1;
    repeat (512) tick(0.02);
    low_out = out;
    $display("tb_gain_low: 20 mV in gives %.4f mV at high gain and %.4f mV at low gain", high_out * 1e3,
             low_out * 1e3);
    check(near(high_out, gain_limit * $tanh(gain_a0 * 0.02 / gain_limit), 1e-9),
          $sformatf("high gain output %g", high_out));
    check(near(low_out, gain_low_limit * $tanh(gain_low_a0 * 0.02 / gain_low_limit), 1e-9),
          $sformatf("low gain output %g", low_out));

    // the low setting saturates at its own limit
    repeat (512) tick(gain_range);
    check(near(out, limiter(gain_low_a0 * gain_range, gain_low_limit, gain_low_exponent), 1e-9),
          $sformatf("low gain output at the range %g", out));

    // the low setting's own pole, against the analytic response at the frequency to which the
    // bilinear map warps it
    index = 0;
    in_phase = 0.0;
    quadrature = 0.0;
    repeat (512) tick(1e-3 * $sin(2.0 * PI * gain_low_fp * index * SAMPLE_PERIOD));
    repeat (1024) begin
      angle = 2.0 * PI * gain_low_fp * index * SAMPLE_PERIOD;
      tick(1e-3 * $sin(angle));
      in_phase += out * $sin(angle);
      quadrature += out * $cos(angle);
    end
    gain_db = 20.0 * $log10(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / 1024 / 1e-3);
    warped = PREWARP * $tan(PI * gain_low_fp * SAMPLE_PERIOD) / $tan(PI * PREWARP * SAMPLE_PERIOD);
    expected_db = 20.0 * $log10(gain_low_a0) - 10.0 * $log10(1.0 + (warped / gain_low_fp) ** 2);
    $display("tb_gain_low: low gain at %g Hz %.4f dB, analytic %.4f dB", gain_low_fp, gain_db, expected_db);
    check(near(gain_db, expected_db, 0.02), "low gain at its pole");

    // back to high gain
    low = 1'b0;
    repeat (512) tick(0.02);
    check(near(out, high_out, 1e-9), $sformatf("high gain output after the switch back %g", out));

    if ($test$plusargs("unknown_low")) begin
      low = 1'bx;
      repeat (4) tick(0.0);
    end
    if (errors != 0) $fatal(1, "tb_gain_low: %0d checks failed", errors);
    $display("tb_gain_low: PASS");
    $finish;
  end

endmodule
