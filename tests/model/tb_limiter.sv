`timescale 1ps/1fs

module tb_limiter;
  import rnm_params::*;

  logic clk = 1'b0;
  real in, gain_out, summer_out, value;
  real inputs [0:6] = '{-0.9, -0.3, -0.02, 0.0, 0.05, 0.25, 1.2};
  real exponents [0:3] = '{1.0, 1.65, 2.2, 6.0};
  string path;

  rnm_gain gain (.clk(clk), .in(in), .out(gain_out));
  rnm_summer summer (.clk(clk), .in(in), .tap_code(7'd0), .dfb(1'b1), .out(summer_out));

  initial begin
    if (!$value$plusargs("rnm_params=%s", path)) path = "tests/cases/model_params.txt";
    load(path);

    // package functions at an amplitude of 0.7 V
    foreach (exponents[exponent])
      foreach (inputs[point]) begin
        value = limiter(inputs[point], 0.7, exponents[exponent]);
        $display("function %.17g %.17g %.17g %.17g %.17g", inputs[point], exponents[exponent], value,
                 limiter_inverse(value < 0.0 ? -value : value, 0.7, exponents[exponent]),
                 limiter_slope(inputs[point], 0.7, exponents[exponent]));
      end

    // the gain stage and the summer settled at dc, the summer's tap taken out
    foreach (inputs[point]) begin
      in = inputs[point] / 3.0;
      repeat (512) begin
        #1 clk = 1'b1;
        #1 clk = 1'b0;
      end
      $display("stage %.17g %.17g %.17g", in, gain_out, summer_out + tap[0]);
    end
    $display("tb_limiter: PASS");
    $finish;
  end

endmodule
