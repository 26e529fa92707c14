`timescale 1ps/1fs

module rnm_ctle
  import rnm_params::*;
(
  input  logic       clk,
  input  logic [2:0] code,
  input  real        in,
  output real        out
);

  real zero_b0 [0:7];
  real zero_b1 [0:7];
  real zero_a1 [0:7];
  real pole_b0 [0:7];
  real pole_b1 [0:7];
  real pole_a1 [0:7];
  real delay_b0 [0:7];
  real delay_b1 [0:7];
  real delay_a1 [0:7];

  real in_last, shaped, shaped_last, filtered, filtered_last, delayed;
  int active;

  initial begin
    in_last = 0.0;
    shaped = 0.0;
    filtered = 0.0;
    filtered_last = 0.0;
    delayed = 0.0;
    out = 0.0;
    wait (loaded);
    for (int index = 0; index < 8; index++) begin
      section(ctle_fz[index], ctle_fp1[index], zero_b0[index], zero_b1[index], zero_a1[index]);
      section(0.0, ctle_fp2[index], pole_b0[index], pole_b1[index], pole_a1[index]);
      delay_section(ctle_delay[index], delay_b0[index], delay_b1[index], delay_a1[index]);
    end
  end

  // a code change swaps the coefficients and keeps the state, as a bank switch would
  always @(posedge clk) begin
    if (^code === 1'bx) begin
      fail($sformatf("%m"), $sformatf("code %b unknown", code));
    end else begin
      active = code;
      if (in > ctle_range || in < -ctle_range)
        fail($sformatf("%m"), $sformatf("input %.4f V beyond ctle_range %.4f V", in, ctle_range));
      shaped_last = shaped;
      shaped = ctle_a0[active] * (zero_b0[active] * in + zero_b1[active] * in_last)
               - zero_a1[active] * shaped;
      filtered_last = filtered;
      filtered = pole_b0[active] * shaped + pole_b1[active] * shaped_last - pole_a1[active] * filtered;
      delayed = delay_b0[active] * filtered + delay_b1[active] * filtered_last - delay_a1[active] * delayed;
      in_last = in;
      out <= limiter(delayed, ctle_limit, ctle_exponent);
    end
  end

  final if (failures != 0) $fatal(1, "rnm_ctle: %0d model assertion failures", failures);

endmodule
