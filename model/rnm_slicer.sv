`timescale 1ps/1fs

module rnm_slicer
  import rnm_params::*;
#(
  parameter bit ERROR_SLICER = 0
) (
  input  logic       clk,
  input  real        in,
  input  logic [5:0] trim_code,
  input  logic [6:0] level_code,
  input  real        mismatch,
  output logic       q
);

  real threshold;

  initial q = 1'b0;

  always @(trim_code, level_code, mismatch, loaded)
    if (loaded && ^{trim_code, level_code} !== 1'bx)
      threshold = slicer_offset + trim[trim_code] + (ERROR_SLICER ? level[level_code] : 0.0) + mismatch;

  always @(posedge clk) begin
    if (^trim_code === 1'bx || (ERROR_SLICER && ^level_code === 1'bx))
      fail($sformatf("%m"), $sformatf("trim %b or level %b unknown", trim_code, level_code));
    else
      q <= #(clock_to_q * 1e12) in > threshold;
  end

  final if (failures != 0) $fatal(1, "rnm_slicer: %0d model assertion failures", failures);

endmodule
