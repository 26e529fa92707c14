`timescale 1ps/1fs

module rnm_summer
  import rnm_params::*;
(
  input  logic       clk,
  input  real        in,
  input  logic [6:0] tap_code,
  input  logic       dfb,
  output real        out
);

  real b0, b1, a1;
  real summed, summed_last, filtered;

  initial begin
    summed = 0.0;
    filtered = 0.0;
    out = 0.0;
    wait (loaded);
    section(0.0, summer_fp, b0, b1, a1);
  end

  // the tap current shares the output load, so its step goes through the output pole too
  always @(posedge clk) begin
    if (^{tap_code, dfb} === 1'bx) begin
      fail($sformatf("%m"), $sformatf("tap code %b or feedback %b unknown", tap_code, dfb));
    end else begin
      if (in > summer_range || in < -summer_range)
        fail($sformatf("%m"), $sformatf("input %.4f V beyond summer_range %.4f V", in, summer_range));
      summed_last = summed;
      summed = limiter(summer_a0 * in, summer_limit, summer_exponent) - (dfb ? tap[tap_code] : -tap[tap_code]);
      filtered = b0 * summed + b1 * summed_last - a1 * filtered;
      out <= filtered;
    end
  end

  final if (failures != 0) $fatal(1, "rnm_summer: %0d model assertion failures", failures);

endmodule
