`timescale 1ps/1fs

module rnm_gain
  import rnm_params::*;
(
  input  logic clk,
  input  real  in,
  input  logic low = 1'b0,
  output real  out
);

  real b0 [0:1];
  real b1 [0:1];
  real a1 [0:1];
  real limited, limited_last, filtered;
  bit setting;

  initial begin
    limited = 0.0;
    filtered = 0.0;
    out = 0.0;
    wait (loaded);
    section(0.0, gain_fp, b0[0], b1[0], a1[0]);
    section(0.0, gain_low_fp, b0[1], b1[1], a1[1]);
  end

  // a change of setting swaps the set and keeps the filter state, as the switched shunt would
  always @(posedge clk) begin
    if (^low === 1'bx)
      fail($sformatf("%m"), $sformatf("gain setting %b unknown", low));
    else begin
      setting = low;
      if (in > gain_range || in < -gain_range)
        fail($sformatf("%m"), $sformatf("input %.4f V beyond gain_range %.4f V", in, gain_range));
      limited_last = limited;
      limited = limiter(stage_a0(setting) * in, stage_limit(setting), stage_exponent(setting));
      filtered = b0[setting] * limited + b1[setting] * limited_last - a1[setting] * filtered;
      out <= filtered;
    end
  end

  final if (failures != 0) $fatal(1, "rnm_gain: %0d model assertion failures", failures);

endmodule
