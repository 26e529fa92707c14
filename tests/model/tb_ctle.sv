`timescale 1ps/1fs

module tb_ctle;
  import rnm_params::*;

  localparam int SETTLE = 1024;
  localparam int SPAN = 1024;
  localparam real AMPLITUDE = 1e-3;

  logic clk = 1'b0;
  logic [2:0] code = 3'd0;
  real in, out;
  int errors, index;
  real frequencies [0:2] = '{100e6, 800e6, 1.6e9};

  rnm_ctle dut (.clk(clk), .code(code), .in(in), .out(out));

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

  function automatic real analytic_db(input int which, input real freq);
    return 20.0 * $log10(ctle_a0[which] < 0.0 ? -ctle_a0[which] : ctle_a0[which])
           + 10.0 * $log10(1.0 + (freq / ctle_fz[which]) ** 2)
           - 10.0 * $log10(1.0 + (freq / ctle_fp1[which]) ** 2)
           - 10.0 * $log10(1.0 + (freq / ctle_fp2[which]) ** 2);
  endfunction

  function automatic real analytic_degrees(input int which, input real freq);
    return ($atan(freq / ctle_fz[which]) - $atan(freq / ctle_fp1[which]) - $atan(freq / ctle_fp2[which]))
           * 180.0 / PI + (ctle_a0[which] < 0.0 ? 180.0 : 0.0) - 360.0 * freq * ctle_delay[which];
  endfunction

  function automatic real wrapped(input real degrees);
    real value = degrees;
    while (value > 180.0) value -= 360.0;
    while (value <= -180.0) value += 360.0;
    return value;
  endfunction

  // amplitude and phase by correlation over a whole number of periods
  task automatic measure(input int which, input real freq, output real gain_db, output real degrees);
    real angle, in_phase, quadrature;
    code = which;
    index = 0;
    repeat (SETTLE) tick(AMPLITUDE * $sin(2.0 * PI * freq * index * SAMPLE_PERIOD));
    in_phase = 0.0;
    quadrature = 0.0;
    repeat (SPAN) begin
      angle = 2.0 * PI * freq * index * SAMPLE_PERIOD;
      tick(AMPLITUDE * $sin(angle));
      in_phase += out * $sin(angle);
      quadrature += out * $cos(angle);
    end
    gain_db = 20.0 * $log10(2.0 * $sqrt(in_phase ** 2 + quadrature ** 2) / SPAN / AMPLITUDE);
    degrees = $atan2(quadrature, in_phase) * 180.0 / PI;
  endtask

  initial begin
    real gain_db, degrees, error_db, error_degrees, worst_db, worst_degrees, settled;
    string path;
    if (!$value$plusargs("rnm_params=%s", path)) path = "tests/cases/model_params.txt";
    load(path);

    // flat code passes dc with gain a0, and the limiter follows L tanh(x / L)
    code = 3'd0;
    repeat (SETTLE) tick(1e-3);
    check((out / 1e-3 - ctle_a0[0]) ** 2 < 1e-12, $sformatf("dc gain %g, a0 %g", out / 1e-3, ctle_a0[0]));
    repeat (SETTLE) tick(0.5);
    check((out - ctle_limit * $tanh(ctle_a0[0] * 0.5 / ctle_limit)) ** 2 < 1e-14,
          $sformatf("limited output %g", out));

    // a code change while running settles to the new code's dc gain
    code = 3'd7;
    repeat (SETTLE) tick(1e-3);
    check((out / 1e-3 - ctle_a0[7]) ** 2 < 1e-12, $sformatf("dc gain after a code change %g", out / 1e-3));

    // bilinear with prewarped corners against the analytic response
    worst_db = 0.0;
    worst_degrees = 0.0;
    $display("code  freq_hz    model_db analytic_db  error_db  error_deg  delay_ps");
    for (int which = 0; which < 8; which++)
      for (int point = 0; point < 3; point++) begin
        measure(which, frequencies[point], gain_db, degrees);
        error_db = gain_db - analytic_db(which, frequencies[point]);
        error_degrees = wrapped(degrees - analytic_degrees(which, frequencies[point]));
        $display("%4d  %8.3g  %9.4f  %9.4f  %8.4f  %8.3f  %8.2f", which, frequencies[point], gain_db,
                 analytic_db(which, frequencies[point]), error_db, error_degrees,
                 ctle_delay[which] * 1e12);
        if (error_db ** 2 > worst_db ** 2) worst_db = error_db;
        if (error_degrees ** 2 > worst_degrees ** 2) worst_degrees = error_degrees;
        check(error_db ** 2 < 0.05 ** 2, $sformatf("code %0d at %g Hz off by %.3f dB", which,
                                                 frequencies[point], error_db));
        check(error_degrees ** 2 < 1.0 ** 2, $sformatf("code %0d at %g Hz off by %.2f degrees", which,
                                                      frequencies[point], error_degrees));
      end
    $display("tb_ctle: worst errors %.4f dB and %.3f degrees", worst_db, worst_degrees);

    if ($test$plusargs("overrange")) repeat (4) tick(1.5 * ctle_range);
    if (errors != 0) $fatal(1, "tb_ctle: %0d checks failed", errors);
    $display("tb_ctle: PASS");
    $finish;
  end

endmodule
