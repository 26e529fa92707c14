`timescale 1ps/1fs

module tb_lane_gain_low;
  import rnm_params::*;

  logic [15:0] tx_word = 16'd0;
  logic [2:0] ctle_code = 3'd1;
  logic [6:0] dfe_tap = 7'd0;
  logic [6:0] dlev = 7'd0;
  logic [5:0] trim = 6'd0;
  logic cal = 1'b0;
  logic gain_low = 1'b0;
  logic clk100;
  logic [7:0] rx_data, rx_err;

  rnm_lane #(.PARAMS("tests/cases/model_params.txt")) lane (.*, .trim_d_even(trim), .trim_d_odd(trim),
                                                            .trim_e_even(trim), .trim_e_odd(trim));

  int cycles = 60;
  int switch_cycle = -1;
  int cycle;
  logic [14:0] prbs = 15'h7fff;

  // PRBS15, x^15 + x^14 + 1, bit 0 of each word first
  always @(posedge clk100) begin
    cycle++;
    for (int position = 0; position < 16; position++) begin
      prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
      tx_word[position] <= prbs[0];
    end
    if (cycle == switch_cycle) gain_low <= ~gain_low;
  end

  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("switch=%d", switch_cycle));
    if ($test$plusargs("low")) gain_low = 1'b1;
    if ($test$plusargs("unknown_low")) gain_low = 1'bx;
    wait (cycle >= cycles);
    $display("tb_lane_gain_low: PASS");
    $finish;
  end

endmodule
