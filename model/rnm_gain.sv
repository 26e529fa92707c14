`timescale 1ps/1fs

module rnm_gain
  import rnm_params::*;
(
  input  logic clk,
  input  real  in,
  output real  out
);

  real b0, b1, a1;
  real limited, limited_last, filtered;

  initial begin
    limited = 0.0;
    filtered = 0.0;
    out = 0.0;
    wait (loaded);
    section(0.0, gain_fp, b0, b1, a1);
  end

  always @(posedge clk) begin
    if (in > gain_range || in < -gain_range)
      fail($sformatf("%m"), $sformatf("input %.4f V beyond gain_range %.4f V", in, gain_range));
    limited_last = limited;
    limited = limiter(gain_a0 * in, gain_limit, gain_exponent);
    filtered = b0 * limited + b1 * limited_last - a1 * filtered;
    out <= filtered;
  end

  final if (failures != 0) $fatal(1, "rnm_gain: %0d model assertion failures", failures);

endmodule
