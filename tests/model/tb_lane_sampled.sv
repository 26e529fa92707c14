`timescale 1ps/1fs

module tb_lane_sampled;
  import rnm_params::*;

  logic [15:0] tx_word = 16'd0;
  logic [2:0] ctle_code = 3'd5;
  logic [6:0] dfe_tap = {1'b1, 6'd8};
  logic [6:0] dlev = 7'd0;
  logic [5:0] trim = 6'd0;
  logic cal = 1'b0;
  logic clk100;
  logic [7:0] rx_data, rx_err;

  rnm_lane #(.PARAMS("tests/cases/model_params.txt")) lane (
    .tx_word(tx_word), .ctle_code(ctle_code), .dfe_tap(dfe_tap), .dlev(dlev),
    .trim_d_even(trim), .trim_d_odd(trim), .trim_e_even(trim), .trim_e_odd(trim), .cal(cal),
    .clk100(clk100), .rx_data(rx_data), .rx_err(rx_err));

  int cycles = 2000;
  int cycle, words, bit_errors;
  int ones [0:1];
  int ones_above [0:1];
  logic [14:0] prbs = 15'h7fff;
  logic [15:0] sent [0:255];
  logic [7:0] older_data, older_error;
  logic [15:0] received, received_error, expected;

  // PRBS15, x^15 + x^14 + 1, bit 0 of each word first
  always @(posedge clk100) begin
    cycle++;
    sent[cycle % 256] = tx_word;
    for (int position = 0; position < 16; position++) begin
      prbs = {prbs[13:0], prbs[14] ^ prbs[13]};
      tx_word[position] <= prbs[0];
    end

    if (cycle - lane.latency - 2 >= 2) begin
      received = {rx_data, older_data};
      received_error = {rx_err, older_error};
      expected = sent[(cycle - lane.latency - 2) % 256];
      for (int position = 0; position < 16; position++) begin
        if (received[position] !== expected[position]) bit_errors++;
        if (received[position]) begin
          ones[dlev != 0]++;
          if (received_error[position]) ones_above[dlev != 0]++;
        end
      end
      words++;
    end
  end

  always @(negedge clk100) begin
    older_data = rx_data;
    older_error = rx_err;
  end

  // Every one lies above level 0 and none above the top level. Words that straddle the change
  // of level are skipped.
  initial begin
    void'($value$plusargs("cycles=%d", cycles));
    if (cycles < 40) $fatal(1, "tb_lane_sampled: needs at least 40 cycles");
    wait (cycle >= cycles / 2);
    dlev <= 7'd127;
    repeat (lane.latency + 3) @(posedge clk100);
    ones[1] = 0;
    ones_above[1] = 0;
    wait (cycle >= cycles);
    $display("tb_lane_sampled: %0d bits compared, %0d errors", 16 * words, bit_errors);
    $display("tb_lane_sampled: ones above level 0: %0d of %0d, above level 127: %0d of %0d",
             ones_above[0], ones[0], ones_above[1], ones[1]);
    if (bit_errors != 0 || words < cycles - 8 || ones[0] == 0 || ones_above[0] != ones[0]
        || ones[1] == 0 || ones_above[1] != 0)
      $fatal(1, "tb_lane_sampled: FAIL");
    $display("tb_lane_sampled: PASS");
    $finish;
  end

endmodule
