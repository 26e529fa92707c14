`timescale 1ps/1fs

module tb_slicer;
  import rnm_params::*;

  logic clk = 1'b0;
  logic [5:0] trim_code = 6'd0;
  logic [6:0] level_code = 7'd0;
  real in, mismatch = 0.0;
  logic data, error;
  int errors;

  rnm_slicer #(.ERROR_SLICER(0)) data_slicer (.clk(clk), .in(in), .trim_code(trim_code),
      .level_code(level_code), .mismatch(mismatch), .q(data));
  rnm_slicer #(.ERROR_SLICER(1)) error_slicer (.clk(clk), .in(in), .trim_code(trim_code),
      .level_code(level_code), .mismatch(mismatch), .q(error));

  // one decision, checked after the slicer's clock to output
  task automatic decide(input real value, input logic expected, input logic expected_error,
                        input string what);
    in = value;
    #100 clk = 1'b1;
    #1000 clk = 1'b0;
    if (data !== expected || error !== expected_error) begin
      errors++;
      $error("%s: data %b error %b, expected %b %b", what, data, error, expected, expected_error);
    end
  endtask

  initial begin
    load("tests/cases/model_params.txt");

    mismatch = 0.010;
    decide(0.005, 1'b0, 1'b0, "+10 mV offset, +5 mV in");
    decide(0.015, 1'b1, 1'b1, "+10 mV offset, +15 mV in");

    mismatch = 0.0;
    trim_code = 6'd5;
    decide(0.005, 1'b0, 1'b0, "trim +5 raises the threshold to +10 mV, +5 mV in");
    trim_code = {1'b1, 5'd5};
    decide(-0.005, 1'b1, 1'b1, "trim -5 lowers the threshold to -10 mV, -5 mV in");

    trim_code = 6'd0;
    level_code = 7'd10;
    decide(0.035, 1'b1, 1'b0, "level 10 (40 mV), +35 mV in");
    decide(0.045, 1'b1, 1'b1, "level 10 (40 mV), +45 mV in");

    // the output follows the clock after clock_to_q
    in = -0.1;
    #100 clk = 1'b1;
    #(clock_to_q * 1e12 - 20.0);
    if (data !== 1'b1) begin
      errors++;
      $error("data changed before clock_to_q");
    end
    #40;
    if (data !== 1'b0) begin
      errors++;
      $error("data not changed after clock_to_q");
    end
    #1000 clk = 1'b0;

    if ($test$plusargs("unknown_trim")) begin
      trim_code = 6'bz;
      #100 clk = 1'b1;
      #100 clk = 1'b0;
    end
    if (errors != 0) $fatal(1, "tb_slicer: %0d checks failed", errors);
    $display("tb_slicer: PASS");
    $finish;
  end

endmodule
